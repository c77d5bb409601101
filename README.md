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

The document "Revmac datasheet", section 5, gives every figure of the
specification and of the project's own rows, with its view (model,
schematic with the extracted array, schematic, RTL or flow), its corners and
the run that made it: `bash .ci/run` on a clean clone of commit 1ca3e77
(2026-12-26), which took 60 minutes (3588 s) on 8 cores and ended in
SIGNOFF OPEN for `signoff/revmac.toml`, with only the floating-plate row
failing, and SIGNOFF PASS for `signoff/revmac_array.toml`. The array covers
19355 um2 (revmac_array.area_um2).

In that run the model is within 0.021 step of the transistor transfer at
the five corners, the control's bench checks 10,601 conversions with no
failure, the routed control has no violation and a worst slack of 0.104 ns
at the fast corner with the 5% derate, and the three planted faults of
`signoff/revmac.toml` and the layout fault of the array are caught.

Rows that are not met stand in `signoff/pending`, which CI prints. The
stretch row of mismatch samples misses at three samples (design notes,
section 2.13), the floating-plate row misses at every corner (section 1.14),
the wake-up stretch row misses because READY waits eight CLK edges after the
release, and the sign-off takes twice its aim of 30 minutes (section 4.2).
The crossing runs, outside CI, are in the document "Revmac crossing runs".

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
kit rules, `make crossings` runs the crossing corners (outside CI), `make
flow` takes the control through the OpenROAD flow, `make plots` redraws the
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
