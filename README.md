# Revmac

Revmac is a charge-domain compute-in-memory column for IHP SG13G2. It gives a
keyword-spotting engine a 16-input binary multiply-accumulate in one
conversion of 1 us: sixteen 8T bit cells hold the weights W, the inputs X
switch their cap_cmim compute capacitors, a folded-cascode charge amplifier
integrates the charge, and a 5-bit SAR returns the popcount of X AND W as
code = level + 8. The column runs from 1.08 V to 1.32 V and from -40 C to
85 C with sg13_lv transistors only, and powers down with its weights kept.

## 1 Block diagram

```
 X[15:0] ─► revmac_ctrl ─sel─► revmac_rowdrv ─IL─► revmac_array (16 x 8T + Cu) ─LINE─► revmac_ota ─OUT─┐
 VREF ─────────────────────────► (IL and DAC rail)        Cf = 16 Cu ◄────────────────────────────────┘
                                                                                                        ▼
 TRIM[3:0] ─► revmac_comparator ◄── top plates ◄── revmac_cdac (P and N, bottom-plate sampling) ◄── OUT
 PD ─► revmac_bias (constant gm, start-up, VCM, VCMP) ─► OTA, CDAC, IL ramps
 CLK, START, RST_N ─► revmac_ctrl (SystemVerilog) ─► CODE[4:0], DONE, READY
```

Each analog block is one hand-written SPICE subcircuit in `cells/`.
`cells/revmac_analog.spice` wires them with the kit-cell switch drivers, the
always-on isolation gates, the wake synchroniser and the PMOS header of the
logic rail. The SAR control is `rtl/revmac_ctrl.sv`. The array is drawn by
`layout/revmac_array.py`, a gdstk script that places the kit's own device
PCells, and every bench that holds the array simulates its capacitance
extraction.

Each IL falls as a current ramp of one bias unit and rises through a
current-limited PMOS from VREF, so LINE and OUT stay inside the rails. A
weight read or write takes two CLK cycles, and a request that arrives during
an access is held one deep.

## 2 Results

The table gives every figure of the specification and of the project's own
rows that has been simulated. Unless another run is named, each figure is
from one run: `bash .ci/run` on a clean clone of commit 82c69bb,
2026-12-25, which took 72 minutes on 8 cores and ended in SIGNOFF FAIL,
because the power bench and the threshold bench at one corner stopped on a
collapsed time step (design notes, section 2.12). The view column says
whether the array in the run was extracted from its layout (every other
block is a transistor schematic) or whether the bench holds no array.
`make sim BENCH=name CORNER=corner` repeats one figure. Runs are without
mismatch unless a sample count is given.

