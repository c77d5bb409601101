Revmac datasheet
================

1 Description
-------------

Revmac is a charge-domain compute-in-memory column for IHP SG13G2. It gives a
keyword-spotting engine a 16-input binary multiply-accumulate in one
operation of eight CLK cycles, one microsecond at 8 MHz. Sixteen 8T bit cells
hold the weights W. Each is a 6T latch with two compute NMOS on the bottom
plate of its cap_cmim compute capacitor: one links the plate to the row's
input line IL when W = 1, the other holds it at VREF when W = 0, so no plate
floats. An input X = 1 switches the compute capacitor of its row from VREF
to ground when the row holds W = 1, a folded-cascode charge amplifier
integrates the charge, and a 5-bit SAR converts the output step. The result
is CODE = popcount(X AND W) + 8. In the multi-bit mode the inputs are
unsigned numbers of 2 to 8 bits, one bit plane an operation, and the control
accumulates the planes into SUM (section 13).

The column runs from 1.08 V to 1.32 V and from -40 C to 85 C with sg13_lv
transistors only. The compute capacitors and the SAR share the bench
reference VREF, so full scale does not follow the supply. The macro powers
down with its weights kept.

2 Block diagram
---------------

The blocks and their main signals are shown below.

::

    X[15:0] -> revmac_ctrl -sel-> revmac_rowdrv -IL-> revmac_array -LINE-> revmac_ota -OUT-+
    VREF -----------------------> IL and DAC rail      Cf = 16 Cu <-----------------------+
                                                                                          |
    TRIM[3:0] -> revmac_comparator <- top plates <- revmac_cdac (P and N) <---------------+
    PD -> revmac_bias (constant gm, start-up, VCM, VCMP) -> OTA, CDAC, IL ramps
    CLK, START, RST_N, IBITS -> revmac_ctrl (SystemVerilog) -> CODE[4:0], DONE, READY, SUM, XNEXT

The analog blocks are SPICE subcircuits in ``cells/``, wired with the
kit-cell switch drivers, the always-on isolation gates and the PMOS header
of the logic rail in ``revmac_analog``. The control is ``revmac_ctrl``.

3 Pins
------

Digital inputs are taken at the rising edge of CLK, except PD and RST_N.

=============  =========  ===================================================
Pin            Direction  Function
=============  =========  ===================================================
VDD, VSS       supply     1.08 V to 1.32 V
VREF           input      0.55 V reference, full scale of compute and SAR
CLK            input      8 MHz, may stop in power-down
RST_N          input      reset of the logic, active low, asynchronous
                          assertion, release taken on CLK
PD             input      power-down, active high, asynchronous; weights kept
START          input      starts one operation at the next rising edge, where
                          X and IBITS are latched
X[15:0]        input      binary inputs, or one bit plane of the inputs in the
                          multi-bit mode
IBITS[2:0]     input      bit planes of the operation minus one, taken with
                          START; 0 is the single-bit operation
WADDR[3:0]     input      row of a weight access
WDATA          input      weight to write
WE, RE         input      weight write and read of one row, two CLK cycles
                          an access; one request that arrives during an
                          access or an operation is held, a further one is
                          dropped
RDATA          output     weight read back, valid one cycle after the access
TRIM[3:0]      input      comparator offset trim, offset binary, 8 is zero
CODE[4:0]      output     result, level + 8, after every operation or plane
DONE           output     high for one cycle after every result, after the
                          last plane in the multi-bit mode
READY          output     high from the second CLK edge after the later
                          release of PD and RST_N
SUM[12:0]      output     multi-bit result, valid with DONE after the last
                          plane
XNEXT          output     high for one cycle after a plane is taken when
                          another plane follows
=============  =========  ===================================================

4 Operating conditions
----------------------

The corners of the sign-off are given in the table. VREF is 0.55 V at every
corner, from a source of 100 ohm.

==============  =======  ======  =====  ===============================
Corner          Process  VDD     Temp   Passives (res, cap, hbt)
==============  =======  ======  =====  ===============================
tt_1p20V_27C    tt       1.20 V  27 C   typical
ss_1p08V_m40C   ss       1.08 V  -40 C  wcs
ff_1p32V_85C    ff       1.32 V  85 C   bcs
sf_1p08V_m40C   sf       1.08 V  -40 C  typical
fs_1p08V_85C    fs       1.08 V  85 C   typical
==============  =======  ======  =====  ===============================

