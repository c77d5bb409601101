#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py -- active power at one operation per microsecond
# ----------------------------------------------------------------------------
"""The whole column runs three operations back to back, with the control as
the flow routes it: kit cells with the clock tree and the wire load of each
net, on the logic's gated rail. active_power_uw is the mean power drawn from
VDD and VREF over those three microseconds."""
import functools
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import column, spice  # noqa: E402
from revmac.column import PERIOD_NS  # noqa: E402

WEIGHTS = 0x5A3C
PATTERNS = [0xF0F3, 0x0FFF, 0x5A3C]
# READY rises at the 250 ns CLK edge and START is taken at the next one
FIRST_START_NS = 3 * PERIOD_NS
OPERATION_NS = 8 * PERIOD_NS


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])

    stim = column.Stimulus.powered_up()
    stim.set("start", FIRST_START_NS - PERIOD_NS / 2, 1)
    for index, word in enumerate(PATTERNS):
        stim.set_word("x", 16, FIRST_START_NS + index * OPERATION_NS - PERIOD_NS / 2, word)
    end = FIRST_START_NS + len(PATTERNS) * OPERATION_NS
    stim.set("start", end - OPERATION_NS + PERIOD_NS / 2, 0)

    saves = ["i(vdd)", "i(vrefsrc)", "v(done)"] + [f"v(code{bit})" for bit in range(5)]
    control = "set wr_singlescale\nset wr_vecnames\n" f"wrdata supply.txt {' '.join(saves)}"
    make_deck = functools.partial(
        column.deck, "power: three operations, logic as kit cells", header, netlist, stim,
        end + PERIOD_NS, weights=WEIGHTS, logic="cells", saves=saves,
        control=control)
    # The deck collapses now and then at VREF, 5 ns after a falling CLK edge
    # (design notes 2.12, 7.4 and 8.3). With the routed control it completed
    # with KLU at the 1 ns step, which the deck's 10 aF on every node allows,
    # and at the 0.5 ns step without them.
    klu = "method=gear reltol=1e-4 klu"
    variants = [{"options": klu, "max_step_ns": 1}, {"options": klu, "max_step_ns": 0.5}]
    # The deck took 65 minutes beside five other runs on a machine 2.7 times slower
    # than that of the first runs, so one deck may take nearly the bench's time-out.
    spice.run_options(make_deck, workdir / "power", "power", variants, timeout=95 * 60)
    waves = column.read_columns(workdir / "power" / "supply.txt")

    codes = column.codes_at_done(waves, vdd)
    if len(codes) != len(PATTERNS):
        raise RuntimeError(f"{len(codes)} conversions ended, {len(PATTERNS)} expected")
    for index, (_, code) in enumerate(codes):
        print(f"code_{index} = {code}")

    time = waves["time"]
    window = (time >= FIRST_START_NS * 1e-9) & (time <= end * 1e-9)
    vdd_uw = -column.mean(waves, "i(vdd)", window) * vdd * 1e6
    vref_uw = -column.mean(waves, "i(vrefsrc)", window) * vref * 1e6
    print(f"vdd_power_uw = {vdd_uw:.3f}")
    print(f"vref_power_uw = {vref_uw:.3f}")
    print(f"active_power_uw = {vdd_uw + vref_uw:.3f}")
    return 0


if __name__ == "__main__":
    spice.bench_main("power", main)
