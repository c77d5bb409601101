#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopgain.py -- compute-phase loop gain of the charge amplifier
# ----------------------------------------------------------------------------
"""Breaks the loop at the OTA output with a Tian probe and prints the lowest
phase margin over the weight patterns and output levels of the compute phase.

Every compute capacitor's plate sits on a driven node, IL through the link
device when W = 1 and the VREF rail through the hold device when W = 0, so
the weights change only the impedance behind the plates. The output level
sets the OTA's gain.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import loopgain, spice  # noqa: E402

# Uniform weights only, because they are held through the write path: every
# word line on and the write driver at the weight. The latches alone settle at
# their metastable point in the operating-point search.
WEIGHT_CASES = {"w0": 0, "w1": 1}
# OUT above VCM: level 0, level 8 and level 16 of one step of VREF/16
LEVEL_CASES = {"l0": 0.0, "l8": 8.0, "l16": 16.0}
ROWS = 16


def bus(name, count=ROWS):
    return " ".join(f"{name}{index}" for index in range(count))


def deck(header, netlist, weight, shift):
    wdata = "vdd" if weight else "0"
    return f"""compute-phase loop gain, weights {weight}, OUT {shift:.3f} V above VCM
.include {header}
.include {netlist}
.param lgv=1 lgi=0

* ---------------------------------------------------------------- supplies
vdd     vdd      0  {{vdd}}
vrefsrc vref_in  0  {{vref}}
rref    vref_in  vref 100

* ---------------------------------------------------------------- bias and OTA, reset open
xbias   0 vcm vcmp ibias vdd 0 vbn vcn vcp vfold vref revmac_bias
xota    line outx vcm 0 0 ibias vdd 0 vbn vcn vcp vfold revmac_ota

* ---------------------------------------------------------------- probe
vlg     outx outy  dc 0 ac {{lgv}}
ilg     0    outx  dc 0 ac {{lgi}}

* The line has no DC path with the reset open. A 1 Gohm leg with a series
* source sets OUT's operating level. It shunts Cf below 1 kHz only.
vlevel  outy level dc {shift:.4f}
rlevel  level line 1e9

* The floating plates of CDAC N get a 1 Tohm path to ground, so the operating
* point exists.
.option rshunt=1e12

* ---------------------------------------------------------------- array, drivers, CDAC P tracking
xarray  {bus('il')} {bus('wl')} bl blb line outy vref vdd 0 revmac_array
xrow    {' '.join(['0'] * ROWS)} {' '.join(['vdd'] * ROWS)} vdd {wdata} vdd 0 bl blb
+       {bus('il')} {bus('wl')} rdata vref vbn vdd 0 revmac_rowdrv
xcdac   outy vtp vtn vdd 0 0 0 0 0 vdd vcmp vref vdd 0 revmac_cdac

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 10g
wrdata voltage.txt v(outx) v(outy) i(vlg)
alterparam lgv=0
alterparam lgi=1
reset
ac dec 20 10 10g
wrdata current.txt v(outx) v(outy) i(vlg)
.endc
.end
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    step = float(os.environ.get("SIGNOFF_VREF", "0.55")) / 16

    results = []
    for weight_name, weights in WEIGHT_CASES.items():
        for level_name, level in LEVEL_CASES.items():
            name = f"{weight_name}_{level_name}"
            folder = workdir / name
            spice.run(deck(header, netlist, weights, level * step), folder, name)
            result = loopgain.measure(folder / "voltage.txt", folder / "current.txt")
            results.append((name, result))
            print(f"pm_{name}_deg = {result[0].phase_margin_deg:.2f}")

    name, (worst_tian, worst_middlebrook) = loopgain.lowest(results)
    print(f"pm_deg = {worst_tian.phase_margin_deg:.2f}")
    print(f"pm_middlebrook_deg = {worst_middlebrook.phase_margin_deg:.2f}")
    print(f"unity_mhz = {worst_tian.unity_hz / 1e6:.3f}")
    print(f"dc_gain_db = {worst_tian.dc_gain_db:.2f}")
    return 0


if __name__ == "__main__":
    spice.bench_main("loopgain", main)