| Figure | Limit | Value | Corner | View | Bench |
|---|---|---|---|---|---|
| levels of 0 to 16 decoded wrongly, after trim | 0 | 0 | tt, ss, ff, sf, fs | extracted array | column |
| levels decoded wrongly, 20 trimmed mismatch samples (stretch row) | 0 | missed: 11 at sample 4, 2 at sample 15, 1 at sample 20; 17 samples at 0 | ss_1p08V_m40C | extracted array | column |
| charge-amplifier INL | 0.1 step at tt | 0.0019 step | tt_1p20V_27C | extracted array | transfer |
| charge-amplifier INL | 0.25 step | 0.0127 (ss), 0.0077 (ff), 0.0022 (sf), 0.0105 (fs) | each | extracted array | transfer |
| full-scale output step | 0.5 V at ss | 0.548 V | ss_1p08V_m40C | extracted array | transfer |
| lowest LINE at level 16 (own row) | 0.05 V | 0.118 V (fs) to 0.167 V (sf) | all five | extracted array | transfer |
| highest OUT at level 16 (own row) | 0.95 V | 0.836 V (ss) to 0.873 V (ff) | all five | extracted array | transfer |
| lowest OUT at level 16 (own row) | 0.05 V | 0.218 V (fs) to 0.236 V (ss) | all five | extracted array | transfer |
| OUT error from fifteen floating W = 0 plates (own row) | 0.05 LSB | missed: 0.055 (ss) to 0.087 (ff) LSB | all five | extracted array | floating |
| Tian phase margin, lowest of weights 0 and 1 at three output levels | 55 deg | 75.1 (sf) to 77.6 (fs) deg | all five | extracted array | loopgain |
| weight bits read back wrongly after writes, neighbour reads and power-down | 0 | 0 of 20 | all five | extracted array | standby |
| power-down release to first correct code | 3 us at ss | 2.13 us | ss_1p08V_m40C | extracted array | wake |
| wake-up (stretch row) | 1.5 us | missed: 2.13 us | ss_1p08V_m40C | extracted array | wake |
| bias within 5% after PD release or supply ramp | 1 us | 0.24 (ff) to 0.29 (ss) us | all five | no array | startup |
| power-down current, clock stopped | 1 uA at ff | 0.631 uA | ff_1p32V_85C | extracted array | leakage |
| word lines or weights disturbed at wake-up, logic as kit cells (own row) | 0 | 0 | ff_1p32V_85C | extracted array | leakage |
| active power at one operation per us | 50 uW at tt | 40.9 uW | tt_1p20V_27C | extracted array | power, separate run |
| untrimmed offset of OTA and comparator over half the trim range, mean and 3 sigma | within 0.75 | -0.38 to 0.24 (30 samples) | tt_1p20V_27C | no array | offset |
| worst threshold of CDAC and comparator against its half level (own row) | 0.13 LSB | 0.027 (ff, fs), 0.035 (sf), 0.039 (tt), 0.105 (ss) LSB | all five | no array | thresholds, separate run |
| reset test, unknown outputs | 0 | 0 | none | RTL | reset (Icarus) |
| charge step of each row against Cf/16 (array row) | 0.02 step | 0.0022 (tt), 0.0019 (ss), 0.0021 (ff) | tt, ss, ff | extracted array | array_step, separate run |

The rows marked "separate run" come from `make sim BENCH=name
CORNER=corner` or `signoff run signoff/revmac_array.toml` on the tree of
the last commit, made after the CI run. The power run at tt collapsed once
and passed on its rerun with a 2 ns maximum step (design notes, section
2.12); it took 33 CPU minutes.

The drawn array, `revmac_array`, covers 19355 um2 (revmac_array.area_um2
from `signoff run signoff/revmac_array.toml`, which ended in SIGNOFF PASS
with zero DRC errors, a unique LVS match and the planted layout fault
caught). CI stopped before that configuration, because its make target left
the loop at the first failing configuration (it now runs them all), so the
array's figures come from that command run separately on the same layout
script and schematics. It holds the 16 bit cells in a row, the 16 compute units and 16
feedback units in a 4 x 8 common-centroid core inside a ring of 28 dummies,
and the line on TopMetal1 over a grounded Metal5 plane.

Rows that are not met or not yet run, and the parts of the design that are
not built yet, stand in `signoff/pending`, which CI prints. The stretch row
of mismatch samples misses at three samples (design notes, section 2.11),
the floating-plate row misses at every corner (section 1.14), and the
wake-up stretch row misses because READY waits eight CLK edges after the
release. The crossing runs, outside CI, are in the document "Revmac
crossing runs".

## 3 Use

Two commands do all the set-up from a fresh clone. The first runs the main
job, the whole-column bench at the typical corner. The second passes the
tests: the Python tests, the project's measurement of the kit's LU.b and
wide-line spacing rules on the drawn array, then `signoff run` on every
configuration in `signoff/`.

```
make column
make check
```

`make sim BENCH=name CORNER=corner` runs one bench at one corner, `make
layout` draws the array into `build/layout/`, `make rules` measures its two
kit rules, `make crossings` runs the crossing corners (outside CI), and
`make tables` rebuilds the gm/ID tables in `tables/` from ngspice.

## 4 Tools

The project needs ngspice 45 with d_cosim and the Icarus interface, Icarus
Verilog, Yosys with read_slang, KLayout, Magic and Netgen, Python 3 with
numpy, pytest and gdstk, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command of this machine. `signoff run` judges every
row of `signoff/revmac.toml` against the locked limits at every corner, and
`signoff/revmac_array.toml` checks the drawn array (DRC, LVS, capacitance
extraction and its own row). Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.
