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
 PD ─► revmac_bias (constant gm, start-up, VCM, VCMP) ─► OTA, CDAC
 CLK, START, RST_N ─► revmac_ctrl (SystemVerilog) ─► CODE[4:0], DONE, READY
```

Each analog block is one hand-written SPICE subcircuit in `cells/`.
`cells/revmac_analog.spice` wires them with the kit-cell switch drivers, the
always-on isolation gates, the wake synchroniser and the PMOS header of the
logic rail. The SAR control is `rtl/revmac_ctrl.sv`.

## 2 Results

The table lists the figures of the specification that have been simulated.
Every figure comes from the schematic (transistors and kit passives, with
estimated wire loads in the array); none comes from an extracted layout or
from the model yet. Every figure is from one run: `signoff run
signoff/revmac.toml` inside `bash .ci/run` on a clean clone of commit
ad914a3, 2026-12-25, which ended SIGNOFF OPEN in 75 minutes on 8 cores.
The bench and corner of each figure are given; `make sim BENCH=name
CORNER=corner` repeats one. Runs are without mismatch unless a sample count
is given.

| Figure | Limit | Value | Bench, corner |
|---|---|---|---|
| levels of 0 to 16 decoded wrongly | 0 | 0 at tt, ss, ff, sf, fs | column, after trim |
| levels decoded wrongly, 20 trimmed mismatch seeds (stretch row) | 0 | missed: 6 at the worst; 17 of 20 seeds at 0 | column, ss_1p08V_m40C |
| charge-amplifier INL | 0.1 step at tt | 0.0024 step | transfer, tt_1p20V_27C |
| charge-amplifier INL | 0.25 step | 0.0057 (ss), 0.0050 (ff), 0.0040 (sf), 0.0142 (fs) | transfer |
| full-scale output step | 0.5 V at ss | 0.5499 V | transfer, ss_1p08V_m40C |
| Tian phase margin, lowest of weights 0 and 1 at three output levels | 55 deg | 67.95 (tt), 68.11 (ss), 66.01 (ff), 66.11 (sf), 71.26 (fs) | loopgain |
| weight bits read back wrongly after power-down | 0 | 0 of 32 at tt, ss, ff, sf, fs | standby |
| power-down release to first correct code | 3 us at ss | 2.13 us | wake, ss_1p08V_m40C |
| wake-up (stretch row) | 1.5 us | missed: 2.13 us | wake, ss_1p08V_m40C |
| bias within 5% after PD release or supply ramp | 1 us | 0.24 (ff) to 0.29 (ss) us | startup, all five corners |
| power-down current, clock stopped | 1 uA at ff | 0.68 uA | leakage, ff_1p32V_85C |
| weights changed or word-line pulses at wake-up, logic as kit cells | 0 (own row) | 0 | leakage, ff_1p32V_85C |
| active power at one operation per us | 50 uW at tt | 35.2 uW | power, tt_1p20V_27C |
| untrimmed offset over half the trim range, mean and 3 sigma | within 0.75 | -0.42 to 0.45 (30 samples) | offset, tt_1p20V_27C |
| reset test, unknown outputs | 0 | 0 | reset (Icarus) |

In the stretch row of mismatch seeds, seeds 2, 9 and 15 miss levels at the
top. The trim search of the column bench runs on a deck of the CDAC and the
comparator alone, whose mismatch draw is not the column's, so it does not
trim the column's own comparator: seed 15, re-run with other trim codes,
decodes its top levels at trims 8 to 11, while the search chose 6 (design
notes, section 2.9). The search is to move onto the column itself. The wake-up stretch row misses because READY
waits eight CLK edges after the release.

The offset bench holds the CDAC and the comparator with mismatch. The OTA is
not in it: its offset reaches both CDAC sides alike, because side N samples
OUT after the reset opens and side P after the compute phase, but no run
shows that yet. Rows that are not met or not yet
run, and the parts of the design that are not built yet, stand in
`signoff/pending`, which CI prints.

## 3 Use

Two commands do all the set-up from a fresh clone. The first runs the main
job, the whole-column bench at the typical corner. The second passes the
tests: the Python tests, then `signoff run` on every configuration in
`signoff/`.

```
make column
make check
```

`make sim BENCH=name CORNER=corner` runs one bench at one corner, and
`make tables` rebuilds the gm/ID tables in `tables/` from ngspice.

## 4 Tools

The project needs ngspice 45 with d_cosim and the Icarus interface, Icarus
Verilog, Yosys with read_slang, Python 3 with numpy and pytest, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine. `signoff run` judges every row of `signoff/revmac.toml` against the
locked limits at every corner. Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.
