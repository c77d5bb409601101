# ----------------------------------------------------------------------------
# column.py -- whole-column testbench decks and their read-back
# ----------------------------------------------------------------------------
"""Builds ngspice decks of the whole column (revmac_analog with revmac_ctrl) and
reads the codes back from a run.

The logic runs either in Icarus through d_cosim or as kit cells from its
routed netlist, clock tree and wire load included. Every bench input is a
PWL source with 100 ps edges behind 100 ohm.
"""
import os
import pathlib
import re

import numpy as np

from revmac.ports import HOST_OUTPUTS, INPUTS, OUTPUTS, bits

ROOT = pathlib.Path(__file__).resolve().parents[1]
STDCELL_SPICE = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                 / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
PERIOD_NS = 125.0
EDGE_NS = 0.1
ROWS = 16
SOURCE_OHMS = 100

KIT_CELLS = ["sg13g2_and2_1", "sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_buf_1",
             "sg13g2_tiehi", "sg13g2_dfrbpq_1"]
BLOCKS = ["revmac_bitcell", "revmac_array", "revmac_rowdrv", "revmac_ota", "revmac_bias",
          "revmac_cdac", "revmac_comparator"]


class Stimulus:
    """Levels of the column's digital inputs over time, in ns."""

    def __init__(self):
        self.events = {}

    def set(self, name, time_ns, value):
        self.events.setdefault(name, []).append((time_ns, 1 if value else 0))

    def set_word(self, name, width, time_ns, value):
        for index in range(width):
            self.set(f"{name}{index}", time_ns, (value >> index) & 1)

    def pwl(self, name):
        """PWL points in volts, with {vdd} for a high level."""
        events = sorted(self.events.get(name, []))
        level = 0
        while events and events[0][0] <= 0:
            level = events.pop(0)[1]
        volts = ["0", "{vdd}"]
        points = [f"0 {volts[level]}"]
        for time_ns, value in events:
            if value == level:
                continue
            points.append(f"{time_ns:.4f}n {volts[level]}")
            points.append(f"{time_ns + EDGE_NS:.4f}n {volts[value]}")
            level = value
        return " ".join(points)

    @classmethod
    def powered_up(cls, trim=8):
        """PD high at time zero clears the always-on wake flip-flops; PD falls at 50 ns and
        RST_N rises at 60 ns; the comparator trim is set from the start."""
        stim = cls()
        stim.set("pd", 0, 1)
        stim.set("pd", 50.0, 0)
        stim.set("rst_n", 0, 0)
        stim.set("rst_n", 60.0, 1)
        stim.set_word("trim", 4, 0, trim)
        return stim


def clock_pwl(stop_ns, gaps=()):
    """CLK as PWL: rises at every multiple of 125 ns from 125 ns, held low in each
    (start, end) gap."""
    points = ["0 0"]
    edge = PERIOD_NS
    while edge + PERIOD_NS / 2 < stop_ns:
        if not any(start <= edge < end for start, end in gaps):
            fall = edge + PERIOD_NS / 2
            points += [f"{edge:.4f}n 0", f"{edge + EDGE_NS:.4f}n {{vdd}}",
                       f"{fall:.4f}n {{vdd}}", f"{fall + EDGE_NS:.4f}n 0"]
        edge += PERIOD_NS
    return f"pwl({' '.join(points)})"


def clock_source(stop_ns=None):
    """CLK rises at every multiple of 125 ns, from 125 ns on."""
    high = PERIOD_NS / 2 - EDGE_NS
    if stop_ns is None:
        return f"pulse(0 1 {PERIOD_NS}n {EDGE_NS}n {EDGE_NS}n {high}n {PERIOD_NS}n)"
    return f"pulse(0 1 {PERIOD_NS}n {EDGE_NS}n {EDGE_NS}n {high}n {PERIOD_NS}n " \
           f"{int((stop_ns - PERIOD_NS) // PERIOD_NS)})"


