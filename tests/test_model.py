# ----------------------------------------------------------------------------
# test_model.py -- block-run measurements of the column model
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from revmac import icarus, model
from revmac.model import ModelError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
THRESHOLD_NAMES = model.threshold_names() + ["level8_offset_lsb", "worst_error_lsb"]

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# ---------------------------------------------------------------- settling
def test_settling_of_known_step():
    # 12 mV/ns into a 15 ns tail, behind a 25 mV kick at the edge
    time_ns, out_v = model.read_waveform(CASES / "model_step.txt")
    slew, tau = model.settling(time_ns, out_v, 100.0, 390.0)
    assert slew == pytest.approx(0.012, rel=0.02)
    assert tau == pytest.approx(15.0, rel=0.02)


def test_final_value_carries_the_tail():
    time_ns, out_v = model.read_waveform(CASES / "model_step.txt")
    assert model.final_value(time_ns, out_v, 170.0, 15.0) == pytest.approx(0.81, abs=1e-4)
    assert model.final_value(time_ns, 1.0 - out_v, 390.0, 15.0) == pytest.approx(0.19, abs=1e-6)


def test_settling_of_falling_step_fails():
    time_ns, out_v = model.read_waveform(CASES / "model_step.txt")
    with pytest.raises(ModelError, match="falls"):
        model.settling(time_ns, 1.0 - out_v, 100.0, 390.0)


def test_settling_cut_before_the_tail_fails():
    time_ns, out_v = model.read_waveform(CASES / "model_step.txt")
    with pytest.raises(ModelError):
        model.settling(time_ns, out_v, 100.0, 140.0)


def test_garbled_waveform_fails():
    with pytest.raises(ModelError, match="fields"):
        model.read_waveform(CASES / "model_step_garbled.txt")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.read_waveform(tmp_path / "step.txt")


# ---------------------------------------------------------------- figures
def test_thresholds_are_read():
    figures = model.read_figures((CASES / "model_thresholds.log").read_text(), THRESHOLD_NAMES)
    errors = model.thresholds(figures)
    assert sorted(errors) == list(range(8, 25))
    assert errors[16] == pytest.approx(0.031)
    assert errors[17] == pytest.approx(-0.017)
    assert figures["worst_error_lsb"] == pytest.approx(0.027)


@pytest.mark.parametrize("name, message", [("model_thresholds_garbled.log", "error_code13"),
                                           ("model_thresholds_missing.log", "error_code20")])
