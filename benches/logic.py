#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py -- self-checking bench of revmac_ctrl around the model
# ----------------------------------------------------------------------------
"""Compiles revmac_ctrl, the real-number model of the column and the
self-checking testbench in Icarus, runs it and prints the failed checks, the
checked single-bit conversions and the checked multi-bit operations. A compile
error, a crash, a time-out, a missing or repeated figure and any line that is
neither a figure nor a miss fail."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from revmac import icarus  # noqa: E402

SOURCES = ("rtl/revmac_ctrl.sv", "model/revmac_column.sv", "benches/logic/revmac_ctrl_tb.sv")
NAMES = ("failures", "conversions", "multibit_operations")
FIGURE = re.compile(r"^(failures|conversions|multibit_operations) = (\d+)$")
# one line for each failed check, up to the testbench's own limit
MISS = re.compile(r"^miss: \S.*$")


def parse(stdout):
    """Figures and miss lines of the testbench's output."""
    figures, misses = icarus.split(stdout, FIGURE, [MISS], NAMES)
    figures = icarus.counts(figures)
    misses = [line for line in misses if MISS.match(line)]
    if len(misses) > figures["failures"]:
        raise icarus.IcarusError(f"{len(misses)} miss lines but failures = {figures['failures']}")
    return figures, misses


def main():
    try:
        figures, misses = parse(icarus.simulate([ROOT / source for source in SOURCES],
                                                name="logic"))
    except icarus.IcarusError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(line, file=sys.stderr)
    for name in NAMES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
