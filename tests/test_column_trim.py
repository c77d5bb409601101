# ----------------------------------------------------------------------------
# test_column_trim.py -- trim window of the column bench
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("column_bench", ROOT / "benches/column.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

WANTED = 16


def sweep(low, high):
    """Codes of level 8 at every trim code for a window from low to high."""
    return {code: 15 if code < low else 17 if code > high else WANTED for code in range(16)}


def test_full_sweep_window():
    assert bench.trim_window(sweep(5, 11), WANTED) == (5, 11)


def test_wider_of_two_runs_in_both_orders():
    first = {0: 16, 1: 16, 2: 15, 3: 16, 4: 16, 5: 16, 6: 17}
    second = {0: 16, 1: 16, 2: 16, 3: 15, 4: 16, 5: 16, 6: 17}
    assert bench.trim_window(first, WANTED) == (3, 5)
    assert bench.trim_window(second, WANTED) == (0, 2)


def test_no_code_decodes_fails():
    with pytest.raises(RuntimeError):
        bench.trim_window({code: 15 for code in range(16)}, WANTED)


def test_window_follows_the_trials():
    trials = [(8, 16), (4, 15), (6, 16), (5, 16), (12, 17), (10, 16), (11, 16)]
    assert bench.check_window(trials, (5, 11, 8)) == (5, 11, 8)


@pytest.mark.parametrize("window", [(5, 10, 8), (5, 11, 7), (4, 11, 8)])
def test_window_against_its_trials_fails(window):
    trials = [(8, 16), (4, 15), (6, 16), (5, 16), (12, 17), (10, 16), (11, 16)]
    with pytest.raises(RuntimeError):
        bench.check_window(trials, window)


def test_edge_not_bisected_fails():
    """Edge 11 with trim 12 never converted is not an edge that was found."""
    trials = [(8, 16), (4, 15), (6, 16), (5, 16), (11, 16)]
    with pytest.raises(RuntimeError, match="not bisected"):
        bench.check_window(trials, (5, 11, 8))


LINES = ["trim 8 code 16", "trim 4 code 15", "trim 6 code 16", "trim 5 code 16",
         "trim 12 code 17", "trim 10 code 16", "trim 11 code 16", "trim window 5 to 11, trim 8",
         "level 0 code 8", "write row 2 to 1", "level 16 code 24", "plan done"]
CODES = [16, 15, 16, 16, 17, 16, 16, 8, 24]


def test_host_lines_read_back():
    trials, window, levels, macs = bench.read_host(LINES, CODES)
    assert trials[:2] == [(8, 16), (4, 15)] and len(trials) == 7
    assert window == (5, 11, 8)
    assert levels == [(0, 8), (16, 24)]
    assert macs == []


@pytest.mark.parametrize("codes", [CODES[:-1], CODES + [16], CODES[:7] + [9, 24]])
def test_host_codes_against_the_waveforms_fail(codes):
    with pytest.raises(RuntimeError):
        bench.read_host(LINES, codes)


def test_unknown_host_line_fails():
    with pytest.raises(RuntimeError, match="no DONE"):
        bench.read_host(LINES[:3] + ["no DONE at 1250000"], CODES[:3])


def test_levels_follow_distant_ones():
    """In each group the first jump spans the group and each later one is one
    level shorter."""
    for group in (bench.LOW_LEVELS, bench.HIGH_LEVELS):
        gaps = [abs(after - before) for before, after in zip(group, group[1:])]
        assert gaps == list(range(len(group) - 1, 0, -1))
    assert sorted(bench.LOW_LEVELS + bench.HIGH_LEVELS) == list(range(17))


def test_inputs_count_their_level_and_fall_on_every_zero_row():
    for level in range(9):
        word = bench.inputs_for(bench.FIRST_WEIGHTS, level)
        assert bin(word & bench.FIRST_WEIGHTS).count("1") == level
        assert all(word >> row & 1 for row in bench.ZERO_ROWS)
    with pytest.raises(ValueError):
        bench.inputs_for(bench.FIRST_WEIGHTS, 13)


def test_plan_ends_after_every_step():
    steps = bench.plan()
    lines = bench.plan_hex(steps).split()
    assert len(lines) == bench.PLAN_STEPS and lines[len(steps)] == "00000000"
    assert lines[0] == f"1008{bench.inputs_for(bench.FIRST_WEIGHTS, 8):04x}"
    assert [step[0] for step in steps].count(bench.WRITE) == len(bench.ZERO_ROWS)