def latch_nodes(netlist, prefix="xcol.xarray"):
    """(q, qb) of each row. The extracted array is flat, so its latch nodes are
    xc0_q and xc0_qb where the schematic has xc0.q and xc0.qb."""
    text = pathlib.Path(netlist).read_text()
    if not re.search(r"^\.subckt\s+revmac_array\b", text, re.M | re.I):
        raise RuntimeError(f"{netlist} holds no revmac_array")
    flat = re.search(r"\bxc0_q\b", text) is not None
    joint = "_" if flat else "."
    return [(f"{prefix}.xc{row}{joint}q", f"{prefix}.xc{row}{joint}qb") for row in range(ROWS)]


def weight_ic(weights, netlist, prefix="xcol.xarray"):
    lines = []
    for row, (q, qb) in enumerate(latch_nodes(netlist, prefix)):
        high = (weights >> row) & 1
        lines.append(f".ic v({q})={'{vdd}' if high else 0} v({qb})={0 if high else '{vdd}'}")
    return "\n".join(lines)


# Whole-column decks with the logic in d_cosim run at reltol 1e-3 with KLU,
# which gave the codes and read bits of reltol 1e-4 in about half the CPU time
# (design notes 4.1). Decks with the logic as kit cells stay at reltol 1e-4,
# because the power deck collapsed at 1e-3 with both maximum steps (2.12). A
# deck whose step collapses ("timestep too small", now and then at VREF) is run
# again with a maximum step of 2 ns, which completed the power deck at tt and a
# column trim deck at fs, and at reltol 1e-4 with KLU as the last resort.
OPTIONS = "method=gear reltol=1e-3 klu"
CELL_OPTIONS = "method=gear reltol=1e-4"
DECK_VARIANTS = [{}, {"max_step_ns": 2},
                 {"options": "method=gear reltol=1e-4 klu", "max_step_ns": 2}]


# pins that the column bench's host drives, through the same source resistors
HOST_PINS = [name[len("host_"):] for name in bits(HOST_OUTPUTS) if name != "host_finished"]


