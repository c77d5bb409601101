#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# column.py -- whole column, 17 popcount levels after trim
# ----------------------------------------------------------------------------
"""Runs the whole column with the logic in d_cosim and checks that level n of
the popcount decodes to code n + 8.

The trim is searched on the column itself. A first run converts level 8 at
the even trim codes, a second at the odd codes beside the window that they
show, and TRIM is set to the centre of the window of codes that decode it.
Runs A and B then take the 17 levels at that trim. All four decks hold the
same instances in the same order, so ngspice draws the same mismatch for
each. Every deck prints the threshold shift of
one input device of the comparator and of one CDAC switch, and the bench
stops when the decks disagree.

Run A holds weights with eight ones and takes levels 0 to 8 with inputs that
also fall on W = 0 rows; run B holds all ones and takes levels 9 to 16 with
some W = 1 rows left out. The weights are initial conditions; the standby
bench writes and reads them through the periphery.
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
TRIM_CODES = 16
TRIM_LEVEL = 8
TRIM_WEIGHTS = RUNS["a"][0]

# The decks run at the whole-column settings of revmac.column (reltol 1e-3 with
# KLU). Against reltol 1e-4 with Sparse these took 0.45 of the CPU time on run B
# at ss_1p08V_m40C and 0.51 at ff_1p32V_85C, with the same codes and the
# comparator inputs within 0.004 LSB. A deck whose step collapses is run again
# with each of the fallbacks of column.DECK_VARIANTS in turn.

# ---------------------------------------------------------------- mismatch probes
# One device of the comparator's pair and one of the CDAC, read in every deck.
PROBES = {
    "probe_pair_dvt": "@n.xcol.xcmp.xmip.nsg13_lv_pmos[delvto]",
    "probe_cdac_dvt": "@n.xcol.xcdac.xmtp.nsg13_lv_nmos[delvto]",
}
PROBE = re.compile(r"^(probe_\w+) = (\S+)$", re.M)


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


def stimulus(weights, levels, trims):
    """Back-to-back operations, one a level; trims holds one code an operation."""
    stim = column.Stimulus.powered_up(trims[0])

    # START rises mid-cycle, so each operation begins on a known CLK edge
    stim.set("start", FIRST_START_NS - PERIOD_NS / 2, 1)
    for index, level in enumerate(levels):
        begin = FIRST_START_NS + index * OPERATION_NS
        stim.set_word("x", 16, begin - PERIOD_NS / 2, inputs_for(weights, level))
        # TRIM moves while the comparator is in reset after the last decision and
        # both CDAC sides still track, so no decision sees the edge
        if index:
            stim.set_word("trim", 4, begin + PERIOD_NS / 4, trims[index])
    stim.set("start", FIRST_START_NS + (len(levels) - 1) * OPERATION_NS + PERIOD_NS / 2, 0)
    return stim


SAVES = ["v(done)"] + [f"v(code{bit})" for bit in range(5)]


def level_deck(title, weights, levels, trims, header, netlist, options=column.OPTIONS,
               max_step_ns=5):
    stop = FIRST_START_NS + len(levels) * OPERATION_NS + PERIOD_NS
    probes = "\n".join(f"let {name} = {vector}\necho \"{name} = $&{name}\""
                       for name, vector in PROBES.items())
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"wrdata codes.txt {' '.join(SAVES)}\n{probes}")
    return column.deck(title, header, netlist, stimulus(weights, levels, trims), stop,
                       weights=weights, saves=SAVES, control=control, options=options,
                       max_step_ns=max_step_ns)


def run_deck(name, make_deck, workdir, fallbacks):
    """Runs a deck with each of column.DECK_VARIANTS in turn until its step no
    longer collapses, and notes each deck that needed a fallback."""
    def counted(**variant):
        if variant:
            fallbacks.append(name)
        return make_deck(**variant)
    return spice.run_options(counted, workdir / name, name, column.DECK_VARIANTS)


def run_codes(name, make_deck, workdir, count, vdd, probes, fallbacks):
    """Runs one deck, returns its codes, and checks its mismatch probes against the first deck's."""
    log = run_deck(name, make_deck, workdir, fallbacks)
    found = {key: float(value) for key, value in PROBE.findall(log)}
    if set(found) != set(PROBES):
        raise RuntimeError(f"{name}: mismatch probes missing, found {sorted(found)}")
    if probes and found != probes:
        raise RuntimeError(f"{name} drew another mismatch: {found} against {probes}")
    probes.update(found)
    codes = column.codes_at_done(column.read_columns(workdir / name / "codes.txt"), vdd)
    if len(codes) != count:
        raise RuntimeError(f"{name}: {len(codes)} results for {count} operations")
    return [code for _, code in codes]