5 Characteristics
-----------------

The table gives every figure of the specification and the project's own
rows. The view says whether the figure comes from the model, from the
schematic (every block a transistor schematic) with the array extracted from
its layout, from the schematic alone where the bench holds no array, or from
the RTL. Typical is the value at tt_1p20V_27C, and the least and greatest
values are over the corners named. Runs are without mismatch unless a
sample count is given.

Every figure comes from one run: ``bash .ci/run`` on a clean clone of
commit 2b5016e, 2026-12-28, which took 60.5 minutes of wall time on 8
cores and ended in SIGNOFF OPEN for ``signoff/revmac.toml``, with only the
noise row failing, and SIGNOFF PASS for ``signoff/revmac_array.toml``. ``make sim
BENCH=name CORNER=corner`` repeats one figure.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 15 10

   * - Figure
     - Limit
     - Least
     - Typical
     - Greatest
     - View
     - Corners
   * - Levels of 0 to 16 decoded wrongly after trim (column)
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted array
     - all five
   * - Levels decoded wrongly in 20 trimmed mismatch samples (column, stretch row)
     - 0
     - 0 in every sample
     - 
     - 0 in every sample
     - schematic, extracted array
     - ss
   * - Charge-amplifier INL against the endpoint line (transfer deck: CDAC P tracking, levels in rising order, no conversion)
     - 0.1 step at tt, 0.25 step
     - 0.0022 step (tt)
     - 0.0022 step
     - 0.0123 step (fs)
     - schematic, extracted array
     - all five
   * - Full-scale output step (transfer)
     - 0.5 V or more at ss
     - 0.549 V (ss)
     - 
     - 
     - schematic, extracted array
     - ss
   * - Tian phase margin, compute phase (loopgain)
     - 55 deg or more
     - 75.4 deg (ff)
     - 75.6 deg
     - 83.9 deg (ss)
     - schematic, extracted array
     - all five
   * - Power-down release to the first correct code (wake)
     - 3 us at ss
     - 
     - 
     - 1.375 us (ss)
     - schematic, extracted array
     - ss
   * - Wake-up (wake, stretch row)
     - 1.5 us
     - 
     - 
     - 1.375 us (ss)
     - schematic, extracted array
     - ss
   * - Change of VCM or VCMP between the samples of the first operation after READY (wake, own row)
     - 1 mV
     - 
     - 
     - 0.270 mV (ss)
     - schematic, extracted array
     - ss
   * - Bias within 5 percent after PD release or a supply ramp (startup)
     - 1 us
     - 0.183 us (ff)
     - 0.194 us
     - 0.212 us (ss)
     - schematic
     - all five
   * - Power-down current, clock stopped, weights held (leakage)
     - 1 uA at ff
     - 
     - 
     - 0.771 uA (ff)
     - schematic, extracted array, routed control with wire load
     - ff
   * - Weight bits read back wrongly after writes, reads and power-down (standby)
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted array
     - all five
   * - Active power at one operation a microsecond (power)
     - 50 uW at tt
     - 
     - 36.3 uW
     - 
     - schematic, extracted array, routed control with wire load
     - tt
   * - Untrimmed offset of OTA and comparator over half the trim range, mean minus and plus 3 sigma (offset, 30 samples)
     - within -0.75 and 0.75
     - -0.391
     - 
     - 0.252
     - schematic
     - tt
   * - Model against the transistor transfer, worst level (model)
     - 0.2 step
     - 0.002 step (tt)
     - 0.002 step
     - 0.012 step (fs)
     - model and schematic, extracted array
     - all five
   * - Failed checks of the SAR control's bench (logic)
     - 0
     - 
     - 0
     - 
     - RTL and model
     - none
   * - Conversions checked by the SAR control's bench (logic)
     - 10000 or more
     - 
     - 12105
     - 
     - RTL and model
     - none
   * - Multi-bit operations of 2 to 8 planes whose SUM the control's bench checked (logic, own row)
     - 10000 or more
     - 
     - 11401
     - 
     - RTL and model
     - none
   * - Operations of 1 to 8 planes with a wrong SUM in 8192, model at each corner's parameters (model, own row)
     - 0
     - 0
     - 0
     - 0
     - model
     - all five
   * - SUM error of a 4-bit MAC on the whole column, planes at levels 16, 1, 15 and 0 (column, own row)
     - 0
     - 0 (ss)
     - 0
     - 
     - schematic, extracted array, control in d_cosim
     - tt, ss
   * - Unknown outputs after reset (reset, Icarus)
     - 0
     - 
     - 0
     - 
     - RTL
     - none
   * - Violations of the routed control (flow)
     - 0
     - 
     - 0
     - 
     - OpenROAD flow
     - none
   * - Worst slack, 5 percent derate, slow and fast Liberty corners (flow)
     - 0 ns or more
     - 0.105 ns (fast)
     - 
     - 0.204 ns (slow)
     - OpenROAD flow
     - none
   * - Worst switching point of the CDAC and comparator after the level-8 offset (threshold deck of the model bench, no conversion before, own row)
     - 0.13 LSB
     - 0.027 LSB (ff, fs)
     - 0.039 LSB
     - 0.106 LSB (ss)
     - schematic
     - all five
   * - Lowest LINE at level 16 (transfer, own row)
     - 0.05 V or more
     - 0.112 V (fs)
     - 0.140 V
     - 0.158 V (sf)
     - schematic, extracted array
     - all five
   * - Highest OUT at level 16 (transfer, own row)
     - 0.95 V
     - 0.835 V (ss)
     - 0.855 V
     - 0.876 V (ff)
     - schematic, extracted array
     - all five
   * - Lowest OUT at level 16 (transfer, own row)
     - 0.05 V or more
     - 0.217 V (fs)
     - 0.226 V
     - 0.235 V (ss)
     - schematic, extracted array
     - all five
   * - OUT error from fifteen selected W = 0 rows (floating, own row)
     - 0.05 LSB
     - 0.0010 LSB (tt)
     - 0.0010 LSB
     - 0.0017 LSB (fs)
     - schematic, extracted array
     - all five
   * - Distance of a compute plate from VREF, W = 1 at the next N sample and W = 0 at the P sample, mean plus 3 sigma of 20 samples (floating, own row)
     - 1 mV
     - 
     - 
     - 0.157 mV (ss)
     - schematic, extracted array
     - ss
   * - Settling error of OUT at the P sample at level 16, mean plus 3 sigma of 20 samples (settling, own row)
     - 0.05 LSB
     - 
     - 
     - 0.011 LSB (ss)
     - schematic, extracted array
     - ss
   * - Noise at the decision, rms, an estimate from .noise (noise, own row)
     - 0.027 LSB
     - 0.0341 LSB (ss)
     - 0.0429 LSB
     - 0.0516 LSB (ff), missed
     - schematic, extracted array
     - all five
   * - Word lines raised or weights changed at wake-up (leakage, own row)
     - 0
     - 
     - 
     - 0 (ff)
     - schematic, extracted array, routed control with wire load
     - ff
   * - Largest charge step of a row against Cf/16 (array_step, array row)
     - 0.02 step
     - 0.0016 step (ss)
     - 0.0018 step
     - 0.0019 step (ff)
     - extracted array
     - tt, ss, ff
   * - Area of the drawn array (revmac_array.area_um2)
     - 
     - 
     - 19355 um2
     - 
     - layout
     - 

