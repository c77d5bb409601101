# ----------------------------------------------------------------------------
# test_column_host.py -- column bench host and its multi-bit read-back
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import re
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("column_bench", ROOT / "benches/column.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TRIAL_WORD = bench.inputs_for(bench.FIRST_WEIGHTS, bench.TRIM_LEVEL)
FINISHED = re.compile(r"^standin: finished at (\d+)$", re.M)


def run_standin(tmp_path, steps, low=5, high=11):
    """The stand-in's output over a plan, with level 8 decoding at TRIM codes low to high."""
    binary = tmp_path / "standin.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "column_host_standin",
                    f"-Pcolumn_host_standin.LOW={low}", f"-Pcolumn_host_standin.HIGH={high}",
                    f"-Pcolumn_host_standin.TRIAL_WORD={TRIAL_WORD}",
                    f"-Pcolumn_host_standin.WEIGHTS={bench.FIRST_WEIGHTS}", "-o", str(binary),
                    str(ROOT / "tests/cases/column_host_standin.sv"),
                    str(ROOT / "benches/cosim/column_host.sv"), str(ROOT / "rtl/revmac_ctrl.sv")],
                   check=True)
    (tmp_path / "plan.hex").write_text(bench.plan_hex(steps))
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, check=True)
    return result.stdout


def host_lines(tmp_path, low, high, mac=False):
    return bench.HOST.findall(run_standin(tmp_path, bench.plan(mac=mac), low, high))


def codes_of(lines):
    """The codes at DONE: one an operation, and a multi-bit operation's last plane."""
    codes = []
    for index, line in enumerate(lines):
        if bench.HOST_TRIM.match(line) or bench.HOST_LEVEL.match(line):
            codes.append(int(line.split()[-1]))
        elif bench.HOST_SUM.match(line):
            codes.append(int(lines[index - 1].split()[-1]))
    return codes


# ---------------------------------------------------------------- host on the stand-in
@pytest.mark.parametrize("low, high, trim", [(5, 11, 8), (4, 9, 7), (0, 3, 2), (12, 15, 14),
                                             (7, 7, 7), (0, 15, 8)])
def test_search_centres_the_window_and_converts_every_level(tmp_path, low, high, trim):
    lines = host_lines(tmp_path, low, high)
    trials, window, levels, macs = bench.read_host(lines, codes_of(lines))
    assert window == (low, high, trim)
    assert bench.check_window(trials, window) == (low, high, trim)
    assert len(trials) <= bench.TRIM_TRIALS
    assert levels == [(level, level + 8) for level in bench.LOW_LEVELS + bench.HIGH_LEVELS]
    assert macs == []
    assert lines[-1] == "plan done"


def test_empty_window_stops_the_host(tmp_path):
    lines = host_lines(tmp_path, 9, 8)
    assert lines[-1] == "no trim code decodes level 8"
    with pytest.raises(RuntimeError, match="no trim code"):
        bench.read_host(lines, codes_of(lines))


def test_mac_takes_each_plane_and_reads_sum(tmp_path):
    steps = bench.plan(mac=True)
    output = run_standin(tmp_path, steps)
    lines = bench.HOST.findall(output)
    trials, _, levels, macs = bench.read_host(lines, codes_of(lines))
    assert len(levels) == 17
    planes = [(level, level + 8) for level in bench.MAC_PLANES]
    assert macs == [(planes, 162, len(trials) + 17)]
    assert lines[-3:] == ["plane 3 level 0 code 8", "sum 162", "plan done"]
    # the transient must outlast the host
    finished_ns = int(FINISHED.search(output).group(1)) / 1000
    assert finished_ns < bench.stop_ns(steps, trials=len(trials))


def test_mac_alone_from_idle(tmp_path):
    levels = [3, 12, 0, 16, 7]
    steps = [(bench.PLANE if index else bench.MAC, level, bench.inputs_for(0xFFFF, level))
             for index, level in enumerate(levels)]
    lines = bench.HOST.findall(run_standin(tmp_path, [(bench.WRITE, 1, row)
                                                      for row in bench.ZERO_ROWS] + steps))
    _, _, _, macs = bench.read_host(lines, codes_of(lines))
    assert macs == [([(level, level + 8) for level in levels], bench.accumulate(levels), 0)]


