#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# column_b.py -- run B of the column bench at zero trim
# ----------------------------------------------------------------------------
"""Levels 9 to 16 of the whole column with all weights 1, at TRIM = 8 (no trim
search), built with the column bench's own deck writer. Prints the code of
each level and wrong_levels."""
import importlib.util
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from revmac import column, spice  # noqa: E402

ZERO_TRIM = 8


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

    weights, levels = bench.RUNS["b"]
    text = bench.level_deck(f"whole column, run b, weights {weights:04x}, trim {ZERO_TRIM}",
                            weights, levels, [ZERO_TRIM] * len(levels), header, netlist)
    spice.run(text, workdir / "run_b", "run_b")
    codes = [code for _, code in
             column.codes_at_done(column.read_columns(workdir / "run_b" / "codes.txt"), vdd)]
    if len(codes) != len(levels):
        raise RuntimeError(f"{len(codes)} results for {len(levels)} operations")

    wrong = 0
    for level, code in zip(levels, codes):
        print(f"code_level{level} = {code}")
        wrong += code != level + 8
    print(f"wrong_levels = {wrong}")
    return 0


if __name__ == "__main__":
    spice.bench_main("column_b", main)
