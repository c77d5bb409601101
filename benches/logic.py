#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py -- self-checking bench of revmac_ctrl around the model
# ----------------------------------------------------------------------------
"""Compiles revmac_ctrl, the real-number model of the column and the
self-checking testbench in Icarus, runs it and prints the failed checks and
the checked conversions. A compile error, a crash, a time-out, a missing or
repeated figure and any line that is neither a figure nor a miss fail."""
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ("rtl/revmac_ctrl.sv", "model/revmac_column.sv", "benches/logic/revmac_ctrl_tb.sv")
NAMES = ("failures", "conversions")
TIMEOUT_S = 300

FIGURE = re.compile(r"^(failures|conversions) = (\d+)$")
# one line for each failed check, up to the testbench's own limit, and Icarus's note on $finish
MISS = re.compile(r"^miss: \S.*$")
FINISH = re.compile(r"^\S+: \$finish called at .*$")


class BenchError(Exception):
    pass


def parse(stdout):
    """Figures and miss lines of the testbench's output."""
    figures = {}
    misses = []
    unexpected = []
    for line in (line.strip() for line in stdout.splitlines()):
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif MISS.match(line):
            misses.append(line)
        elif line and not FINISH.match(line):
            unexpected.append(line)

    if unexpected:
        raise BenchError(f"the testbench printed {unexpected[:5]}")
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise BenchError(f"the testbench did not print {', '.join(missing)}")
    if len(misses) > figures["failures"]:
        raise BenchError(f"{len(misses)} miss lines but failures = {figures['failures']}")
    return figures, misses


def simulate():
    """Output of one Icarus run of the testbench."""
    with tempfile.TemporaryDirectory() as work:
        binary = pathlib.Path(work) / "logic.vvp"
        try:
            build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                                   + [str(ROOT / source) for source in SOURCES],
                                   capture_output=True, text=True, timeout=TIMEOUT_S)
            if build.returncode != 0:
                raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
            run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                                 timeout=TIMEOUT_S)
        except FileNotFoundError as error:
            raise BenchError(f"{error.filename} is not installed") from error
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{error.cmd[0]} ran out of its {TIMEOUT_S} s") from error
    if run.stderr:
        print(run.stderr, end="", file=sys.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp ended with status {run.returncode}:\n{run.stdout[-2000:]}")
    return run.stdout


def main():
    try:
        figures, misses = parse(simulate())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(line, file=sys.stderr)
    for name in NAMES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