def deck(title, header, netlist, stimulus, stop_ns, weights=None, logic="cosim",
         clock_gaps=(), saves=(), extra="", control="", options=None, max_step_ns=5):
    """A whole-column deck. logic is "cosim", "host" (the logic with the column
    bench's host in d_cosim, which drives HOST_PINS and ends the transient when
    it raises finished) or "cells"; options default to OPTIONS or CELL_OPTIONS
    by the logic."""
    if options is None:
        options = CELL_OPTIONS if logic == "cells" else OPTIONS
    inputs = bits(INPUTS)
    outputs = bits(OUTPUTS)
    pins = [name for name in inputs if name not in ("clk", "rst_n", "dec", "sense")]
    hosted = HOST_PINS if logic == "host" else []

    lines = [title, f".include {header}", f".include {netlist}",
             f".include {ROOT / 'cells/revmac_analog.spice'}"]
    if logic == "cosim":
        lines += [f".include {ROOT / 'benches/cosim/revmac_ctrl_cosim.spice'}",
                  f'.model revmac_ctrl_logic d_cosim simulation="ivlng" '
                  f'sim_args=["{ROOT / "build/cosim/revmac_ctrl.vvp"}"] delay=10p']
    elif logic == "host":
        lines += [f".include {ROOT / 'benches/cosim/column_top_cosim.spice'}",
                  f'.model column_top_logic d_cosim simulation="ivlng" '
                  f'sim_args=["{ROOT / "build/cosim/column_top.vvp"}"] delay=10p',
                  f".param host_edge={EDGE_NS}n"]
    else:
        # the logic may use any kit cell, so the kit's whole cell file is read too
        lines += [f".include {STDCELL_SPICE}",
                  f".include {ROOT / 'build/logic/revmac_ctrl_cells.spice'}"]

    lines += ["", "* ---------------------------------------------------------------- supplies",
              "vdd     vdd     0    {vdd}",
              "vrefsrc vref_in 0    {vref}",
              f"rref    vref_in vref {SOURCE_OHMS}",
              "", "* ---------------------------------------------------------------- inputs",
              f"vclk    clk_in  0    {clock_pwl(stop_ns, clock_gaps)}",
              f"rclk    clk_in  clk  {SOURCE_OHMS}"]
    for name in ["pd", "rst_n"] + [p for p in pins if p != "pd"] + [f"trim{i}" for i in range(4)]:
        if name not in hosted:
            lines.append(f"v{name:<7s} {name}_in 0 pwl({stimulus.pwl(name)})")
        lines.append(f"r{name:<7s} {name}_in {name} {SOURCE_OHMS}")

    analog_pins = (["vdd", "0", "vref", "vddl", "clk", "pd"] + [f"trim{i}" for i in range(4)]
                   + ["rst", "smpn", "smpp", "cmpen"] + [f"dac{i}" for i in range(5)]
                   + [f"sel{i}" for i in range(ROWS)] + [f"wle{i}" for i in range(ROWS)]
                   + ["wen", "wbit", "pchb", "sae", "dec", "sense", "awake", "rst_n", "rstl"])
    lines += ["", "* ---------------------------------------------------------------- column",
              "xcol " + " ".join(analog_pins) + " revmac_analog"]

    logic_pins = [("rstl" if name == "rst_n" else name) for name in inputs] + outputs
    if logic == "cosim":
        lines.append("xlogic " + " ".join(logic_pins) + " vdd 0 revmac_ctrl_cosim")
    elif logic == "host":
        host_pins = [f"{name}_in" for name in hosted] + ["finished"]
        lines.append("xlogic " + " ".join(logic_pins + host_pins) + " vdd 0 column_top_cosim")
    else:
        lines.append("xlogic " + " ".join(logic_pins) + " vddl 0 revmac_ctrl_cells")
    lines += ["* the logic's output stage drives the column's isolation gates and drivers"]

    if weights is not None:
        lines += ["", "* ---------------------------------------------------------------- weights",
                  weight_ic(weights, netlist)]
    if logic == "cells":
        # With the kit-cell logic the step collapsed at the VREF rail without a
        # 1 Tohm path from every node, which adds about 1 pA a node, and with
        # the routed control also without 10 aF on every node, which adds
        # 0.05 percent to the power deck's figure (design notes 8.3).
        options += " rshunt=1e12 cshunt=1e-17"
    lines += ["", extra, "", f".option {options}",
              ".control", "set num_threads=1",
              # the host raises finished after its last result
              "stop when v(finished) > 0.5" if logic == "host" else "",
              f"save {' '.join(saves)}" if saves else "",
              # the step between edges is capped at max_step_ns, not at tstep
              f"tran 1n {stop_ns}n 0 {max_step_ns}n uic",
              control, ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path):
    """wrdata output with wr_singlescale and wr_vecnames: time and named columns."""
    path = pathlib.Path(path)
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise RuntimeError(f"{path}: {data.shape} does not match its header")
    return {name: data[:, index] for index, name in enumerate(names)}


def codes_at_done(columns, vdd):
    """Codes registered with each DONE pulse, sampled halfway through the pulse."""
    time = columns["time"]
    done = columns["v(done)"] > vdd / 2
    rises = np.nonzero(done[1:] & ~done[:-1])[0] + 1
    codes = []
    for index in rises:
        sample = time[index] + PERIOD_NS * 0.5e-9
        code = 0
        for bit in range(5):
            value = np.interp(sample, time, columns[f"v(code{bit})"])
            code |= (1 if value > vdd / 2 else 0) << bit
        codes.append((time[index] * 1e9, code))
    return codes


def mean(columns, name, window):
    """Time average of a saved vector over a boolean window."""
    time = columns["time"][window]
    if time.size < 10:
        raise RuntimeError(f"too few points to average {name}")
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return integrate(columns[name][window], time) / (time[-1] - time[0])


def level_at(columns, name, time_ns, vdd):
    """Logic level of a saved node at a time, with a check that it is settled."""
    time = columns["time"]
    if not time[0] <= time_ns * 1e-9 <= time[-1]:
        raise RuntimeError(f"{name} is not saved at {time_ns} ns")
    value = np.interp(time_ns * 1e-9, time, columns[name])
    if 0.2 * vdd < value < 0.8 * vdd:
        raise RuntimeError(f"{name} is {value:.3f} V at {time_ns} ns, not a logic level")
    return 1 if value > vdd / 2 else 0