In back-to-back operation the step of a level and the switching points also
depend on the code of the operation before, which these figures do not
include.

The threshold error comes from the threshold deck, which runs inside the
model bench. The parts of the noise at the decision are given in section 12.

6 Timing of one operation
-------------------------

One operation takes eight CLK cycles. Cells with W = 1 hold their compute
capacitor at VREF outside the compute phase, and their input line falls to
ground in rows with X = 1, so OUT rises by one step for each counted row.
Cells with W = 0 hold their compute capacitor at VREF throughout, so their
input line moves no charge onto LINE.

======  ========  ============================================================
Cycle   Phase     Action
======  ========  ============================================================
0       reset     Reset switch closed while CLK is high and open from the
                  falling edge. Both CDACs track OUT with their top plates at
                  VCMP.
1       compute   CDAC N samples at the rising edge. IL falls in rows with
                  X = 1 at the falling edge.
2       sample    OUT settles. CDAC P samples at the rising edge that ends the
                  cycle.
3 to 7  decide    The CDAC settles while CLK is high and the comparator
                  evaluates while CLK is low. Each decision is taken at the
                  rising edge. IL returns to VREF at the edge that starts
                  cycle 4.
======  ========  ============================================================

The input lines fall as current ramps of one bias unit each, which take 20
to 77 ns to reach 50 mV at the five corners without mismatch. OUT has then
settled to within 0.02 LSB of its final value at the P sample at level 16
(design notes, section 2.14, for those runs), and within 0.011 LSB at mean
plus 3 sigma of 20 mismatch samples at ss in the CI run of section 5 (row
``settling``), because the constant-gm core that sets the ramps and the
OTA's current is sized so that its offsets move the current little.

