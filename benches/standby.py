#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standby.py -- weights through write, read, power-down and wake
# ----------------------------------------------------------------------------
"""Writes an alternating pattern over its complement, back to back, and reads
each of rows 0 to 3 just after rewriting its upper neighbour, which holds the
opposite bit. Then writes the complement, powers down with CLK stopped, wakes
and reads the complement back. Prints bit_errors over every read."""
import functools
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import column, spice  # noqa: E402
from revmac.column import PERIOD_NS  # noqa: E402

PATTERN = 0x5555
NEIGHBOUR_ROWS = 4
ACCESS_CYCLES = 2
POWER_DOWN_NS = 1000.0
# READY rises at the second CLK edge after PD falls, and the first access is
# taken at the next edge: at 375 ns after PD falls at 50 ns, and three cycles
# after PD falls on an edge at the wake, which the synchroniser misses.
WAKE_NS = 3 * PERIOD_NS
FIRST_ACCESS_NS = 3 * PERIOD_NS


def plan():
    stim = column.Stimulus.powered_up()

    reads = []
    edge = FIRST_ACCESS_NS

    def access(kind, row, bit=0):
        nonlocal edge
        setup = edge - PERIOD_NS / 2
        stim.set_word("waddr", 4, setup, row)
        stim.set("we", setup, kind == "write")
        stim.set("re", setup, kind == "read")
        if kind == "write":
            stim.set("wdata", setup, bit)
        else:
            # RDATA is registered one edge after the access cycle
            reads.append((edge + 1.5 * PERIOD_NS, bit))
        # WE and RE are requests of one cycle, taken once
        stim.set("we", setup + PERIOD_NS, 0)
        stim.set("re", setup + PERIOD_NS, 0)
        edge += ACCESS_CYCLES * PERIOD_NS

    def bit(word, row):
        return (word >> row) & 1

    for row in range(16):
        access("write", row, bit(PATTERN, row))
    for row in range(NEIGHBOUR_ROWS):
        access("write", row + 1, bit(PATTERN, row + 1))
        access("read", row, bit(PATTERN, row))
    for row in range(16):
        access("write", row, bit(~PATTERN, row))

    down = edge
    up = down + POWER_DOWN_NS
    stim.set("pd", down, 1)
    stim.set("pd", up, 0)
    gap = (down + PERIOD_NS / 2, up)
    edge = up + WAKE_NS

    for row in range(16):
        access("read", row, bit(~PATTERN, row))
    stop = edge + PERIOD_NS
    return stim, reads, stop, gap


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    stim, reads, stop, gap = plan()
    saves = ["v(rdata)", "v(ready)"]
    control = "set wr_singlescale\nset wr_vecnames\n" f"wrdata reads.txt {' '.join(saves)}"
    # ngspice lowers trtol to 1 in a deck with an XSPICE device such as the
    # d_cosim logic. The default of 7 is set again, which read every bit the same
    # at tt, ss and ff in two thirds of the iterations.
    trtol = ".control\nset xtrtol=7\n.endc"
    make_deck = functools.partial(
        column.deck, f"standby: write, read, power-down, wake, read; pattern {PATTERN:04x}",
        header, netlist, stim, stop, weights=~PATTERN & 0xFFFF,
        clock_gaps=[gap], saves=saves, extra=trtol, control=control)
    spice.run_options(make_deck, workdir / "standby", "standby", column.DECK_VARIANTS)
    waves = column.read_columns(workdir / "standby" / "reads.txt")

    errors = 0
    for time_ns, expected in reads:
        value = column.level_at(waves, "v(rdata)", time_ns, vdd)
        errors += value != expected
    print(f"reads = {len(reads)}")
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    spice.bench_main("standby", main)
