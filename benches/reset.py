#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reset.py -- Icarus reset test of revmac_ctrl
# ----------------------------------------------------------------------------
"""Compiles revmac_ctrl with its reset testbench in Icarus and passes on the
figures that the testbench prints. A compile error, a missing figure or an
unknown output fails."""
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(checks|unknown_outputs) = (\d+)$")
# lines that the testbench may print besides its figures: each unknown bit, which
# unknown_outputs counts, and Icarus's note on $finish; any other line is a failed check
NOTE = re.compile(r"^(unknown output bit \d+ .*|\S+: \$finish called at .*)$")


def main():
    with tempfile.TemporaryDirectory() as work:
        binary = pathlib.Path(work) / "reset.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                        str(ROOT / "rtl/revmac_ctrl.sv"), str(ROOT / "benches/logic/reset_tb.sv")],
                       check=True)
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                                timeout=300, check=True)
    figures = {}
    unexpected = []
    for line in (line.strip() for line in result.stdout.splitlines()):
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = int(match.group(2))
        elif NOTE.match(line):
            print(line, file=sys.stderr)
        elif line:
            unexpected.append(line)
    if unexpected:
        print(f"reset: the testbench reported {unexpected}", file=sys.stderr)
        return 1
    if set(figures) != {"checks", "unknown_outputs"} or figures["checks"] == 0:
        print("reset: the testbench did not finish its checks", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