CODE is registered and DONE raised at the rising edge that ends cycle 7. A
new START may follow at once. Weight reads and writes wait until no
operation runs. An access takes two cycles, and its word-line, write and
sense pulses end half a cycle before the address, the write data or the
precharge change.

The control's registers take CLK through four kit clock gates, each opened
only in the cycles where its group loads, and its clock tree is built of
the kit's smallest buffers. The table gives the groups and, read from the
enable of each gate in the RTL, the share of CLK edges that it passes in
back-to-back single-bit operations with no weight access.

========  ==========  ==========================================  ===========
Group     Registers   Contents                                    Edges taken
========  ==========  ==========================================  ===========
CLK       12          phase sequencer, sampling and line phases   every one
SAR       10          SAR register and trial bit                  5 of 8
plane     38          X, plane count, CODE, SUM                   1 of 8
access    33          weight access and read data                 none
toggle    19          word-line, write and sense pulse toggles    none
========  ==========  ==========================================  ===========

.. figure:: plots/operation.png

   OUT with the reset, sampling and input-line signals over one operation at
   level 16, tt_1p20V_27C (transistors, extracted array).

7 Power-down and wake-up
------------------------

While PD is high the bias, the OTA and the comparator are off, a PMOS header
removes the logic's supply, and always-on gates hold every word line low,
every input line at VREF and the comparator clock off. The weights are kept
in the bit cells.

PD and RST_N clear an always-on synchroniser of two kit flip-flops at once.
Its output (awake) opens the isolation gates and is the control's reset, and
it rises at the second CLK edge after the later release. READY rises with it,
so an operation can start at the next edge, and DONE follows nine edges after
READY. The logic's rail has then been on for at least one CLK period, and it
reaches 90 percent of VDD within 2.3 ns of PD falling (leakage bench at ff and
ss). The bias starts when PD falls, and VCM and VCMP move by less than 1 mV
between the two samples of the first operation. These figures are given in the
table below for PD falling on a CLK edge, which the synchroniser misses, and 2
ns before one, which it takes. The first case gives the longest wake-up and
the second leaves the bias the least time.

==============  ===============  ======  ========  ==========  ===========
Corner          PD falls         READY   DONE      VCM change  VCMP change
==============  ===============  ======  ========  ==========  ===========
ss_1p08V_m40C   on a CLK edge    251 ns  1.375 us  0.192 mV    -0.009 mV
ss_1p08V_m40C   2 ns before one  128 ns  1.252 us  0.270 mV    0.034 mV
tt_1p20V_27C    on a CLK edge    251 ns  1.375 us  0.096 mV    -0.192 mV
tt_1p20V_27C    2 ns before one  128 ns  1.252 us  0.151 mV    -0.161 mV
==============  ===============  ======  ========  ==========  ===========

READY and DONE are counted from the fall of PD, with CLK stopped before it.
Each operation is at level 16 and every code was right. The figures come from
``signoff sim signoff/revmac.toml wake --corner CORNER --samples 0 -j 1`` on
commit 8edc8dd (schematic, extracted array).

8 Trim
------