def test_bad_thresholds_fail(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_figures((CASES / name).read_text(), THRESHOLD_NAMES)


def test_model_levels_are_read():
    levels = model.read_model_levels((CASES / "model_tb.log").read_text())
    assert levels[11][0] == 18
    assert levels[16][1] == pytest.approx(0.264 + 16 * 0.0343)
    assert levels[0][2] == pytest.approx(0.264)


@pytest.mark.parametrize("name, message", [("model_tb_unknown.log", "code x"),
                                           ("model_tb_short.log", r"levels \[16\]")])
def test_bad_model_levels_fail(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_model_levels((CASES / name).read_text())


# ---------------------------------------------------------------- trim
@pytest.mark.parametrize("code, shifted, expected", [(12, 0.59, 0.14), (4, -0.53, 0.14),
                                                     (12, -0.53, -0.14)])
def test_trim_step_keeps_its_sign(code, shifted, expected):
    assert model.trim_step(0.03, shifted, code) == pytest.approx(expected)


@pytest.mark.parametrize("step, expected", [(0.14, 6), (-0.14, 10)])
def test_centre_trim(step, expected):
    # the sample sits 0.3 LSB below the mid-point of the level-8 thresholds
    assert model.centre_trim(-0.25, 0.05, step) == expected


def test_centre_trim_clamps_and_refuses_a_flat_trim():
    assert model.centre_trim(5.0, 0.0, 0.14) == 15
    with pytest.raises(ModelError):
        model.centre_trim(0.0, 0.0, 0.0)


# ---------------------------------------------------------------- error
def transfers(low_error, high_error):
    transistor = 0.26 + 0.034 * np.arange(model.LEVELS)
    modelled = transistor.copy()
    modelled[3] += low_error
    modelled[12] -= high_error
    return transistor, modelled


@pytest.mark.parametrize("low_error, high_error, level", [(0.0068, 0.0034, 3),
                                                          (0.0034, 0.0068, 12)])
def test_max_error_picks_the_worst_level(low_error, high_error, level):
    error, worst = model.max_error(*transfers(low_error, high_error))
    assert error == pytest.approx(0.2)
    assert worst == level


def test_max_error_refuses_a_short_transfer():
    transistor, modelled = transfers(0.0, 0.0)
    with pytest.raises(ModelError, match="levels"):
        model.max_error(transistor[:-1], modelled)


# ---------------------------------------------------------------- multi-bit sweep
CLEAN = ("multibit_operations = 64\nsum_errors = 0\nsum_worst_error = 0\n"
         "benches/logic/multibit_tb.sv:240: $finish called at 310000000 (1ps)\n")
PARAMETERS = {"vref_v": 0.55, "vcm_v": 0.26, "step_v": 0.034375, "offset_v": 0.0,
              "tau_ns": 10.0, "slew_v_per_ns": 0.02, "trim_step_lsb": 0.14}


def test_multibit_figures_are_read():
    # a run whose model read level 11 as level 10
    figures, misses = model.read_multibit((CASES / "model_multibit.log").read_text(), 64)
    assert figures == {"multibit_operations": 64, "sum_errors": 11, "sum_worst_error": 128}
    assert len(misses) == 10
    assert misses[2].startswith("miss: operation 12 of 8 planes sum 2291 expected 2419")


@pytest.mark.parametrize("name, message", [("model_multibit_garbled.log", "sum_errors = O"),
                                           ("model_multibit_missing.log", "sum_worst_error")])
def test_bad_multibit_output_fails(name, message):
    with pytest.raises(icarus.IcarusError, match=message):
        model.read_multibit((CASES / name).read_text(), 64)


@pytest.mark.parametrize("output, message", [
    (CLEAN + "sum_errors = 0\n", "twice"),
    (CLEAN + "FATAL: benches/logic/multibit_tb.sv:132: multibit_tb: no XNEXT\n", "FATAL"),
    ("", "multibit_operations"),
])
def test_multibit_output_with_a_foreign_line_fails(output, message):
    with pytest.raises(icarus.IcarusError, match=message):
        model.read_multibit(output, 64)


@pytest.mark.parametrize("output, operations, message", [
    (CLEAN, 128, "64 of 128"),
    (CLEAN.replace("sum_worst_error = 0", "sum_worst_error = 4"), 64, "worst error of 4"),
    (CLEAN.replace("sum_errors = 0\nsum_worst_error = 0", "sum_errors = 2\nsum_worst_error = 3"),
     64, "0 miss lines for 2"),
    (CLEAN.replace("sum_errors = 0\nsum_worst_error = 0", "sum_errors = 65\nsum_worst_error = 3"),
     64, "65 errors"),
])
def test_inconsistent_multibit_figures_fail(output, operations, message):
    with pytest.raises(ModelError, match=message):
        model.read_multibit(output, operations)


def sweep(tmp_path, monkeypatch, patch=None):
    """The bench's multi-bit run of 64 operations on a copy of the sources."""
    for source in bench.MULTIBIT_RTL:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    if patch is not None:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(CASES / patch)],
                       check=True)
    workdir = tmp_path / "run"
    workdir.mkdir()
    (workdir / "thresholds.txt").write_text("".join(f"{code} 0.0\n" for code in range(8, 25)))
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "OPERATIONS", 64)
    return bench.run_multibit(workdir, PARAMETERS, 8)


def test_multibit_sweep_of_the_design(tmp_path, monkeypatch):
    figures, misses = sweep(tmp_path, monkeypatch)
    assert figures == {"multibit_operations": 64, "sum_errors": 0, "sum_worst_error": 0}
    assert misses == []


def test_multibit_sweep_finds_a_level_read_low(tmp_path, monkeypatch):
    figures, misses = sweep(tmp_path, monkeypatch, "model_multibit_level11.patch")
    # level 11 of the most significant of eight planes is 128 low
    assert figures["sum_errors"] == 11
    assert figures["sum_worst_error"] == 128
    assert all(" 11:18" in line for line in misses)


def test_multibit_sweep_finds_a_sum_not_restarted(tmp_path, monkeypatch):
    figures, misses = sweep(tmp_path, monkeypatch, "model_multibit_first_plane.patch")
    assert figures["sum_errors"] > 0
    assert misses and all(" of 8 planes " in line for line in misses)
    # every plane was read right, so the miss lines put the fault in the control
    pairs = [pair.split(":") for line in misses for pair in line.split("level:code ")[1].split()]
    assert len(pairs) == 8 * len(misses)
    assert all(int(code) == int(level) + 8 for level, code in pairs)


def test_multibit_sweep_without_thresholds_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "OPERATIONS", 64)
    with pytest.raises(icarus.IcarusError, match="vvp exited"):
        bench.run_multibit(tmp_path, PARAMETERS, 8)


@pytest.mark.parametrize("patch, message", [("model_multibit_xnext.patch", "no XNEXT"),
                                            ("model_multibit_ready.patch", "no end after")])
def test_stalled_multibit_sweep_fails(tmp_path, monkeypatch, patch, message):
    with pytest.raises(icarus.IcarusError, match=message):
        sweep(tmp_path, monkeypatch, patch)
