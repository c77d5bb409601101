#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py -- column noise at the decision, from .noise
# ----------------------------------------------------------------------------
"""An estimate from .noise and from the comparator's transient operating
point, because ngspice has no periodic noise analysis and its devices are
silent in transient.

Each CDAC side stores the charge between OUT and its top plate, so in volts of
OUT a sample is x = v(out) - v(vtp) / g, where g is the share of the top
plate's capacitance that samples OUT. v(out), v(vtp) and v(out, vtp) from one
operating point give the density of x with the correlation of VCM and VCMP,
which share the reference divider. The N and P samples are 250 ns apart.
"""
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import noise, spice  # noqa: E402

ROWS = 16
SAMPLE_PERIOD = 250e-9
# the last argument asks for the contribution of every device
SWEEP = "dec 20 1k 10g 1"
CAPACITANCE_HZ = 1e6

# weights and counted rows of each compute-phase case
CASES = {"w0_l0": (0, 0), "w1_l0": (1, 0), "w1_l16": (1, 16)}

# CDAC units that sample OUT on each side, and units that a code of all ones
# moves between ground and VREF (side P's extra unit is grounded after the sample)
SAMPLED_UNITS = 16
SWITCHED_UNITS = {"p": 15, "n": 16}

PAIR = ["xcmp.xmip", "xcmp.xmin"]

# Passive switches of CDAC P while it tracks: the top switch, the transmission
# gates to OUT and the offset capacitor's pull-down. Their noise is the kT/C of
# the samples, which is counted from the capacitances, so it is taken out of
# the sampled spectrum. It reaches past 10 GHz, where no sweep can end.
SWITCHES = ["xmtp.nsg13_lv_nmos", "xmpod.nsg13_lv_nmos", "xmpou.nsg13_lv_pmos"]
SWITCHES += [f"xmp{bit}tn.nsg13_lv_nmos" for bit in range(5)]
SWITCHES += [f"xmp{bit}tp.nsg13_lv_pmos" for bit in range(5)]
SWITCH_VECTORS = [f"onoise_n.xcdac.{name}" for name in SWITCHES]


def bus(name, count=ROWS):
    return " ".join(f"{name}{index}" for index in range(count))


def array(weight=0):
    """The array with its latches started at weight (word lines off)."""
    high, low = ("{vdd}", "0") if weight else ("0", "{vdd}")
    starts = "\n".join(f".ic v(xarray.xc{row}_q)={high} v(xarray.xc{row}_qb)={low}"
                        for row in range(ROWS))
    return f"""xarray  {bus('il')} {bus('wl')} bl blb line out vref vdd 0 revmac_array
{starts}"""


LATCHES = " ".join(f"v(xarray.xc{row}_q)" for row in range(ROWS))


def check_weights(log, weight, vdd):
    """Every latch must hold its weight within 0.1 V of the rail."""
    expected = vdd if weight else 0.0
    for row in range(ROWS):
        match = re.search(rf"^v\(xarray\.xc{row}_q\) = (\S+)", log, re.M)
        if not match:
            raise noise.NoiseError(f"latch of row {row} not printed")
        if abs(float(match.group(1)) - expected) > 0.1:
            raise noise.NoiseError(f"latch of row {row} at {match.group(1)} V, "
                                   f"not at weight {weight}")


def rails(header, netlist):
    return f""".include {header}
.include {netlist}

* ---------------------------------------------------------------- supplies
vdd     vdd      0  dc {{vdd}} ac 0
vrefsrc vref_in  0  dc {{vref}} ac {{vrefac}}
rref    vref_in  vref 100
xbias   0 vcm vcmp ibias vdd 0 vbn vcn vcp vfold vref revmac_bias
"""


def pmos(name):
    return f"@n.{name}.nsg13_lv_pmos"


# ---------------------------------------------------------------- compute phase
def compute_circuit(header, netlist, weight, level, step):
    selected = " ".join(["vdd"] * level + ["0"] * (ROWS - level))
    return f"""compute-phase noise, weights {weight}, level {level}
.param vrefac=1
{rails(header, netlist)}
* ---------------------------------------------------------------- OTA, reset open
xota    line out vcm 0 0 ibias vdd 0 vbn vcn vcp vfold revmac_ota

* The line has no DC path with the reset open. A noiseless 1 Gohm leg with a
* series source sets OUT's level, and shunts Cf below 600 Hz only, where the
* sampling weight is below 1e-6. Floating plates get 1 Tohm (rshunt, noiseless).
vlevel  out level dc {level * step:.4f}
rlevel  level line 1e9 noisy=0
.option rshunt=1e12

* ---------------------------------------------------------------- array, drivers, CDAC P tracking
{array(weight)}
xrow    {selected} {' '.join(['0'] * ROWS)} 0 0 vdd 0 bl blb
+       {bus('il')} {bus('wl')} rdata vref vbn vdd 0 revmac_rowdrv
xcdac   out vtp vtn vdd 0 0 0 0 0 0 vcmp vref vdd 0 revmac_cdac
"""