TRIM[3:0] switches a capacitive offset DAC on the comparator inputs between
VREF and ground, so each code moves the switching points by a fixed share of
an LSB at every corner. Code 8 is zero trim. TRIM is set once for each part,
at the centre of the window of codes that decode level 8.

The trim step was measured by the model bench as a shift of the
level-8 switching point at trim code 12 against code 8, to 1/128 LSB. A
higher code lowers the switching points.

===============  ======================  ===================================
Corner           Trim step (LSB a code)  Level-8 offset before trim (LSB)
===============  ======================  ===================================
tt_1p20V_27C     -0.141                  0.004
ss_1p08V_m40C    -0.139                  0.063
ff_1p32V_85C     -0.139                  0.000
sf_1p08V_m40C    -0.139                  0.008
fs_1p08V_85C     -0.143                  0.008
===============  ======================  ===================================

The sixteen codes reach about 1.1 LSB below and 1.0 LSB above the untrimmed
switching points. The untrimmed offset of the OTA and comparator together,
with the CDAC between them, lies within -0.39 and 0.25 of half that range at
mean minus and plus 3 sigma over 30 mismatch samples at tt. The figures of
this section come from the CI run named in section 5.

9 Loop gain
-----------

The loop of the charge amplifier runs both ways through the feedback and the
compute capacitors, so its gain is measured by Tian's method: two AC runs at
the OTA output, one with voltage and one with current injection. Middlebrook's
combination of the same two runs, T = (TvTi - 1)/(Tv + Ti + 2), is printed
beside it. The lowest margin is taken over all weights 0 and all weights 1 at
levels 0, 8 and 16.

.. figure:: plots/loopgain.png

   Loop gain at the corner and case of the lowest phase margin (transistors,
   extracted array), Tian and Middlebrook.

10 Real-number model
--------------------

``model/revmac_column.sv`` is a real-number SystemVerilog model of the
analog column with the ports of ``revmac_analog`` that the control drives and
reads. OUT rests at VCM while the reset switch is closed. From the N sample it
moves toward VCM + OFFSET, and when the input lines fall it moves toward
VCM + OFFSET + n STEP for n counted rows. It slews at SLEW until its error is
SLEW TAU and then settles with the time constant TAU. The comparator decides
at the falling CLK edge whether (P sample - N sample)/(VREF/16) lies above the
threshold of the trial code c, at half level c - 8.5 plus the measured error
of that switching point and the trim. The bit cells are written and read
through the word-line, write and sense pulses.

