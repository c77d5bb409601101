#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake.py -- power-down release to the first correct code
# ----------------------------------------------------------------------------
"""Holds the column in power-down with CLK stopped, releases PD and runs
operations back to back from the first one that the logic accepts. Prints
wake_us, from PD release to the end of the first correct conversion, and
VCM and VCMP at both sample instants of the first operation."""
import functools
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import column, spice  # noqa: E402
from revmac.column import PERIOD_NS  # noqa: E402

WEIGHTS = 0x5A3C
INPUTS = 0xF0F3
LEVEL = bin(WEIGHTS & INPUTS).count("1")
RELEASE_NS = 500.0
OPERATIONS = 3


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    stim = column.Stimulus()
    stim.set("pd", 0, 1)
    stim.set("pd", RELEASE_NS, 0)
    stim.set("rst_n", 0, 1)
    stim.set_word("trim", 4, 0, 8)
    stim.set_word("x", 16, 0, INPUTS)
    stim.set("start", 0, 1)
    stop = RELEASE_NS + 1250.0 + OPERATIONS * 8 * PERIOD_NS

    saves = ["v(done)", "v(ready)", "v(smpn)", "v(smpp)", "v(xcol.vcm)", "v(xcol.vcmp)"]
    saves += [f"v(code{bit})" for bit in range(5)]
    control = "set wr_singlescale\nset wr_vecnames\n" f"wrdata wake.txt {' '.join(saves)}"
    make_deck = functools.partial(
        column.deck, f"wake: PD release at {RELEASE_NS} ns, level {LEVEL}", header, netlist,
        stim, stop, weights=WEIGHTS, clock_gaps=[(0, RELEASE_NS)], saves=saves,
        control=control)
    spice.run_options(make_deck, workdir / "wake", "wake", column.DECK_VARIANTS)
    waves = column.read_columns(workdir / "wake" / "wake.txt")

    codes = column.codes_at_done(waves, vdd)
    if not codes:
        raise RuntimeError("no conversion ended")
    correct = [time_ns for time_ns, code in codes if code == LEVEL + 8]
    for index, (time_ns, code) in enumerate(codes):
        print(f"code_{index} = {code}")
    if not correct:
        raise RuntimeError(f"no correct code for level {LEVEL} in {len(codes)} conversions")
    print(f"wake_us = {(correct[0] - RELEASE_NS) / 1000:.4f}")

    # both sample instants of the first operation: smpn and smpp falling
    time = waves["time"] * 1e9
    for side in ("smpn", "smpp"):
        level = waves[f"v({side})"] > vdd / 2
        falls = np.nonzero(level[:-1] & ~level[1:])[0]
        falls = falls[time[falls] > RELEASE_NS]
        if falls.size == 0:
            raise RuntimeError(f"{side} never fell after the release")
        instant = time[falls[0]]
        for node in ("vcm", "vcmp"):
            value = np.interp(instant, time, waves[f"v(xcol.{node})"])
            print(f"{node}_at_{side}_v = {value:.5f}")
    return 0


if __name__ == "__main__":
    spice.bench_main("wake", main)
