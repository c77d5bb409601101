# Revmac

Revmac is a charge-domain compute-in-memory column for IHP SG13G2. It gives a
keyword-spotting engine a 16-input binary multiply-accumulate in one
conversion of 1 us: sixteen 8T bit cells hold the weights W, the inputs X
switch their cap_cmim compute capacitors, a folded-cascode charge amplifier
integrates the charge, and a 5-bit SAR returns the popcount of X AND W as
code = level + 8. In its multi-bit mode the inputs are unsigned numbers of
2 to 8 bits, one bit plane an operation, and the control accumulates the
planes into SUM, the sum of 2^k popcount(X_k AND W). The column runs from
1.08 V to 1.32 V and from -40 C to 85 C with sg13_lv transistors only, and
powers down with its weights kept.

## 1 Block diagram

```
 X[15:0] ─► revmac_ctrl ─sel─► revmac_rowdrv ─IL─► revmac_array (16 x 8T + Cu) ─LINE─► revmac_ota ─OUT─┐
 VREF ─────────────────────────► (IL and DAC rail)        Cf = 16 Cu ◄────────────────────────────────┘
                                                                                                        ▼
 TRIM[3:0] ─► revmac_comparator ◄── top plates ◄── revmac_cdac (P and N, bottom-plate sampling) ◄── OUT
 PD ─► revmac_bias (constant gm, start-up, VCM, VCMP) ─► OTA, CDAC, IL ramps
 CLK, START, RST_N, IBITS[2:0] ─► revmac_ctrl (SystemVerilog) ─► CODE[4:0], DONE, READY, SUM[12:0], XNEXT
```

Each analog block is one hand-written SPICE subcircuit in `cells/`.
`cells/revmac_analog.spice` wires them with the kit-cell switch drivers, the
always-on isolation gates, the wake synchroniser and the PMOS header of the
logic rail. The SAR control is `rtl/revmac_ctrl.sv`, whose registers take
CLK through four kit clock gates, each opened only in the cycles where its
group loads. The benches that run the control as kit cells take the netlist
that the OpenROAD flow routes, with its clock tree and the wire load of
every net. The array is drawn by
`layout/revmac_array.py`, a gdstk script that places the kit's own device
PCells, and every bench that holds the array simulates its capacitance
extraction.

Each IL falls as a current ramp of one bias unit and rises through a
current-limited PMOS from VREF, so LINE and OUT stay inside the rails. A
weight read or write takes two CLK cycles, and a request that arrives during
an access is held one deep.

## 2 Results

The table gives every row of the specification and of the project's own,
with its limit, its worst figure over the corners that the row names, that
corner, and the view: the schematic with the array extracted from its
layout (extracted), the schematic alone where the bench holds no array, the
real-number model, the RTL or the flow. Every figure comes from one run,
`bash .ci/run` on a clean clone of commit 2b5016e (2026-12-28), which took
60.5 minutes (3632 s) on 8 cores and ended in SIGNOFF OPEN for
`signoff/revmac.toml`, with only the noise row failing, and SIGNOFF PASS
for `signoff/revmac_array.toml`. The document "Revmac datasheet", section
5, gives the least, typical and greatest value of each.

