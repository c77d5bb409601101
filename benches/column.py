#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# column.py -- whole column, 17 levels after trim and a 4-bit MAC
# ----------------------------------------------------------------------------
"""Runs the whole column with the logic in d_cosim and checks that level n of
the popcount decodes to code n + 8, in one deck.

A bench host in the same Icarus run as revmac_ctrl (benches/cosim/column_host.sv)
searches the trim on level 8, bisecting both edges of the window of TRIM codes
that decode it, and sets TRIM to its centre. It then takes levels 0 to 8 on
weights with four zeros, with inputs that also fall on the W = 0 rows, writes
those four rows to 1 through the periphery, and takes levels 9 to 16. In each
group every level follows a distant one, so a code that depends on the
operation before shows as a wrong code. The first weights are initial
conditions; the standby bench writes and reads every row.

The nominal runs at tt_1p20V_27C and ss_1p08V_m40C then take a multi-bit
operation of four planes on the final weights, at levels 16, 1, 15 and 0. Each
plane swings across nearly the whole range from the one before, and no two
levels are equal, so a plane taken from the wrong input word changes SUM. A
code beyond level 0 or 16 does not show in SUM, because the control holds each
level to 0..16, so every plane's code is checked too. The mismatch samples
leave the MAC out to keep the sign-off's time.
"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import column, spice  # noqa: E402
from revmac.column import PERIOD_NS  # noqa: E402

OPERATION_NS = 8 * PERIOD_NS
# READY rises 2 CLK edges after PD falls, at 250 ns, and the host starts at the next edge
PREAMBLE_NS = 375.0
WRITE_NS = 2 * PERIOD_NS
TRIM_CODES = 16
TRIM_LEVEL = 8
# the host's search takes 7 or 8 trials on a window of about 7 codes, and at most 10
TRIM_TRIALS = 10

ZERO_ROWS = (2, 5, 10, 13)
FIRST_WEIGHTS = 0xFFFF & ~sum(1 << row for row in ZERO_ROWS)
LOW_LEVELS = [0, 8, 1, 7, 2, 6, 3, 5, 4]
HIGH_LEVELS = [16, 9, 15, 10, 14, 11, 13, 12]
MAC_PLANES = [16, 1, 15, 0]
MAC_CORNERS = ("tt_1p20V_27C", "ss_1p08V_m40C")
SUM_BITS = 13

# Step kinds of the host's plan
SEARCH, LEVEL, WRITE, MAC, PLANE = 1, 2, 3, 4, 5

# ---------------------------------------------------------------- mismatch probes
# One device of the comparator's pair and one of the CDAC
PROBES = {
    "probe_pair_dvt": "@n.xcol.xcmp.xmip.nsg13_lv_pmos[delvto]",
    "probe_cdac_dvt": "@n.xcol.xcdac.xmtp.nsg13_lv_nmos[delvto]",
}
PROBE = re.compile(r"^(probe_\w+) = (\S+)$", re.M)
HOST = re.compile(r"^column_host: (.*)$", re.M)
HOST_TRIM = re.compile(r"^trim (\d+) code (\d+)$")
HOST_LEVEL = re.compile(r"^level (\d+) code (\d+)$")
HOST_WINDOW = re.compile(r"^trim window (\d+) to (\d+), trim (\d+)$")
HOST_WRITE = re.compile(r"^write row (\d+) to (\d+)$")
HOST_PLANE = re.compile(r"^plane (\d+) level (\d+) code (\d+)$")
HOST_SUM = re.compile(r"^sum (\d+)$")


def inputs_for(weights, level):
    """An input word with popcount(X & W) = level, set on every W = 0 row too."""
    ones = [row for row in range(16) if (weights >> row) & 1]
    zeros = [row for row in range(16) if not (weights >> row) & 1]
    if level > len(ones):
        raise ValueError(f"level {level} needs more than {len(ones)} weights of 1")
    # take the counted rows from the far end so that W = 1 rows with X = 0 remain
    word = 0
    for row in ones[len(ones) - level:] + zeros:
        word |= 1 << row
    return word


def plan(search=True, mac=False):
    """The host's steps as (kind, level or data, word or row)."""
    steps = []
    if search:
        steps.append((SEARCH, TRIM_LEVEL, inputs_for(FIRST_WEIGHTS, TRIM_LEVEL)))
    steps += [(LEVEL, level, inputs_for(FIRST_WEIGHTS, level)) for level in LOW_LEVELS]
    steps += [(WRITE, 1, row) for row in ZERO_ROWS]
    steps += [(LEVEL, level, inputs_for(0xFFFF, level)) for level in HIGH_LEVELS]
    if mac:
        steps += [(PLANE if index else MAC, level, inputs_for(0xFFFF, level))
                  for index, level in enumerate(MAC_PLANES)]
    return steps


