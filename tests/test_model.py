# ----------------------------------------------------------------------------
# test_model.py -- block-run measurements of the column model
# ----------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from revmac import model
from revmac.model import ModelError

CASES = pathlib.Path(__file__).parent / "cases"
THRESHOLD_NAMES = model.threshold_names() + ["level8_offset_lsb", "worst_error_lsb"]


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