def settle_deck(header, netlist, weight, level, step):
    """A short transient from the latch states, whose last point becomes the
    nodeset of the noise deck. A nodeset of the latches alone was lost in gmin
    stepping, which left every latch halfway."""
    return compute_circuit(header, netlist, weight, level, step) + """
.control
tran 0.5n 20n
wrnodev nodeset.inc
.endc
.end
"""


def amplifier_deck(header, netlist, weight, level, step, nodeset):
    runs = []
    for index, (output, name) in enumerate((("v(out)", "out"), ("v(vtp)", "top"),
                                             ("v(out,vtp)", "difference"))):
        runs.append(f"""noise {output} vrefsrc {SWEEP}
setplot noise{2 * index + 1}
wrdata {name}.txt onoise_spectrum {' '.join(SWITCH_VECTORS)}
setplot noise{2 * index + 2}
print onoise_total""")
    runs = "\n".join(runs)
    circuit = compute_circuit(header, netlist, weight, level, step)
    circuit = "\n".join(line for line in circuit.splitlines() if not line.startswith(".ic "))
    return f"""{circuit}
{nodeset}

.control
set wr_singlescale
set wr_vecnames
op
print v(out) v(line) v(vcm) v(vcmp) v(vtp)
print {LATCHES}
{runs}
.endc
.end
"""


# ---------------------------------------------------------------- sampling capacitors
def capacitance_deck(header, netlist):
    return f"""top-plate capacitance and sampled share of the CDAC
.param vrefac=0 iacp=0 iacn=0 code=0
{rails(header, netlist)}
* ---------------------------------------------------------------- CDAC holding, comparator in reset
* The top plates float once sampled, so every node gets 1 Tohm (rshunt) for the
* operating point. OUT sits at VCM.
.option rshunt=1e12
iprobep 0 vtp dc 0 ac {{iacp}}
iproben 0 vtn dc 0 ac {{iacn}}
vcode   code 0 {{vdd*code}}
xcdac   vcm vtp vtn 0 0 code code code code code vcmp vref vdd 0 revmac_cdac
xcmp    vtn vtp vdd 0 0 0 0 vdd dec vref vdd 0 revmac_comparator

.control
set wr_singlescale
set wr_vecnames
alterparam iacp=1
reset
ac dec 10 100k 10meg
wrdata top_p.txt v(vtp)
alterparam iacp=0
alterparam iacn=1
reset
ac dec 10 100k 10meg
wrdata top_n.txt v(vtn)
alterparam iacn=0
alterparam vrefac=1
reset
ac dec 10 100k 10meg
wrdata code0_p.txt v(vtp)
wrdata code0_n.txt v(vtn)
alterparam code=1
reset
ac dec 10 100k 10meg
wrdata code1_p.txt v(vtp)
wrdata code1_n.txt v(vtn)
.endc
.end
"""


# ---------------------------------------------------------------- comparator
def comparator_deck(header, netlist):
    saved = " ".join(f"{pmos(name)}[{value}]" for name in PAIR for value in ("gm", "sid"))
    return f"""comparator pair at the close decision of level 0
.param vrefac=0
{rails(header, netlist)}
* ---------------------------------------------------------------- OTA in reset, array, drivers
* OUT stays at VCM through both samples, so code 8 is the close decision of
* level 0, 0.5 LSB from its threshold, at the highest input common mode.
xota    line out vcm vdd 0 ibias vdd 0 vbn vcn vcp vfold revmac_ota
{array()}
* The operating point came out as nan at ss without a path from every node.
.option rshunt=1e12
xrow    {' '.join(['0'] * ROWS)} {' '.join(['0'] * ROWS)} 0 0 vdd 0 bl blb
+       {bus('il')} {bus('wl')} rdata vref vbn vdd 0 revmac_rowdrv

* ---------------------------------------------------------------- controls
vsn     smpns 0 pwl(0 {{vdd}} 20n {{vdd}} 20.2n 0)
vsp     smpps 0 pwl(0 {{vdd}} 40n {{vdd}} 40.2n 0)
vck     clks  0 pwl(0 {{vdd}} 62.5n {{vdd}} 62.7n 0)
xbsn    smpn  smpns vdd 0 sg13g2_buf_1
xbsp    smpp  smpps vdd 0 sg13g2_buf_1
xbck    clk   clks  vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- CDAC at code 8, comparator at trim 8
xcdac   out vtp vtn smpp smpn 0 0 0 vdd 0 vcmp vref vdd 0 revmac_cdac
xcmp    vtn vtp clk smpp 0 0 0 vdd dec vref vdd 0 revmac_comparator

.control
set wr_singlescale
set wr_vecnames
save v(xcmp.rst) v(xcmp.sop) v(xcmp.son) v(vtp) v(vtn) v(vdd) {saved}
tran 0.1n 80n 0 0.1n
wrdata pair.txt v(xcmp.rst) v(xcmp.sop) v(xcmp.son) {saved}
.endc
.end
"""