def holds_mac(corner, seed):
    """Whether a run takes the MAC: the nominal runs of MAC_CORNERS only."""
    return corner in MAC_CORNERS and seed == ""


# the host's plan memory, filled to its end so that $readmemh reads every word
PLAN_STEPS = 64


def plan_hex(steps):
    if len(steps) >= PLAN_STEPS:
        raise ValueError(f"{len(steps)} steps, the host holds {PLAN_STEPS - 1}")
    lines = [f"{kind << 28 | value << 16 | word:08x}" for kind, value, word in steps]
    return "\n".join(lines + ["00000000"] * (PLAN_STEPS - len(lines)) + [""])


def stop_ns(steps, trials=TRIM_TRIALS):
    """The transient's end if the host never raised finished: every trial and operation."""
    operations = sum(trials if kind == SEARCH else 1 for kind, _, _ in steps if kind != WRITE)
    writes = sum(1 for kind, _, _ in steps if kind == WRITE)
    return PREAMBLE_NS + (operations + 2) * OPERATION_NS + writes * WRITE_NS


SAVES = (["v(done)", "v(finished)"] + [f"v(code{bit})" for bit in range(5)]
         + [f"v(sum{bit})" for bit in range(SUM_BITS)])


def host_deck(title, steps, header, netlist, options=column.OPTIONS, max_step_ns=5):
    probes = "\n".join(f"let {name} = {vector}\necho \"{name} = $&{name}\""
                       for name, vector in PROBES.items())
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"wrdata codes.txt {' '.join(SAVES)}\n{probes}\nrusage all")
    stimulus = column.Stimulus.powered_up(trim=TRIM_LEVEL)
    return column.deck(title, header, netlist, stimulus, stop_ns(steps), weights=FIRST_WEIGHTS,
                       logic="host", saves=SAVES, control=control, options=options,
                       max_step_ns=max_step_ns)


def run_host(name, steps, header, netlist, workdir):
    """Runs the plan in one deck, with the fallbacks of column.DECK_VARIANTS, and
    returns the host's lines, the saved waveforms, the probes and the fallback runs."""
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plan.hex").write_text(plan_hex(steps))
    fallbacks = []

    def make_deck(**variant):
        if variant:
            fallbacks.append(variant)
        return host_deck(f"whole column, {name}", steps, header, netlist, **variant)

    log = spice.run_options(make_deck, folder, name, column.DECK_VARIANTS, progress=HOST)
    lines = HOST.findall(log)
    if "plan done" not in lines:
        raise RuntimeError(f"{name}: the host did not finish its plan: {lines[-3:]}")
    probes = {key: float(value) for key, value in PROBE.findall(log)}
    if set(probes) != set(PROBES):
        raise RuntimeError(f"{name}: mismatch probes missing, found {sorted(probes)}")
    return lines, column.read_columns(folder / "codes.txt"), probes, fallbacks


def read_host(lines, codes):
    """The trials as (trim, code), the window and trim, the levels as (level, code)
    and the multi-bit operations as (planes as (level, code), SUM, index of their
    DONE), from the host's lines. Each code read at DONE is checked against the
    waveforms' code there, which for a multi-bit operation is its last plane's."""
    trials, levels, macs, planes, window = [], [], [], [], None
    results = iter(codes)

    def at_done(code, line):
        seen = next(results, None)
        if seen != code:
            raise RuntimeError(f"host read code {code} at '{line}', the waveforms {seen}")

    for line in lines:
        trial, level, edges = (HOST_TRIM.match(line), HOST_LEVEL.match(line),
                               HOST_WINDOW.match(line))
        plane, total = HOST_PLANE.match(line), HOST_SUM.match(line)
        if planes and not (plane or total):
            raise RuntimeError(f"host: '{line}' inside a multi-bit operation")
        if trial or level:
            value, code = (int(group) for group in (trial or level).groups())
            at_done(code, line)
            (trials if trial else levels).append((value, code))
        elif plane:
            index, value, code = (int(group) for group in plane.groups())
            if index != len(planes):
                raise RuntimeError(f"host: '{line}' after {len(planes)} planes")
            planes.append((value, code))
        elif total:
            if not planes:
                raise RuntimeError(f"host: '{line}' without planes")
            at_done(planes[-1][1], line)
            macs.append((planes, int(total.group(1)), len(trials) + len(levels) + len(macs)))
            planes = []
        elif edges:
            window = tuple(int(value) for value in edges.groups())
        elif not (HOST_WRITE.match(line) or line == "plan done"):
            raise RuntimeError(f"host: {line}")
    if planes:
        raise RuntimeError(f"host: {len(planes)} planes without a sum")
    if next(results, None) is not None:
        raise RuntimeError(f"{len(codes)} results at DONE, more than the host read")
    return trials, window, levels, macs


