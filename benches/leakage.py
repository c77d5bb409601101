#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# leakage.py -- power-down current of the whole column
# ----------------------------------------------------------------------------
"""The whole column with the logic as kit cells on its gated rail, held in
power-down with CLK stopped and the weights set. pd_current_ua is the mean
of the VDD and VREF source currents over the last microsecond of power-down,
and logic_rail_v the level that the logic's gated rail sinks to there,
taken from a transient, because an operating point can leave the latches
metastable.

PD is then released with CLK running. The logic's rail comes up while its
flip-flops are in unknown states, so the bench counts word lines that rise
and weights that change until the end (wake_weight_errors). It also prints
the time from the release to the rail at 90 percent of VDD and to awake, which
opens the isolation and releases the logic's reset."""
import functools
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import column, spice  # noqa: E402

WEIGHTS = 0xA5C3
RELEASE_NS = 2000.0
STOP_NS = 3400.0


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])

    stim = column.Stimulus()
    stim.set("pd", 0, 1)
    stim.set("pd", RELEASE_NS, 0)
    stim.set("rst_n", 0, 1)
    stim.set_word("trim", 4, 0, 8)
    word_lines = [f"v(xcol.wl{row})" for row in range(16)]
    weights = [f"v({q})" for q, _ in column.latch_nodes(netlist)]
    saves = ["i(vdd)", "i(vrefsrc)", "v(vddl)", "v(awake)", "v(ready)"] + word_lines + weights
    control = "set wr_singlescale\nset wr_vecnames\n" f"wrdata supply.txt {' '.join(saves)}"
    make_deck = functools.partial(
        column.deck, "leakage: power-down, CLK stopped, logic as kit cells, then wake",
        header, netlist, stim, STOP_NS, weights=WEIGHTS, logic="cells",
        clock_gaps=[(0, RELEASE_NS)], saves=saves, control=control)
    spice.run_options(make_deck, workdir / "leakage", "leakage", column.DECK_VARIANTS)
    waves = column.read_columns(workdir / "leakage" / "supply.txt")

    time = waves["time"]
    window = (time >= (RELEASE_NS - 1000.0) * 1e-9) & (time < RELEASE_NS * 1e-9)
    vdd_ua = -column.mean(waves, "i(vdd)", window) * 1e6
    vref_ua = -column.mean(waves, "i(vrefsrc)", window) * 1e6
    print(f"vdd_current_ua = {vdd_ua:.4f}")
    print(f"vref_current_ua = {vref_ua:.4f}")
    print(f"pd_current_ua = {vdd_ua + max(vref_ua, 0.0):.4f}")
    print(f"logic_rail_v = {column.mean(waves, 'v(vddl)', window):.4f}")

    # wake-up: no word line may rise and every weight must hold until the end
    vdd = float(os.environ["SIGNOFF_VDD"])
    after = time >= RELEASE_NS * 1e-9
    pulses = sum(int(waves[name][after].max() > vdd / 2) for name in word_lines)
    changed = 0
    for row, name in enumerate(weights):
        expected = (WEIGHTS >> row) & 1
        values = waves[name][after]
        held = values.min() > vdd / 2 if expected else values.max() < vdd / 2
        changed += not held
    if column.level_at(waves, "v(ready)", STOP_NS - 10.0, vdd) != 1:
        raise RuntimeError("READY did not rise after the wake-up")
    for name, node, level in (("rail_up_ns", "v(vddl)", 0.9 * vdd),
                              ("awake_ns", "v(awake)", vdd / 2)):
        above = after & (waves[node] > level)
        if not above.any():
            raise RuntimeError(f"{node} stayed below {level:.3f} V after the release")
        print(f"{name} = {time[above][0] * 1e9 - RELEASE_NS:.2f}")
    print(f"wake_word_line_pulses = {pulses}")
    print(f"wake_weight_errors = {changed + pulses}")
    return 0


if __name__ == "__main__":
    spice.bench_main("leakage", main)
