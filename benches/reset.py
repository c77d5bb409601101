#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reset.py -- Icarus reset test of revmac_ctrl
# ----------------------------------------------------------------------------
"""Compiles revmac_ctrl with its reset testbench in Icarus and passes on the
figures that the testbench prints. A compile error, a missing figure or an
unknown output fails."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from revmac import icarus  # noqa: E402

SOURCES = ("rtl/revmac_ctrl.sv", "benches/logic/reset_tb.sv")
NAMES = ("checks", "unknown_outputs")
FIGURE = re.compile(r"^(checks|unknown_outputs) = (\d+)$")
# each unknown bit, which unknown_outputs counts
NOTE = re.compile(r"^unknown output bit \d+ .*$")


def main():
    try:
        stdout = icarus.simulate([ROOT / source for source in SOURCES], name="reset")
        figures, notes = icarus.split(stdout, FIGURE, [NOTE], NAMES)
    except icarus.IcarusError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    figures = icarus.counts(figures)
    for line in notes:
        print(line, file=sys.stderr)
    if figures["checks"] == 0:
        print("reset: the testbench did not finish its checks", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