# ---------------------------------------------------------------- multi-bit operation
def accumulate(levels):
    """SUM of planes at these levels, most significant first."""
    total = 0
    for level in levels:
        total = 2 * total + level
    return total


def level_of(code):
    """A plane's level from its code, held to 0..16 as the control holds it."""
    return min(max(code - 8, 0), 16)


def word_at(columns, name, width, time_ns, vdd):
    names = [f"v({name}{bit})" for bit in range(width)]
    missing = [vector for vector in names if vector not in columns]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not saved")
    return sum(column.level_at(columns, vector, time_ns, vdd) << bit
               for bit, vector in enumerate(names))


def read_mac(columns, done_ns, planes, vdd):
    """Each plane's code and SUM from the waveforms, for the operation whose DONE
    rises at done_ns. The planes end one operation apart, the last with DONE,
    and each word is sampled half a cycle after its edge, as CODE is at DONE."""
    sample = done_ns + PERIOD_NS / 2
    codes = [word_at(columns, "code", 5, sample - (planes - 1 - plane) * OPERATION_NS, vdd)
             for plane in range(planes)]
    return codes, word_at(columns, "sum", SUM_BITS, sample, vdd)


def check_mac(planes, total, codes, seen):
    """The host's plane codes and SUM against the waveforms' codes and SUM, and
    that SUM against the control's sum of those codes."""
    read = [code for _, code in planes]
    if read != codes:
        raise RuntimeError(f"host read plane codes {read}, the waveforms {codes}")
    if total != seen:
        raise RuntimeError(f"host read SUM {total}, the waveforms {seen}")
    if seen != accumulate(level_of(code) for code in codes):
        raise RuntimeError(f"SUM {seen} does not follow the plane codes {codes}")


def trim_window(found, wanted):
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
    if best is None:
        raise RuntimeError(f"no trim code decodes level {wanted - 8}: codes {found}")
    return best


def check_window(trials, window):
    """The host's window and trim against its trials: both edges bounded by a
    trial on each side, or by the end of the trim range."""
    found = dict(trials)
    low, high, trim = window
    if trim_window(found, TRIM_LEVEL + 8) != (low, high) or trim != (low + high + 1) // 2:
        raise RuntimeError(f"host window {window} does not follow its trials {trials}")
    for edge, beyond in ((low, low - 1), (high, high + 1)):
        if 0 <= beyond < TRIM_CODES and beyond not in found:
            raise RuntimeError(f"trim edge {edge} of window {window} was not bisected")
    return low, high, trim


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    mac = holds_mac(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_SEED"])

    lines, columns, probes, fallbacks = run_host("column", plan(mac=mac), header, netlist,
                                                 workdir)
    dones = column.codes_at_done(columns, vdd)
    trials, window, levels, macs = read_host(lines, [code for _, code in dones])
    if window is None:
        raise RuntimeError("the host gave no trim window")
    low, high, trim = check_window(trials, window)
    if sorted(level for level, _ in levels) != list(range(17)):
        raise RuntimeError(f"levels converted: {[level for level, _ in levels]}")
    if len(macs) != mac:
        raise RuntimeError(f"{len(macs)} multi-bit operations, the plan holds {int(mac)}")

    wrong = 0
    for level, code in sorted(levels):
        print(f"code_level{level} = {code}")
        wrong += code != level + 8
    for code, result in trials:
        print(f"trim{code}_code = {result}")
    for name, value in probes.items():
        print(f"{name} = {value:.6e}")
    print(f"trim_trials = {len(trials)}")
    print(f"trim_window_low = {low}")
    print(f"trim_window_high = {high}")
    print(f"trim_code = {trim}")
    print(f"fallback_runs = {len(fallbacks)}")
    print(f"wrong_levels = {wrong}")

    for planes, total, index in macs:
        if [level for level, _ in planes] != MAC_PLANES:
            raise RuntimeError(f"planes taken at levels {[level for level, _ in planes]}")
        codes, seen = read_mac(columns, dones[index][0], len(planes), vdd)
        check_mac(planes, total, codes, seen)
        expected = accumulate(MAC_PLANES)
        print(f"sum_code = {seen}")
        print(f"sum_expected = {expected}")
        print(f"sum_error = {abs(seen - expected)}")
        for plane, code in enumerate(codes):
            print(f"code_plane{plane} = {code}")
    return 0


if __name__ == "__main__":
    spice.bench_main("column", main)