The defaults are the plan's values. The model bench measures the parameters
at its corner in block runs (the amplifier's step at levels 0 and 16 on the
transfer deck's circuit, and the threshold deck with its trim bisection), runs
the control around the model in Icarus over the 17 levels, and compares the
model's OUT at the P sample with the transfer deck's. The parameters are
given below, from the CI run named in section 5. The model decodes every level
at every corner.

===============  =========  =========  ======  ===============  ===========
Corner           STEP (mV)  VCM (V)    TAU     SLEW (V/ns)      Model error
===============  =========  =========  ======  ===============  ===========
tt_1p20V_27C     34.31      0.2639     15 ns   0.0124           0.002 step
ss_1p08V_m40C    34.31      0.2651     21 ns   0.0074           0.008 step
ff_1p32V_85C     34.25      0.2632     12 ns   0.0198           0.008 step
sf_1p08V_m40C    34.28      0.2649     16 ns   0.0087           0.004 step
fs_1p08V_85C     34.21      0.2604     16 ns   0.0154           0.012 step
===============  =========  =========  ======  ===============  ===========

The control's self-checking bench runs around the model with its default
parameters. It covers the 17 levels under several weight patterns, 10,000
conversions of seeded random inputs and weights, a weight access asked
during an operation, equal results back to back, PD and RST_N in mid-operation
with CLK stopped, START held high, back-to-back writes of alternating data,
and a write and a read of every row. For the multi-bit mode it checks SUM,
DONE, XNEXT and every plane's CODE at each edge, over every width after every
other, back to back and with gaps, with START, IBITS, X and weight accesses
asked in mid-operation, PD and RST_N in the first, second and last plane with
CLK running and stopped, and planes forced to codes 0 and 31.

.. figure:: plots/transfer.png

   OUT at the P sample over the 17 levels, transistors and model, with the
   model's error in level steps.

11 Layout
---------

The array ``revmac_array`` holds the 16 bit cells in a row beside a core of
4 x 8 capacitor units: the 16 compute units and the 16 feedback units placed
common-centroid, inside a ring of 28 dummies. The line runs on TopMetal1 over
a grounded Metal5 plane, shielded from the input lines. A VREF column line
beside the bit lines feeds the hold devices of the cells. The array covers
19355 um2 (revmac_array.area_um2). It passes the kit's DRC and LVS in
``signoff run signoff/revmac_array.toml``, and every bench that holds the
array simulates its capacitance extraction. The other blocks are not drawn.

.. figure:: plots/array.png

   The drawn array (``make layout``).

12 Noise
--------

The noise at the decision is an estimate from .noise and from the
comparator's transient operating point, because ngspice has no periodic noise
analysis and its devices are silent in transient. The comparator compares two
samples of OUT taken 250 ns apart, so noise far below 4 MHz cancels and
white noise counts twice. The noise bench (``benches/noise.py``) gives three
parts, all referred to OUT and divided by one LSB (VREF/16):

* Amplifier and references. Three .noise runs of the compute phase, with the
  reset switch open, the row drivers holding IL, the extracted array and
  CDAC P tracking, give the densities of OUT, of CDAC P's top plate and of
  their difference from 1 kHz to 10 GHz. A sample is x = v(out) - v(vtp)/g,
  where g is the share of the top plate's capacitance that samples OUT, so
  the noise of VCM and VCMP, which share the reference divider, is taken with
  its correlation. The density of x is weighted by 4 sin^2(pi f T) with
  T = 250 ns and integrated. The contributions of CDAC P's switches are
  taken out, because the next part counts them. The worst of three cases is
  used: all weights 0 at level 0, all weights 1 at level 0 and at level 16.
* kT/C of the two samples. Each top plate's capacitance C is found from its
  impedance at 1 MHz with the CDAC holding, and g from its response to VREF
  when the DAC code changes from all zeros to all ones. One sample adds
  kT/(g^2 C) in OUT. The switches' own share in .noise, which runs past
  10 GHz, is printed beside it as a check and must lie within a factor of 2.
* Comparator. A transient of the close decision of level 0 (OUT held at VCM
  by the reset, code 8, 0.5 LSB from its threshold) saves gm and the model's
  drain noise density of both input devices. They are integrated from the
  release of the reset to the top of the losing output, where the latch
  takes over, and the input-referred variance is half the summed densities
  over that window divided by the square of the integrated gm. It is
  referred to OUT by g. The latch devices, the tail and the noise during
  regeneration are left out.

The parts add by root sum square. The table below gives them at every
corner. The last column is the probability that a level at its bin centre
reads wrong, 2 Q(0.5/sigma).

=============  =========  ======  ==========  ======  =====  ===========
Corner         Amplifier  kT/C    Comparator  Total   Limit  Wrong level
=============  =========  ======  ==========  ======  =====  ===========
tt_1p20V_27C   0.0324     0.0120  0.0254      0.0429  0.027  2e-31
ss_1p08V_m40C  0.0270     0.0101  0.0181      0.0341  0.027  8e-49
ff_1p32V_85C   0.0371     0.0139  0.0330      0.0516  0.027  3e-22
sf_1p08V_m40C  0.0280     0.0106  0.0197      0.0358  0.027  3e-44
fs_1p08V_85C   0.0356     0.0131  0.0294      0.0480  0.027  2e-25
=============  =========  ======  ==========  ======  =====  ===========

The parts, the total and the limit are in LSB rms. The row ``noise`` of
``signoff/revmac.toml`` holds the total within 0.027 LSB rms, which is the
0.08 LSB at 3 sigma of the error budget (Revmac column architecture,
section 5 Budgets), and is missed at every corner. The largest part is the
amplifier's. OUT alone, without the top plates, reads 0.0294 to 0.0354 LSB.
The comparator's input pair integrates its weak tail current for 1.5 to 4.3
ns and gives 370 to 663 uV at its input. Three attempts to cut the parts are
recorded in the design notes (section 6.6), and none was kept. A level reads wrong with a probability below 1e-21
at every corner, so the miss costs no code, but it takes
0.16 LSB at 3 sigma out of the error budget where 0.08 LSB was planned.

The figures come from the CI run named in section 5 (schematic, array
extracted), without mismatch samples.

13 Multi-bit operation
----------------------

In the multi-bit mode each input is an unsigned number of B bits, B = 2 to
8, and one START runs B operations back to back, one for each bit plane of
the sixteen inputs, most significant plane first. The analog column is the
same as in the single-bit operation, and each plane is one operation of
section 6. The control accumulates the planes, so that after the last one

    SUM = sum over k of 2^k popcount(X_k AND W),  k = 0 to B - 1,

where X_k is plane k of the inputs. SUM lies between 0 and 16 (2^B - 1),
at most 4080 for B = 8, so SUM[12] is always low. A B-bit MAC takes B
microseconds at 8 MHz.

The timing counts rising CLK edges from the edge E that takes START.

==============  =============================================================
Edge            Event
==============  =============================================================
E               START, IBITS and plane B - 1 taken from X
E to E + 1      XNEXT high: the next plane may be put on X
E + 8k          plane B - 1 - k taken from X (k = 1 to B - 1), the code of
                the plane before registered on CODE and added into SUM, and
                XNEXT high for the next cycle if another plane follows
E + 8B          code of the last plane on CODE, SUM final, DONE high for one
                cycle
==============  =============================================================

After each plane SUM = 2 SUM + level, where level is the plane's CODE less 8,
and the first plane gives SUM = level. A popcount lies between 0 and 16, so a
plane code below 8 enters SUM as 0 and a code above 24 as 16. One plane read
one level wrong moves SUM by 2^k. SUM holds its result until the first
plane of the next multi-bit operation ends. A single-bit operation
(IBITS = 0) leaves SUM unchanged and XNEXT low, and its CODE, DONE and READY
are exactly those of section 6. The accumulator is enabled only in the
mode.

The table gives what other inputs do during a multi-bit operation.

=====================  ======================================================
Input                  Effect
=====================  ======================================================
START                  taken only in the last plane's cycle 7, so START held
                       high runs operations back to back
IBITS                  taken only with START
X                      taken only at the edges that take a plane
WE or RE               the access waits until the last plane ends, one
                       request deep
PD or RST_N            the operation ends at once with no DONE, SUM reads 0,
                       and the weights are kept
=====================  ======================================================

Each plane draws the power of one operation, so a B-bit MAC at
tt_1p20V_27C takes B times the energy of the active_power row over one
microsecond: 145 pJ for B = 4 and 290 pJ for B = 8 at 36.3 uW. That row runs
single-bit operations, in which the clock gates of section 6 open as often as
in the mode, so only the data switching of the accumulator's register in
the mode is not in it.

The mode's figures come from three views. The control's self-checking bench
runs the RTL around the real-number model with its default parameters and
checks SUM in 11401 multi-bit operations of 2 to 8 planes. The model bench
runs 8192 operations of 1 to 8 planes at each corner on the model with that
corner's own parameters, thresholds and trim (rows ``multibit_model`` and
``multibit_model_sweep``). The column bench runs one 4-bit MAC on the whole
column, with the control in d_cosim and the array extracted, after its 17
levels in the nominal decks at tt_1p20V_27C and ss_1p08V_m40C, at the trim
that its own search found (row ``multibit_transistors``). Its planes are at
levels 16, 1, 15 and 0, so SUM is 162. The mismatch samples do not run it.
The flow, the reset test and the power and leakage rows cover the control
with the accumulator.

14 Open items
-------------

Rows that are not met stand in ``signoff/pending`` with their best figure and
reason. CI prints that list at the end of every run.

The plots in ``doc/plots`` are generated by ``tools/plots.py`` from the
folders of a sign-off run (``make plots``). The committed ones were made from
the folders and the built array of the CI run of commit 20b1d89; the run named
in section 5 gave the same INL, full-scale and phase-margin figures, and the
plots were not redrawn from it.