def edge_codes(found, wanted):
    """Odd trim codes to convert after the even ones: the two beside the longest
    run of even codes that decode, or every odd code where none decodes."""
    low, high = trim_window(found, wanted, required=False) or (None, None)
    if low is None:
        return list(range(1, TRIM_CODES, 2))
    return [code for code in (low - 1, high + 1) if 0 <= code < TRIM_CODES]


def trim_window(found, wanted, required=True):
    """(lowest, highest) trim code of the widest run of converted codes, in code
    order, that all decode wanted. A code left out between two that decode is
    taken to decode too, since the threshold moves monotonically with trim."""
    best = None
    start = None
    tested = sorted(found)
    for index, code in enumerate(tested + [None]):
        hit = code is not None and found[code] == wanted
        if hit and start is None:
            start = code
        elif not hit and start is not None:
            end = tested[index - 1]
            if best is None or end - start > best[1] - best[0]:
                best = (start, end)
            start = None
    if best is None and required:
        raise RuntimeError(f"no trim code decodes level {wanted - 8}: codes {found}")
    return best


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    probes = {}
    fallbacks = []

    # ---------------------------------------------------------------- trim window
    # The even codes first, then the odd codes beside the window that they show:
    # the same window as all sixteen codes, in ten conversions.
    found = {}

    def convert(name, trims):
        def trim_deck(**variant):
            return level_deck(f"whole column, level {TRIM_LEVEL} at trim codes {trims}",
                              TRIM_WEIGHTS, [TRIM_LEVEL] * len(trims), trims, header, netlist,
                              **variant)
        codes = run_codes(name, trim_deck, workdir, len(trims), vdd, probes, fallbacks)
        found.update(zip(trims, codes))

    convert("trim", list(range(0, TRIM_CODES, 2)))
    edges = edge_codes(found, TRIM_LEVEL + 8)
    if edges:
        convert("trim_edges", edges)
    low, high = trim_window(found, TRIM_LEVEL + 8)
    # a half-code centre is taken upwards
    trim = (low + high + 1) // 2

    # ---------------------------------------------------------------- levels
    results = []
    for name, (weights, levels) in RUNS.items():
        def run_deck_text(name=name, weights=weights, levels=levels, **variant):
            return level_deck(f"whole column, run {name}, weights {weights:04x}, trim {trim}",
                              weights, levels, [trim] * len(levels), header, netlist, **variant)
        codes = run_codes(f"run_{name}", run_deck_text, workdir, len(levels), vdd, probes,
                          fallbacks)
        results += list(zip(levels, codes))

    wrong = 0
    for level, code in sorted(results):
        print(f"code_level{level} = {code}")
        wrong += code != level + 8
    for code, result in sorted(found.items()):
        print(f"trim{code}_code = {result}")
    for name, value in probes.items():
        print(f"{name} = {value:.6e}")
    print(f"trim_window_low = {low}")
    print(f"trim_window_high = {high}")
    print(f"trim_code = {trim}")
    print(f"fallback_runs = {len(fallbacks)}")
    print(f"wrong_levels = {wrong}")
    return 0


if __name__ == "__main__":
    spice.bench_main("column", main)
