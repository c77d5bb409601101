#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake.py -- power-down release to the first correct code
# ----------------------------------------------------------------------------
"""Holds the column in power-down with CLK stopped, releases PD and runs
operations at level 16 back to back from the first edge that the logic takes
START on. Every code must be right. Prints wake_us, from the PD release to the
end of the first conversion, READY's delay after the release, and VCM and
VCMP at both sample instants of the first operation with their change in mV.

Two decks are run. In the first, PD falls on a CLK edge, which the wake
synchroniser misses, so the wake-up is the longest. In the second, PD falls
just before the same edge, which the synchroniser takes, so the bias has the
least time before the first N sample. drift_mv is the largest change of VCM
or VCMP between the two samples in either deck."""
import functools
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import column, spice  # noqa: E402
from revmac.column import PERIOD_NS  # noqa: E402

WEIGHTS = 0xFFFF
INPUTS = 0xFFFF
LEVEL = bin(WEIGHTS & INPUTS).count("1")
EDGE_NS = 500.0
# the synchroniser's recovery and the gate delays ahead of it are well under 2 ns
EARLY_NS = 2.0
OPERATION_NS = 8 * PERIOD_NS

# deck name, figure suffix, PD release, operations
DECKS = [("wake", "", EDGE_NS, 3),
         ("wake_early", "_early", EDGE_NS - EARLY_NS, 1)]


def crossings(time, wave, threshold, after, rising):
    level = wave > threshold
    edges = np.nonzero((~level[:-1] & level[1:]) if rising else (level[:-1] & ~level[1:]))[0]
    return time[edges[time[edges] > after]]


def run_deck(name, release_ns, operations, header, netlist, workdir):
    stim = column.Stimulus()
    stim.set("pd", 0, 1)
    stim.set("pd", release_ns, 0)
    stim.set("rst_n", 0, 1)
    stim.set_word("trim", 4, 0, 8)
    stim.set_word("x", 16, 0, INPUTS)
    stim.set("start", 0, 1)

    # READY at the second edge after the release, START at the third
    stop = EDGE_NS + 4 * PERIOD_NS + operations * OPERATION_NS

    saves = ["v(done)", "v(ready)", "v(smpn)", "v(smpp)", "v(xcol.vcm)", "v(xcol.vcmp)"]
    saves += [f"v(code{bit})" for bit in range(5)]
    control = "set wr_singlescale\nset wr_vecnames\n" f"wrdata {name}.txt {' '.join(saves)}"
    make_deck = functools.partial(
        column.deck, f"{name}: PD release at {release_ns} ns, level {LEVEL}", header, netlist,
        stim, stop, weights=WEIGHTS, clock_gaps=[(0, release_ns)], saves=saves,
        control=control)
    spice.run_options(make_deck, workdir / name, name, column.DECK_VARIANTS)
    return column.read_columns(workdir / name / f"{name}.txt")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    changes = []
    for name, suffix, release_ns, operations in DECKS:
        waves = run_deck(name, release_ns, operations, header, netlist, workdir)
        time = waves["time"] * 1e9

        codes = column.codes_at_done(waves, vdd)
        for index, (_, code) in enumerate(codes):
            print(f"code{suffix}_{index} = {code}")
        if len(codes) != operations:
            raise RuntimeError(f"{name}: {len(codes)} conversions ended, {operations} expected")
        wrong = [code for _, code in codes if code != LEVEL + 8]
        if wrong:
            raise RuntimeError(f"{name}: codes {wrong} for level {LEVEL}")

        ready = crossings(time, waves["v(ready)"], vdd / 2, release_ns, rising=True)
        if ready.size == 0:
            raise RuntimeError(f"{name}: READY never rose")
        print(f"ready{suffix}_ns = {ready[0] - release_ns:.2f}")
        print(f"wake{suffix}_us = {(codes[0][0] - release_ns) / 1000:.4f}")

        # both sample instants of the first operation: smpn and smpp falling
        samples = {}
        for side in ("smpn", "smpp"):
            falls = crossings(time, waves[f"v({side})"], vdd / 2, release_ns, rising=False)
            if falls.size == 0:
                raise RuntimeError(f"{name}: {side} never fell after the release")
            for node in ("vcm", "vcmp"):
                samples[node, side] = np.interp(falls[0], time, waves[f"v(xcol.{node})"])
                print(f"{node}{suffix}_at_{side}_v = {samples[node, side]:.5f}")
        for node in ("vcm", "vcmp"):
            change = (samples[node, "smpp"] - samples[node, "smpn"]) * 1000
            changes.append(abs(change))
            print(f"{node}{suffix}_change_mv = {change:.4f}")

    print(f"drift_mv = {max(changes):.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main("wake", main)
