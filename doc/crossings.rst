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

Every figure below is without mismatch, with the array extracted from its
layout and the other blocks as schematics, from one run of ``make crossings``
on the circuits, benches and layout of commit 82c69bb (2026-12-25), with the
threshold deck at reltol 1e-4. It took 26 minutes of wall time and 75 CPU
minutes with three workers. An earlier run, on a tree that drew a
thick-oxide compute gate, stopped in the threshold bench at
ss_1p08V_m40C_passive_bcs with "timestep too small" at node vref at 133 ns,
with that deck at reltol 1e-3. The threshold deck has since gained KLU
(design notes, section 2.12), and the crossings were not run again with it.

The threshold deck now runs inside the model bench, which also takes the
amplifier's step and the transfer at its corner, so ``make crossings`` runs
the model bench in place of the threshold bench. The model bench has not
been run at the crossing corners.

3 Charge amplifier
------------------

The transfer bench gives the figures below at level 16, with the limits of the
rows that hold them.

=============================  ==========  ==============  ===========  ============  ============
Corner                         INL (step)  Full scale      LINE lowest  OUT highest   OUT lowest
=============================  ==========  ==============  ===========  ============  ============
limit                          0.25        0.5 V or more   0.05 V       0.95 V        0.05 V
ss_1p32V_m40C                  0.0027      0.5499 V        0.167 V      0.836 V       0.239 V
ff_1p08V_85C                   0.0106      0.5468 V        0.123 V      0.874 V       0.220 V
ff_1p08V_m40C                  0.0024      0.5494 V        0.151 V      0.866 V       0.228 V
ss_1p08V_m40C_passive_bcs      0.0036      0.5486 V        0.170 V      0.829 V       0.237 V
ff_1p32V_85C_passive_wcs       0.0031      0.5491 V        0.127 V      0.901 V       0.221 V
=============================  ==========  ==============  ===========  ============  ============

The floating-plate bench, with fifteen weight-0 rows selected beside one
weight 1, gives the errors below against the limit of 0.05 LSB.

=============================  ============
Corner                         Error (LSB)
=============================  ============
ss_1p32V_m40C                  **0.055**
ff_1p08V_85C                   **0.087**
ff_1p08V_m40C                  **0.059**
ss_1p08V_m40C_passive_bcs      **0.059**
ff_1p32V_85C_passive_wcs       **0.081**
=============================  ============

4 Loop, bias and conversion
---------------------------

The figures of the loop-gain, start-up, offset and threshold benches are listed
below. The offsets are without mismatch, in LSB: that of the OTA read in reset,
and that of the whole conversion from the N and P samples to the first
decision. The threshold error is the worst switching point against its half
level after the level-8 offset.

=============================  =============  ==========  ==========  ==========  ==========  ===========
Corner                         Tian PM (deg)  Start-up    OTA offset  Offset      Trim step   Threshold
=============================  =============  ==========  ==========  ==========  ==========  ===========
limit                          55 or more     1 us        (none)      (none)      (none)      0.13 LSB
ss_1p32V_m40C                  82.06          0.261 us    0.111       -0.053      0.141       0.113
ff_1p08V_85C                   77.11          0.248 us    -0.052      -0.053      0.140       0.020
ff_1p08V_m40C                  75.30          0.242 us    -0.028      -0.076      0.141       0.035
ss_1p08V_m40C_passive_bcs      76.52          0.262 us    0.086       -0.041      0.141       0.090
ff_1p32V_85C_passive_wcs       75.40          0.268 us    -0.009      -0.088      0.140       0.023
=============================  =============  ==========  ==========  ==========  ==========  ===========

The OTA's own offset reaches both samples of OUT alike, so the conversion's
offset does not follow it (0.111 LSB of OTA offset at ss_1p32V_m40C leaves
-0.053 LSB). At ss_1p32V_m40C the threshold error grows with the trial code,
from -0.082 LSB at code 8 to -0.051 LSB at code 15, steps by 0.078 LSB to
+0.027 LSB at code 16, where the CDAC's largest unit takes over from the
others, and reaches +0.090 LSB at code 24. The highest levels therefore have
the least margin on their upper side.

5 Whole column
--------------

Run B of the column bench (levels 9 to 16, all weights 1, TRIM = 8 without a
search) decoded all eight levels at all five crossings.

6 Misses
--------

The row floating_plates misses at all five crossings, as it does at the
locked corners. At the cold crossings (0.055 to 0.059 LSB) the error is
mostly the coupling of each IL into its own floating plate (0.146 fF a row
in the extraction), and at the hot ones the leakage of the thin-oxide gate
NMOS adds to it. The design notes, section 1.14, give the attempts to close
it. Every other row held by these benches is met at every crossing.