def test_plane_without_its_first_stops_the_host(tmp_path):
    steps = [(bench.PLANE, 4, bench.inputs_for(bench.FIRST_WEIGHTS, 4))]
    lines = bench.HOST.findall(run_standin(tmp_path, steps))
    assert lines == [f"unknown step 5004{steps[0][2]:04x}"]
    with pytest.raises(RuntimeError, match="unknown step"):
        bench.read_host(lines, [])


def test_nine_planes_stop_the_host(tmp_path):
    steps = [(bench.PLANE if index else bench.MAC, 1, 0x0001) for index in range(9)]
    lines = bench.HOST.findall(run_standin(tmp_path, steps))
    assert lines == ["more than 8 planes from step 0"]


# ---------------------------------------------------------------- plan
def test_plan_words_of_the_mac():
    steps = bench.plan(mac=True)
    words = bench.plan_hex(steps).split()
    assert words[len(steps) - 4:len(steps) + 1] == ["4010ffff", "50018000", "500ffffe",
                                                    "50000000", "00000000"]
    assert bench.plan() == steps[:-4]


@pytest.mark.parametrize("corner, seed, holds", [
    ("tt_1p20V_27C", "", True), ("ss_1p08V_m40C", "", True), ("tt_1p20V_27C", "3", False),
    ("ss_1p08V_m40C", "12", False), ("ff_1p32V_85C", "", False)])
def test_main_builds_the_mac_in_nominal_runs_only(monkeypatch, tmp_path, corner, seed, holds):
    built = []

    def record(name, steps, *arguments):
        built.append(steps)
        raise RuntimeError("recorded")

    for key, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": corner,
                       "SIGNOFF_SEED": seed}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(bench, "run_host", record)
    with pytest.raises(RuntimeError, match="recorded"):
        bench.main()
    kinds = [kind for kind, _, _ in built[0]]
    assert (bench.MAC in kinds, kinds.count(bench.PLANE)) == ((True, 3) if holds else (False, 0))


