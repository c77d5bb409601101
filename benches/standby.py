#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standby.py -- weights through write, read, power-down and wake
# ----------------------------------------------------------------------------
"""Writes a pattern through the periphery over the opposite initial weights,
reads it back, writes its complement, powers down with CLK stopped, wakes and
reads the complement back. Prints bit_errors over all 32 reads."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import column, spice  # noqa: E402
from revmac.column import PERIOD_NS  # noqa: E402

PATTERN = 0xA5C3
FIRST_ACCESS_NS = 1250.0
POWER_DOWN_NS = 1000.0
WAKE_NS = 1125.0


def edge(index):
    """Time of the rising CLK edge that takes access number index."""
    return FIRST_ACCESS_NS + index * PERIOD_NS


def plan():
    stim = column.Stimulus.powered_up()

    reads = []
    cursor = 0

    def access(kind, word):
        nonlocal cursor
        for row in range(16):
            setup = edge(cursor) - PERIOD_NS / 2
            stim.set_word("waddr", 4, setup, row)
            stim.set("we", setup, kind == "write")
            stim.set("re", setup, kind == "read")
            if kind == "write":
                stim.set("wdata", setup, (word >> row) & 1)
            else:
                # RDATA is registered one edge after the access cycle
                reads.append((edge(cursor + 1) + PERIOD_NS / 2, (word >> row) & 1))
            cursor += 1
        stim.set("we", edge(cursor) - PERIOD_NS / 2, 0)
        stim.set("re", edge(cursor) - PERIOD_NS / 2, 0)
        cursor += 1

    access("write", PATTERN)
    access("read", PATTERN)
    access("write", ~PATTERN & 0xFFFF)

    down = edge(cursor)
    up = down + POWER_DOWN_NS
    stim.set("pd", down, 1)
    stim.set("pd", up, 0)
    gap = (down + PERIOD_NS / 2, up)
    cursor += int((POWER_DOWN_NS + WAKE_NS) // PERIOD_NS) + 1

    access("read", ~PATTERN & 0xFFFF)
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
    text = column.deck(f"standby: write, read, power-down, wake, read; pattern {PATTERN:04x}",
                       header, netlist, stim, stop, weights=~PATTERN & 0xFFFF,
                       clock_gaps=[gap], saves=saves, control=control)
    spice.run(text, workdir / "standby", "standby")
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
