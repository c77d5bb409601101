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
FIRST_ACCESS_NS = 1250.0
ACCESS_CYCLES = 2
POWER_DOWN_NS = 1000.0
WAKE_NS = 1125.0


def edge(index):
    """Time of the rising CLK edge that starts access slot number index."""
    return FIRST_ACCESS_NS + index * ACCESS_CYCLES * PERIOD_NS


def plan():
    stim = column.Stimulus.powered_up()

    reads = []
    cursor = 0

    def access(kind, row, bit=0):
        nonlocal cursor
        setup = edge(cursor) - PERIOD_NS / 2
        stim.set_word("waddr", 4, setup, row)
        stim.set("we", setup, kind == "write")
        stim.set("re", setup, kind == "read")
        if kind == "write":
            stim.set("wdata", setup, bit)
        else:
            # RDATA is registered one edge after the access cycle
            reads.append((edge(cursor) + 1.5 * PERIOD_NS, bit))
        # WE and RE are requests of one cycle, taken once
        stim.set("we", setup + PERIOD_NS, 0)
        stim.set("re", setup + PERIOD_NS, 0)
        cursor += 1

    def bit(word, row):
        return (word >> row) & 1

    for row in range(16):
        access("write", row, bit(PATTERN, row))
    for row in range(NEIGHBOUR_ROWS):
        access("write", row + 1, bit(PATTERN, row + 1))
        access("read", row, bit(PATTERN, row))
    for row in range(16):
        access("write", row, bit(~PATTERN, row))

    down = edge(cursor)
    up = down + POWER_DOWN_NS
    stim.set("pd", down, 1)
    stim.set("pd", up, 0)
    gap = (down + PERIOD_NS / 2, up)
    cursor += int((POWER_DOWN_NS + WAKE_NS) // (ACCESS_CYCLES * PERIOD_NS)) + 1

    for row in range(16):
        access("read", row, bit(~PATTERN, row))
    stop = edge(cursor) + PERIOD_NS
    return stim, reads, stop, gap


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    stim, reads, stop, gap = plan()
    saves = ["v(rdata)", "v(ready)"]
    control = "set wr_singlescale\nset wr_vecnames\n" f"wrdata reads.txt {' '.join(saves)}"
    make_deck = functools.partial(
        column.deck, f"standby: write, read, power-down, wake, read; pattern {PATTERN:04x}",
        header, netlist, stim, stop, weights=~PATTERN & 0xFFFF,
        clock_gaps=[gap], saves=saves, control=control)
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