def test_host_deck_stops_ahead_of_its_saves(tmp_path):
    """ngspice numbers saves and stops in one count, and a stop numbered 10 or more
    prints a line that the runner does not take for a stop."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt revmac_array a\nX1 xc0_q a 0 0 sg13_lv_nmos\n.ends\n")
    lines = bench.host_deck("column", bench.plan(mac=True), "header.spice", netlist).splitlines()
    stop = lines.index("stop when v(finished) > 0.5")
    save = next(index for index, line in enumerate(lines) if line.startswith("save "))
    assert stop < save and len(lines[save].split()) == 1 + len(bench.SAVES) > 9
    assert f"tran 1n {bench.stop_ns(bench.plan(mac=True))}n 0 5n uic" in lines


# ---------------------------------------------------------------- host lines
MAC_LINES = ["level 12 code 20", "plane 0 level 16 code 24", "plane 1 level 1 code 9",
             "plane 2 level 15 code 23", "plane 3 level 0 code 8", "sum 162", "plan done"]
MAC_PLANES = [(16, 24), (1, 9), (15, 23), (0, 8)]


def test_mac_lines_read_back():
    _, _, levels, macs = bench.read_host(MAC_LINES, [20, 8])
    assert levels == [(12, 20)]
    assert macs == [(MAC_PLANES, 162, 1)]


def test_mac_done_code_is_the_last_planes():
    with pytest.raises(RuntimeError, match="waveforms 24"):
        bench.read_host(MAC_LINES, [20, 24])
    with pytest.raises(RuntimeError, match="more than the host read"):
        bench.read_host(MAC_LINES, [20, 8, 8])


@pytest.mark.parametrize("lines, match", [
    (MAC_LINES[:5] + MAC_LINES[6:], "without a sum|inside"),
    (MAC_LINES[:5], "without a sum"),
    (MAC_LINES[:2] + MAC_LINES[3:], "after 1 planes"),
    (MAC_LINES[:3] + ["plane 2 level 15 code x"] + MAC_LINES[4:], "inside"),
    (MAC_LINES[:1] + ["sum 162"], "without planes"),
    (MAC_LINES[:3] + ["level 3 code 11"] + MAC_LINES[3:], "inside"),
    (MAC_LINES[:5] + ["sum 16x2"] + MAC_LINES[6:], "inside"),
    (MAC_LINES[:4] + ["DONE 1 after plane 2 of 4 at 29000000"], "inside")])
def test_missing_or_garbled_mac_line_fails(lines, match):
    with pytest.raises(RuntimeError, match=match):
        bench.read_host(lines, [20, 8])


# ---------------------------------------------------------------- waveforms
VDD = 1.2
DONE_NS = 30125.0


def bus(columns, time, name, width, changes):
    """Steps of a bus at (time_ns, value) points, with 0.1 ns edges."""
    for bit in range(width):
        levels = [(value >> bit) & 1 for _, value in changes]
        points_ns, volts = [0.0], [levels[0] * VDD]
        for (time_ns, _), before, after in zip(changes[1:], levels, levels[1:]):
            points_ns += [time_ns, time_ns + 0.1]
            volts += [before * VDD, after * VDD]
        columns[f"v({name}{bit})"] = np.interp(time, np.array(points_ns) * 1e-9, volts)


def mac_waveforms():
    """Planes end 1000 ns apart up to DONE at 30125 ns, CODE and SUM changing on each end."""
    time = np.arange(0, 31000, 0.5) * 1e-9
    ends = [DONE_NS - 1000 * (3 - plane) for plane in range(4)]
    columns = {"time": time}
    bus(columns, time, "code", 5, [(0, 20)] + list(zip(ends, [24, 9, 23, 7])))
    bus(columns, time, "sum", 13, [(0, 0)] + list(zip(ends, [16, 33, 81, 162])))
    bus(columns, time, "done", 1, [(0, 0), (DONE_NS, 1), (DONE_NS + 125, 0)])
    columns["v(done)"] = columns.pop("v(done0)")
    return columns


def test_mac_waveforms_read_back():
    columns = mac_waveforms()
    (done_ns, code), = bench.column.codes_at_done(columns, VDD)
    assert code == 7 and abs(done_ns - DONE_NS) < 1
    assert bench.read_mac(columns, done_ns, 4, VDD) == ([24, 9, 23, 7], 162)


def test_mac_waveforms_missing_or_garbled_fail():
    columns = mac_waveforms()
    del columns["v(sum4)"]
    with pytest.raises(RuntimeError, match="sum4"):
        bench.read_mac(columns, DONE_NS, 4, VDD)
    columns = mac_waveforms()
    columns["v(sum1)"][:] = VDD / 2
    with pytest.raises(RuntimeError, match="not a logic level"):
        bench.read_mac(columns, DONE_NS, 4, VDD)
    with pytest.raises(RuntimeError, match="not saved"):
        bench.read_mac(mac_waveforms(), DONE_NS + 2000, 4, VDD)


def test_sum_of_planes():
    assert bench.accumulate([16, 1, 15, 0]) == 162
    assert bench.accumulate([0, 15, 1, 16]) == 78
    assert [bench.level_of(code) for code in (7, 8, 9, 24, 25)] == [0, 0, 1, 16, 16]


def test_mac_against_the_waveforms():
    bench.check_mac(MAC_PLANES, 162, [24, 9, 23, 8], 162)
    # a code beyond the range is held, so SUM does not show it
    bench.check_mac([(16, 25), (1, 9), (15, 23), (0, 7)], 162, [25, 9, 23, 7], 162)
    with pytest.raises(RuntimeError, match="plane codes"):
        bench.check_mac(MAC_PLANES, 162, [24, 23, 9, 8], 162)
    with pytest.raises(RuntimeError, match="host read SUM"):
        bench.check_mac(MAC_PLANES, 161, [24, 9, 23, 8], 162)
    with pytest.raises(RuntimeError, match="does not follow"):
        bench.check_mac(MAC_PLANES, 164, [24, 9, 23, 8], 164)
