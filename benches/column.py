#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# column.py -- whole column, 17 popcount levels after trim
# ----------------------------------------------------------------------------
"""Runs the whole column with the logic in d_cosim and checks that level n of
the popcount decodes to code n + 8.

The trim is searched first on the same sample and corner: the offset bench
finds the threshold of the first decision by bisection, and TRIM is set to
the code that moves it back to its half level.

Two runs cover the 17 levels. Run A holds weights with eight ones and takes
levels 0 to 8 with inputs that also fall on W = 0 rows; run B holds all ones
and takes levels 9 to 16 with some W = 1 rows left out. The weights are
initial conditions; the standby bench writes and reads them through the
periphery.
"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import column, spice  # noqa: E402
from revmac.column import PERIOD_NS  # noqa: E402

# READY rises 8 CLK edges after RST_N, about 1.06 us
FIRST_START_NS = 1250.0
OPERATION_NS = 8 * PERIOD_NS
RUNS = {
    "a": (0x5A3C, list(range(0, 9))),
    "b": (0xFFFF, list(range(9, 17))),
}


def inputs_for(weights, level):
    """An input word with popcount(X & W) = level, set on W = 0 rows too where it can."""
    ones = [row for row in range(16) if (weights >> row) & 1]
    zeros = [row for row in range(16) if not (weights >> row) & 1]
    if level > len(ones):
        raise ValueError(f"level {level} needs more than {len(ones)} weights of 1")
    # take the counted rows from the far end so that W = 1 rows with X = 0 remain
    word = 0
    for row in ones[len(ones) - level:]:
        word |= 1 << row
    for row in zeros[::2]:
        word |= 1 << row
    return word


def stimulus(weights, levels, trim):
    stim = column.Stimulus.powered_up(trim)

    # START rises mid-cycle, so each operation begins on a known CLK edge
    stim.set("start", FIRST_START_NS - PERIOD_NS / 2, 1)
    for index, level in enumerate(levels):
        begin = FIRST_START_NS + index * OPERATION_NS
        stim.set_word("x", 16, begin - PERIOD_NS / 2, inputs_for(weights, level))
    stim.set("start", FIRST_START_NS + (len(levels) - 1) * OPERATION_NS + PERIOD_NS / 2, 0)
    return stim


TRIM_ZERO = 8
TRIM_CODES = 16
FIGURE = re.compile(r"^(offset_lsb|trim_step_lsb) = (\S+)$", re.M)


def trim_search(header, netlist, workdir):
    """Returns (trim code, untrimmed offset in LSB) from the offset bisection."""
    bench = (column.ROOT / "benches/offset.sp").read_text().split("\n", 1)
    text = f"{bench[0]}\n.include {header}\n.include {netlist}\n{bench[1]}"
    log = spice.run(text, workdir / "trim", "offset")
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    if set(figures) != {"offset_lsb", "trim_step_lsb"} or figures["trim_step_lsb"] <= 0:
        raise RuntimeError(f"the trim search gave {figures}")
    # a code above zero trim moves every threshold down by one step a code
    code = TRIM_ZERO + round(figures["offset_lsb"] / figures["trim_step_lsb"])
    return min(max(code, 0), TRIM_CODES - 1), figures["offset_lsb"]


SAVES = ["v(done)"] + [f"v(code{bit})" for bit in range(5)]


def level_deck(name, weights, levels, trim, header, netlist):
    stop = FIRST_START_NS + len(levels) * OPERATION_NS + PERIOD_NS
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"wrdata codes.txt {' '.join(SAVES)}")
    return column.deck(f"whole column, run {name}, weights {weights:04x}, trim {trim}",
                       header, netlist, stimulus(weights, levels, trim), stop,
                       weights=weights, saves=SAVES, control=control)


def read_levels(folder, levels, vdd):
    codes = column.codes_at_done(column.read_columns(folder / "codes.txt"), vdd)
    if len(codes) != len(levels):
        raise RuntimeError(f"{folder.name}: {len(codes)} results for {len(levels)} operations")
    return [(level, code) for level, (_, code) in zip(levels, codes)]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    trim, offset = trim_search(header, netlist, workdir)

    jobs = {f"run_{name}": level_deck(name, weights, levels, trim, header, netlist)
            for name, (weights, levels) in RUNS.items()}
    spice.run_parallel(jobs, workdir)
    results = []
    for name, (weights, levels) in RUNS.items():
        results += read_levels(workdir / f"run_{name}", levels, vdd)

    wrong = 0
    for level, code in sorted(results):
        print(f"code_level{level} = {code}")
        wrong += code != level + 8
    print(f"untrimmed_offset_lsb = {offset:.4f}")
    print(f"trim_code = {trim}")
    print(f"wrong_levels = {wrong}")
    return 0


if __name__ == "__main__":
    spice.bench_main("column", main)
