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
(``crossings/column_b.py``) runs the column bench's plan of 17 levels, each
after a distant one, in the column bench's own deck at TRIM = 8 without the
trim search, because no crossing run has mismatch. The other benches are the
transfer, floating-plate, settling, loop-gain, noise, start-up, offset and
model benches. The model bench runs the threshold deck, the amplifier's step
and the transfer at its corner and the model in Icarus, so it stands in for the
threshold bench of the earlier crossing runs; this is its first run at the
crossing corners.

Every figure below is without mismatch, with the array extracted from its
layout and the other blocks as schematics. The benches other than
``column_b`` ran in one ``signoff sim crossings/revmac_crossings.toml`` with
five workers on the tree of commit 50e37f3 (14 minutes of wall time), whose
analog cells are those of commit 2b885dc; ``column_b`` ran on commit 2b885dc
(10 minutes of wall time with five workers). Together they are the run of ``make crossings``. The figures
of the earlier run, on commit 82c69bb with floating W = 0 plates and the first
bias core, are not repeated here.

3 Charge amplifier
------------------

The transfer bench gives the figures below at level 16, with the limits of the
rows that hold them.

=============================  ==========  ==============  ===========  ============  ============
Corner                         INL (step)  Full scale      LINE lowest  OUT highest   OUT lowest
=============================  ==========  ==============  ===========  ============  ============
limit                          0.25        0.5 V or more   0.05 V       0.95 V        0.05 V
ss_1p32V_m40C                  0.0024      0.5498 V        0.159 V      0.836 V       0.238 V
ff_1p08V_85C                   0.0114      0.5460 V        0.116 V      0.875 V       0.219 V
ff_1p08V_m40C                  0.0028      0.5491 V        0.140 V      0.867 V       0.228 V
ss_1p08V_m40C_passive_bcs      0.0060      0.5482 V        0.165 V      0.829 V       0.236 V
ff_1p32V_85C_passive_wcs       0.0031      0.5487 V        0.119 V      0.905 V       0.220 V
=============================  ==========  ==============  ===========  ============  ============

The floating-plate bench, with fifteen weight-0 rows selected beside one
weight 1, and the settling bench at level 16 give the figures below. The
plate figure is the larger of a weight-1 plate's distance from VREF at the
next N sample and a weight-0 plate's at the P sample. The settling error is
OUT at the P sample against OUT with the inputs held 500 ns longer, and the
ramp is the slowest input line's fall to 50 mV.

=============================  ============  ===========  ==============  ============
Corner                         Plate error   Plate hold   Settling error  Slowest ramp
=============================  ============  ===========  ==============  ============
limit                          0.05 LSB      1 mV         0.05 LSB        (none)
ss_1p32V_m40C                  0.0015 LSB    0.006 mV     -0.016 LSB      66 ns
ff_1p08V_85C                   0.0026 LSB    0.072 mV     -0.006 LSB      31 ns
ff_1p08V_m40C                  0.0008 LSB    0.000 mV     -0.008 LSB      47 ns
ss_1p08V_m40C_passive_bcs      0.0008 LSB    0.021 mV     -0.007 LSB      55 ns
ff_1p32V_85C_passive_wcs       0.0021 LSB    0.037 mV     -0.009 LSB      39 ns
=============================  ============  ===========  ==============  ============

The plate-hold and settling rows are held over 20 mismatch samples at
ss_1p08V_m40C in CI; their single crossing runs above carry no mismatch.

4 Loop, bias and conversion
---------------------------

The figures of the loop-gain, start-up, offset and model benches are listed
below. The offsets are without mismatch, in LSB: that of the OTA read in reset,
and that of the whole conversion from the N and P samples to the first
decision. The threshold error is the worst switching point against its half
level after the level-8 offset, and the model error the model's worst level
against the transistor transfer.

=============================  =============  ==========  ==========  ==========  ==========  ==========  ==========
Corner                         Tian PM (deg)  Start-up    OTA offset  Offset      Trim step   Threshold   Model
=============================  =============  ==========  ==========  ==========  ==========  ==========  ==========
limit                          55 or more     1 us        (none)      (none)      (none)      0.13 LSB    0.2 step
ss_1p32V_m40C                  75.77          0.191 us    0.105       -0.064      0.140       0.113       0.0016
ff_1p08V_85C                   76.47          0.194 us    -0.056      -0.053      0.140       0.020       0.0113
ff_1p08V_m40C                  78.14          0.180 us    -0.034      -0.076      0.138       0.035       0.0028
ss_1p08V_m40C_passive_bcs      76.06          0.194 us    0.079       -0.041      0.140       0.090       0.0056
ff_1p32V_85C_passive_wcs       75.35          0.202 us    -0.013      -0.088      0.141       0.023       0.0028
=============================  =============  ==========  ==========  ==========  ==========  ==========  ==========

The threshold error is largest at ss_1p32V_m40C (0.113 LSB against 0.13), as
in the earlier run, where it grows with the trial code towards the top levels.

The noise bench gives the column's noise at the decision, an estimate from
.noise because ngspice has no periodic noise analysis.

=============================  ==========  ==========  ==========  ==========
Corner                         Amplifier   kT/C        Comparator  Total
=============================  ==========  ==========  ==========  ==========
limit                                                              0.027 LSB
ss_1p32V_m40C                  0.0272      0.0101      0.0204      0.0355
ff_1p08V_85C                   0.0371      0.0139      0.0322      0.0510
ff_1p08V_m40C                  0.0301      0.0112      0.0209      0.0383
ss_1p08V_m40C_passive_bcs      0.0290      0.0112      0.0182      0.0360
ff_1p32V_85C_passive_wcs       0.0343      0.0125      0.0326      0.0489
=============================  ==========  ==========  ==========  ==========

5 Whole column
--------------

The column bench's plan at TRIM = 8, without its trim search, decoded all 17
levels at all five crossings (row ``decode_zero_trim`` of the crossing
configuration). The trim search and the mismatch samples run at the locked
corners only.

6 Misses
--------

The noise row misses at all five crossings, as it does at the locked corners
(0.0355 to 0.0510 LSB rms against 0.027). The design notes, section 6.6, give
its three attempts. Every other row held by these benches is met at every
crossing.