# ---------------------------------------------------------------- measurement
def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    step = float(os.environ.get("SIGNOFF_VREF", "0.55")) / 16
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # top plates: capacitance, sampled share and kT/C
    folder = workdir / "capacitance"
    spice.run(capacitance_deck(header, netlist), folder, "capacitance")
    gains, ktc = {}, 0.0
    for side in ("p", "n"):
        top = noise.read_response(folder / f"top_{side}.txt", f"v(vt{side})", CAPACITANCE_HZ)
        capacitance = noise.capacitance(CAPACITANCE_HZ, top)
        first = noise.read_response(folder / f"code0_{side}.txt", f"v(vt{side})", CAPACITANCE_HZ)
        second = noise.read_response(folder / f"code1_{side}.txt", f"v(vt{side})", CAPACITANCE_HZ)
        gains[side] = noise.sampled_gain(first, second, SWITCHED_UNITS[side], SAMPLED_UNITS)
        ktc += noise.ktc_variance(temperature, capacitance, gains[side])
        print(f"top_{side}_ff = {capacitance * 1e15:.2f}")
        print(f"gain_{side} = {gains[side]:.4f}")
    gain = (gains["p"] + gains["n"]) / 2

    # compute phase: OUT, the top plate of CDAC P and their difference
    out, amplifier, switches = {}, {}, {}
    for name, (weight, level) in CASES.items():
        folder = workdir / name
        spice.run(settle_deck(header, netlist, weight, level, step), folder / "settle", name)
        written = (folder / "settle" / "nodeset.inc").read_text().splitlines()
        nodeset = "\n".join(".nodeset " + line[4:] for line in written if line.startswith(".ic "))
        if not nodeset:
            raise noise.NoiseError(f"{name}: the settling run wrote no node voltages")
        log = spice.run(amplifier_deck(header, netlist, weight, level, step, nodeset),
                        folder, name)
        check_weights(log, weight, vdd)
        spectra, passive = {}, {}
        for run in ("out", "top", "difference"):
            frequency, density = noise.read_spectra(folder / f"{run}.txt",
                                                    ["onoise_spectrum"] + SWITCH_VECTORS)
            spectra[run] = density["onoise_spectrum"]
            passive[run] = sum(density[vector] for vector in SWITCH_VECTORS)
        sampled = noise.weighted_difference(spectra["out"], spectra["top"],
                                            spectra["difference"], gains["p"])
        switched = noise.weighted_difference(passive["out"], passive["top"],
                                             passive["difference"], gains["p"])
        out[name] = noise.cds_variance(frequency, spectra["out"], SAMPLE_PERIOD)
        amplifier[name] = noise.cds_variance(frequency, noise.remove(sampled, switched),
                                              SAMPLE_PERIOD)
        switches[name] = noise.cds_variance(frequency, switched, SAMPLE_PERIOD, tails=False)
        print(f"out_{name}_lsb = {math.sqrt(out[name]) / step:.4f}")
        print(f"amplifier_{name}_lsb = {math.sqrt(amplifier[name]) / step:.4f}")

    # comparator pair over its integration window
    folder = workdir / "comparator"
    spice.run(comparator_deck(header, netlist), folder, "comparator")
    columns = ["v(xcmp.rst)", "v(xcmp.sop)", "v(xcmp.son)"]
    columns += [f"{pmos(name)}[{value}]" for name in PAIR for value in ("gm", "sid")]
    time, (reset, output_p, output_n, gm_p, sid_p, gm_n, sid_n) = noise.read_table(
        folder / "pair.txt", columns, scale="time")
    start, end = noise.integration_window(time, reset, output_p, output_n, vdd / 2)
    comparator_input = math.sqrt(noise.comparator_variance(time, gm_p, gm_n, sid_p, sid_n,
                                                           start, end))
    comparator = comparator_input / gain / step
    print(f"integration_ns = {(end - start) * 1e9:.3f}")
    print(f"comparator_input_uv = {comparator_input * 1e6:.1f}")

    # totals
    ktc_lsb = math.sqrt(ktc) / step
    switches_lsb = math.sqrt(min(switches.values())) / step
    if not 0.5 * ktc_lsb < switches_lsb < 2 * ktc_lsb:
        raise noise.NoiseError(f"the switches of CDAC P show {switches_lsb:.4f} LSB in .noise "
                               f"against kT/C of {ktc_lsb:.4f} LSB, not within a factor of 2")
    totals = {name: math.sqrt(value + ktc) / step for name, value in amplifier.items()}
    totals = {name: math.hypot(value, comparator) for name, value in totals.items()}
    for name, value in totals.items():
        print(f"noise_{name}_lsb = {value:.4f}")
    case, total = noise.worst(totals)
    print(f"out_lsb = {math.sqrt(out[case]) / step:.4f}")
    print(f"amplifier_lsb = {math.sqrt(amplifier[case]) / step:.4f}")
    print(f"ktc_lsb = {ktc_lsb:.4f}")
    print(f"ktc_simulated_lsb = {switches_lsb:.4f}")
    print(f"comparator_lsb = {comparator:.4f}")
    print(f"noise_lsb = {total:.4f}")
    print(f"error_probability = {noise.error_probability(total):.3g}")
    return 0


if __name__ == "__main__":
    spice.bench_main("noise", main)
