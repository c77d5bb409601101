Revmac crossing runs
====================

The locked corners pair slow transistors with the low supply and the cold end,
and fast transistors with the high supply and the hot end. The crossing runs
take the shortest bench of each block to the combinations in between that the
specification's ranges allow: slow and cold at the high supply, fast at the low
supply both hot and cold, and the passive corners set against the transistor
corners. They are kept out of CI and are run with ``make crossings``.

1 Corners
---------

The five crossing corners are listed below. VREF is 0.55 V at every corner.

=============================  =======  =======  ===========  ============================
Corner                         MOS      VDD      Temperature  Resistors, capacitors, HBT
=============================  =======  =======  ===========  ============================
ss_1p32V_m40C                  ss       1.32 V   -40 C        wcs
ff_1p08V_85C                   ff       1.08 V   85 C         bcs
ff_1p08V_m40C                  ff       1.08 V   -40 C        bcs
ss_1p08V_m40C_passive_bcs      ss       1.08 V   -40 C        bcs
ff_1p32V_85C_passive_wcs       ff       1.32 V   85 C         wcs
=============================  =======  =======  ===========  ============================

The first three keep the passives of the locked corner of the same process, so
they cross supply and temperature alone. The last two cross the passives
against the transistors.

2 Runs
------

``crossings/revmac_crossings.toml`` includes ``signoff/revmac.toml`` with all
its rows, and adds the corners above and the bench ``column_b``. That bench
(``crossings/column_b.py``) is run B of the column bench: levels 9 to 16 with
all weights 1, built by the column bench's own deck writer, at TRIM = 8 without
a trim search, because no crossing run has mismatch. The other benches are the
transfer, floating-plate, loop-gain, start-up, offset and threshold benches.

Every figure below is from the schematic without mismatch, from the runs of
2026-12-25 made by the following two commands. ``make crossings`` runs the same
benches in one command with three workers.

::

    signoff sim crossings/revmac_crossings.toml transfer floating loopgain startup \
        offset thresholds column_b --corner ss_1p32V_m40C,ff_1p08V_85C,ff_1p08V_m40C,\
        ss_1p08V_m40C_passive_bcs,ff_1p32V_85C_passive_wcs --samples 0 -j 2 --out build/crossings
    signoff sim crossings/revmac_crossings.toml column_b --corner (the same five) \
        --samples 0 -j 2 --out build/crossings_column

The first command's column_b runs failed, because the column bench's deck
runner had changed its arguments. The script now runs the deck itself, and the
second command made the column figures.

3 Charge amplifier
------------------

The transfer bench gives the figures below at level 16, with the limits of the
rows that hold them.

=============================  ==========  ============  ===========  ==========  ==========
Corner                         INL (step)  Full scale    LINE lowest  OUT highest OUT lowest
=============================  ==========  ============  ===========  ==========  ==========
limit                          0.25        0.5 V or more 0.05 V       0.95 V      0.05 V
ss_1p32V_m40C                  0.0055      0.5510 V      **0.0070 V** 0.842 V     0.125 V
ff_1p08V_85C                   0.0112      0.5483 V      0.152 V      0.916 V     0.208 V
ff_1p08V_m40C                  0.0017      0.5507 V      0.066 V      0.943 V     0.159 V
ss_1p08V_m40C_passive_bcs      0.0025      0.5500 V      0.125 V      0.836 V     0.189 V
ff_1p32V_85C_passive_wcs       0.0017      0.5501 V      0.096 V      0.944 V     0.174 V
=============================  ==========  ============  ===========  ==========  ==========

The floating-plate bench, with fifteen weight-0 rows selected beside one
weight 1, gives the errors below against the limit of 0.05 LSB.

=============================  ============
Corner                         Error (LSB)
=============================  ============
ss_1p32V_m40C                  0.041
ff_1p08V_85C                   **0.134**
ff_1p08V_m40C                  0.049
ss_1p08V_m40C_passive_bcs      0.049
ff_1p32V_85C_passive_wcs       **0.111**
=============================  ============

4 Loop, bias and conversion
---------------------------

The figures of the loop-gain, start-up, offset and threshold benches are listed
below. The offset is that of the CDAC and comparator without mismatch, in LSB,
and the threshold error is the worst switching point against its half level
after the level-8 offset.

=============================  ==============  ===========  ===========  =============  ================
Corner                         Tian PM (deg)   Start-up     Offset       Trim step      Threshold error
=============================  ==============  ===========  ===========  =============  ================
limit                          55 or more      1 us         (none)       (none)         0.13 LSB
ss_1p32V_m40C                  67.13           0.261 us     -0.053       0.140          0.109
ff_1p08V_85C                   66.07           0.248 us     -0.053       0.140          0.020
ff_1p08V_m40C                  66.97           0.242 us     -0.064       0.141          0.035
ss_1p08V_m40C_passive_bcs      65.66           0.262 us     -0.041       0.141          **not run**
ff_1p32V_85C_passive_wcs       67.98           0.268 us     -0.100       0.140          0.023
=============================  ==============  ===========  ===========  =============  ================

COLUMN_TABLE

5 Misses
--------

The runs above missed the rows below. None of them was mended in this change.

LINE at ss_1p32V_m40C
   LINE falls to 7 mV, inside the rails but short of the 50 mV margin of the
   row. The falling IL edge is a mirror of xilref, whose gate drive is VDD, so
   its ramp is about twice as fast at 1.32 V as at 1.08 V, while the OTA's
   slew current comes from the constant-gm bias and does not follow the supply.
   A reference that follows the OTA's bias needs a bias pin on the row
   drivers.

Floating plates at ff_1p08V_85C and ff_1p32V_85C_passive_wcs
   The error is the same as at the locked fast corners. The gate NMOS of each
   weight-0 cell leaks its plate towards the grounded IL between the input
   edge and the P sample, and the estimated coupling of 0.05 fF from each IL to
   the line takes 0.049 LSB of the budget alone.

Threshold bench at ss_1p08V_m40C_passive_bcs
   ngspice stopped with "timestep too small" at node vref at 133 ns, so the
   row has no figure there.

6 CPU time
----------

The table gives the CPU time of each bench at one crossing corner, from the
wall time of the runs, which had one ngspice process a worker.

CPU_TABLE