| Row | Limit | Worst | Corner | View |
|---|---|---|---|---|
| Levels of 0 to 16 decoded wrongly after trim (decode, decode_typical) | 0 | 0 | all five | extracted |
| Levels decoded wrongly in 20 trimmed mismatch samples (decode_mismatch, stretch) | 0 | 0 in every sample | ss_1p08V_m40C | extracted |
| Charge-amplifier INL, transfer deck: CDAC P tracking, levels in rising order, no conversion (inl_typical) | 0.1 step | 0.0022 step | tt_1p20V_27C | extracted |
| Charge-amplifier INL, transfer deck: CDAC P tracking, levels in rising order, no conversion (inl) | 0.25 step | 0.0123 step | fs_1p08V_85C | extracted |
| Full-scale output step (full_scale) | 0.5 V or more | 0.549 V | ss_1p08V_m40C | extracted |
| Tian phase margin, compute phase (phase_margin) | 55 deg or more | 75.4 deg | ff_1p32V_85C | extracted |
| Power-down release to the first correct code (wake) | 3 us | 1.375 us | ss_1p08V_m40C | extracted |
| Wake-up (wake_stretch, stretch) | 1.5 us | 1.375 us | ss_1p08V_m40C | extracted |
| Bias within 5 percent after release or a supply ramp (startup) | 1 us | 0.212 us | ss_1p08V_m40C | schematic |
| Power-down current, weights held (pd_current) | 1 uA | 0.771 uA | ff_1p32V_85C | extracted, routed control with wire load |
| Weight bits read back wrongly after power-down (weights) | 0 | 0 | all five | extracted |
| Active power at one operation a microsecond (active_power) | 50 uW | 36.3 uW | tt_1p20V_27C | extracted, routed control with wire load |
| Untrimmed offset over half the trim range, 3 sigma of 30 samples (trim_range) | within -0.75 and 0.75 | -0.391 and 0.252 | tt_1p20V_27C | schematic |
| Model against the transistor transfer (model, model_typical) | 0.2 step | 0.012 step | fs_1p08V_85C | model and extracted |
| Failed checks of the control's bench (logic_bench) | 0 | 0 | none | RTL and model |
| Conversions checked by that bench (logic_sweep) | 10000 or more | 12105 | none | RTL and model |
| Multi-bit operations of 2 to 8 planes whose SUM that bench checked (multibit_bench, own) | 10000 or more | 11401 | none | RTL and model |
| Operations of 1 to 8 planes with a wrong SUM, model at each corner's parameters (multibit_model, own) | 0 | 0 of 8192 | all five | model |
| SUM error of a 4-bit MAC at levels 16, 1, 15, 0 (multibit_transistors, own) | 0 | 0 (162) | tt_1p20V_27C, ss_1p08V_m40C | extracted, control in d_cosim |
| Unknown outputs after reset (reset_test) | 0 | 0 | none | RTL |
| Violations of the routed control (flow_violations) | 0 | 0 | none | flow |
| Worst slack, 5 percent derate (slack_slow, slack_fast) | 0 ns or more | 0.105 ns | fast Liberty corner | flow |
| Switching point after the level-8 offset, threshold deck, no conversion before (threshold_error, own) | 0.13 LSB | 0.106 LSB | ss_1p08V_m40C | schematic |
| Lowest LINE at level 16 (line_above_ground, own) | 0.05 V or more | 0.112 V | fs_1p08V_85C | extracted |
| Highest OUT at level 16 (out_below_vdd, own) | 0.95 V | 0.876 V | ff_1p32V_85C | extracted |
| Lowest OUT at level 16 (out_above_ground, own) | 0.05 V or more | 0.217 V | fs_1p08V_85C | extracted |
| OUT error from fifteen selected W = 0 rows (floating_plates, own) | 0.05 LSB | 0.0017 LSB | fs_1p08V_85C | extracted |
| Plate distance from VREF at the next sample, 3 sigma of 20 samples (plate_hold, own) | 1 mV | 0.157 mV | ss_1p08V_m40C | extracted |
| Settling of OUT at the P sample, level 16, 3 sigma of 20 samples (settling, own) | 0.05 LSB | 0.011 LSB | ss_1p08V_m40C | extracted |
| Change of VCM or VCMP between the first N and P samples after READY (wake_drift, own) | 1 mV | 0.270 mV | ss_1p08V_m40C | extracted |
| Word lines or weights disturbed at wake-up (wake_isolation, own) | 0 | 0 | ff_1p32V_85C | extracted, routed control with wire load |
| Noise at the decision, rms, estimate from .noise (noise, own) | 0.027 LSB | 0.0516 LSB, missed | ff_1p32V_85C | extracted |
| Charge step of a row against Cf/16 (revmac_array row_step, own) | 0.02 step | 0.0019 step | ff_1p32V_85C | extracted |
| DRC errors and LVS of the drawn array (revmac_array) | 0, match | 0, match | | layout |
| Area of the drawn array (revmac_array.area_um2) | | 19355 um2 | | layout |

The four planted faults of `signoff/revmac.toml` and the layout fault of
the array were caught in the same run. Rows that are not met stand in
`signoff/pending`, which CI prints: the noise row at every corner, which
three recorded attempts did not bring within its 0.027 LSB rms (design
notes, section 6.6), and the sign-off time against its aim of 30 minutes
(sections 4.7 and 8.4). The crossing runs, outside CI, are in the document "Revmac
crossing runs".

## 3 Use

Two commands do all the set-up from a fresh clone. The first runs the main
job, the whole-column bench at the typical corner, and prints each
conversion of its trim search and of the 17 levels with its code as it
comes, then the bench's figures and signoff's verdict on its rows; it takes
about ten minutes of one core. The second passes the tests: the Python
tests, the project's measurement of the kit's LU.b and wide-line spacing
rules on the drawn array, then `signoff run` on every configuration in
`signoff/`.

```
make column
make check
```

Both need the IHP SG13G2 kit under `$PDK_ROOT` (the folder that holds
`ihp-sg13g2`) and the OpenROAD-flow-scripts flow folder in `$FLOW_HOME`,
because the build routes the control. make stops with a message naming the
variable when either does not hold them.

`make sim BENCH=name CORNER=corner` runs one bench at one corner, `make
layout` draws the array into `build/layout/`, `make rules` measures its two
kit rules, `make crossings` runs the crossing corners (outside CI), `make
logic` takes the control through the OpenROAD flow on every core and writes
its kit-cell netlist into `build/logic/`, `make flow` prints the routed
control's violations and slack, `make plots` redraws the
datasheet's plots from the last sign-off run, and `make tables` rebuilds the
gm/ID tables in `tables/` from ngspice.

## 4 Tools

The project needs ngspice 45 with d_cosim and the Icarus interface, Icarus
Verilog, Yosys with read_slang, KLayout, Magic and Netgen, the
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, pytest, gdstk
and matplotlib, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command of this machine. `signoff run` judges every
row of `signoff/revmac.toml` against the locked limits at every corner, and
`signoff/revmac_array.toml` checks the drawn array (DRC, LVS, capacitance
extraction and its own row). Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.
