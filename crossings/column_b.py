#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# column_b.py -- the column bench's levels at zero trim
# ----------------------------------------------------------------------------
"""The 17 levels of the column bench's plan, without its trim search, at
TRIM = 8, in the column bench's own deck. Prints the code of each level and
wrong_levels."""
import importlib.util
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from revmac import spice  # noqa: E402


def column_bench():
    spec = importlib.util.spec_from_file_location("column_bench", ROOT / "benches/column.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = column_bench()

    lines, codes, _, _ = bench.run_host("levels", bench.plan(search=False), header, netlist,
                                        workdir, vdd)
    _, _, levels = bench.read_host(lines, codes)
    wrong = 0
    for level, code in sorted(levels):
        print(f"code_level{level} = {code}")
        wrong += code != level + 8
    print(f"wrong_levels = {wrong}")
    return 0


if __name__ == "__main__":
    spice.bench_main("column_b", main)
