# ----------------------------------------------------------------------------
# test_rules.py -- LU.b and wide-line spacing on known layouts
# ----------------------------------------------------------------------------
import io
import subprocess
import sys

import pytest

from layout import rules
from tests.cases import rule_layouts as cases

SCRIPT = "layout/rules.py"


def figures(tmp_path, build):
    path = cases.write(tmp_path / (build.__name__ + ".gds"), build)
    out = io.StringIO()
    violations = rules.check(path, out=out)
    values = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            values[name.strip()] = value.split()[0]
    return violations, values


def number(values, name):
    return float(values[name])


# ---------------------------------------------------------------- clean layout
def test_clean_case_passes(tmp_path):
    violations, values = figures(tmp_path, cases.clean)
    assert violations == 0
    assert number(values, "lu_b_distance_um") == pytest.approx(19.5, abs=0.01)
    assert number(values, "m1_wide_space_um") == pytest.approx(0.23, abs=0.001)
    assert number(values, "mx_wide_space_um") == pytest.approx(0.25, abs=0.001)
    assert number(values, "mx_10um_space_um") == pytest.approx(0.65, abs=0.001)
    assert number(values, "tm2_wide_space_um") == pytest.approx(5.2, abs=0.001)


# ---------------------------------------------------------------- LU.b
def test_tie_just_too_far_fails(tmp_path):
    violations, values = figures(tmp_path, cases.lu_far)
    assert violations == 1
    assert number(values, "lu_b_distance_um") == pytest.approx(20.3, abs=0.01)


@pytest.mark.parametrize("build", [cases.lu_far_first, cases.lu_far_last])
def test_farthest_diffusion_is_found_in_either_order(tmp_path, build):
    violations, values = figures(tmp_path, build)
    assert violations == 1
    assert number(values, "lu_b_distance_um") == pytest.approx(20.3, abs=0.01)


def test_diffusion_inside_a_well_is_not_counted(tmp_path):
    violations, values = figures(tmp_path, cases.lu_in_well)
    assert violations == 0
    assert number(values, "lu_b_distance_um") == pytest.approx(12.0, abs=0.01)


def test_layout_without_ties_fails(tmp_path):
    violations, values = figures(tmp_path, cases.lu_no_tie)
    assert violations == 1
    assert values["lu_b_distance_um"] == "inf"


# ---------------------------------------------------------------- wide-line space
@pytest.mark.parametrize("build, name, gap", [
    (cases.m1_close, "m1_wide_space_um", 0.20),
    (cases.m3_close, "mx_wide_space_um", 0.23),
    (cases.m4_wide_close, "mx_10um_space_um", 0.55),
    (cases.tm2_close, "tm2_wide_space_um", 4.8),
])
def test_space_just_below_the_rule_fails(tmp_path, build, name, gap):
    violations, values = figures(tmp_path, build)
    assert violations == 1
    assert number(values, name) == pytest.approx(gap, abs=0.001)


@pytest.mark.parametrize("build", [cases.m1_two_first, cases.m1_two_last])
def test_smallest_space_is_found_in_either_order(tmp_path, build):
    violations, values = figures(tmp_path, build)
    assert violations == 1
    assert number(values, "m1_wide_space_um") == pytest.approx(0.20, abs=0.001)


def test_run_made_of_two_pieces_counts_whole(tmp_path):
    violations, values = figures(tmp_path, cases.m1_split_run)
    assert violations == 1
    assert number(values, "m1_wide_space_um") == pytest.approx(0.20, abs=0.001)


# ---------------------------------------------------------------- unreadable input
def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True,
                          timeout=60)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run_script(path)
    assert result.returncode == 2


def test_truncated_file_fails(tmp_path):
    whole = cases.write(tmp_path / "whole.gds", cases.clean).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run_script(path)
    assert result.returncode == 2


def test_violation_sets_the_exit_code(tmp_path):
    path = cases.write(tmp_path / "close.gds", cases.m1_close)
    result = run_script(path)
    assert result.returncode == 1
    assert "rule_violations = 1" in result.stdout
