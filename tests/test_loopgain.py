# ----------------------------------------------------------------------------
# test_loopgain.py -- Tian and Middlebrook extraction on known loops
# ----------------------------------------------------------------------------
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from revmac import loopgain
from revmac.loopgain import LoopGainError

CASES = pathlib.Path(__file__).parent / "cases"


def run_deck(tmp_path, name, replace=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / name).read_text()
    for old, new in (replace or {}).items():
        assert old in text, old
        text = text.replace(old, new)
    deck = tmp_path / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path / "voltage.txt", tmp_path / "current.txt"


def impedance(resistance, capacitance, frequency):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


# ---------------------------------------------------------------- single-pole loop
SINGLE_GM, SINGLE_RO, SINGLE_CO, SINGLE_RL = 1e-3, 100e3, 1e-12, 1e6


def single_pole_expected():
    resistance = SINGLE_RO * SINGLE_RL / (SINGLE_RO + SINGLE_RL)
    dc_gain = SINGLE_GM * resistance
    pole = 1 / (2 * math.pi * resistance * SINGLE_CO)
    unity = pole * math.sqrt(dc_gain ** 2 - 1)
    return 20 * math.log10(dc_gain), unity, 180 - math.degrees(math.atan(unity / pole))


@pytest.mark.parametrize("order", ["voltage_first", "current_first"])
def test_single_pole_loop(tmp_path, order):
    voltage, current = run_deck(tmp_path, "loopgain_single_pole.sp")
    runs = (voltage, current) if order == "voltage_first" else (current, voltage)
    result_tian, result_middlebrook = loopgain.measure(*runs)
    dc_gain_db, unity, phase_margin = single_pole_expected()
    for result in (result_tian, result_middlebrook):
        assert result.dc_gain_db == pytest.approx(dc_gain_db, abs=0.05)
        assert result.unity_hz == pytest.approx(unity, rel=0.01)
        assert result.phase_margin_deg == pytest.approx(phase_margin, abs=0.3)


def test_single_pole_gain_scales(tmp_path):
    # twice the transconductance: 6 dB more gain and twice the unity frequency
    voltage, current = run_deck(tmp_path, "loopgain_single_pole.sp", {"gm=1m": "gm=2m"})
    result, _ = loopgain.measure(voltage, current)
    dc_gain_db, unity, _ = single_pole_expected()
    assert result.dc_gain_db == pytest.approx(dc_gain_db + 20 * math.log10(2), abs=0.05)
    assert result.unity_hz == pytest.approx(2 * unity, rel=0.02)


# ---------------------------------------------------------------- Gm, Z1, Z2 cell
CELL_GM, CELL_R1, CELL_C1, CELL_R2, CELL_C2 = 2e-3, 20e3, 2e-12, 50e3, 0.5e-12


@pytest.mark.parametrize("order", ["voltage_first", "current_first"])
def test_gm_cell_closed_form(tmp_path, order):
    voltage, current = run_deck(tmp_path, "loopgain_gm_cell.sp")
    runs = (voltage, current) if order == "voltage_first" else (current, voltage)
    analysis = loopgain.analyse(*runs)
    frequency = analysis.frequency
    z1 = impedance(CELL_R1, CELL_C1, frequency)
    z2 = impedance(CELL_R2, CELL_C2, frequency)

    # voltage and current ratios of the cell, and the loop gain they combine to
    tv = z1 * (1 + CELL_GM * z2) / z2
    ti = z2 * (1 + CELL_GM * z1) / z1
    loop = CELL_GM * z1 * z2 / (z1 + z2)

    np.testing.assert_allclose(analysis.tv, tv, rtol=1e-4)
    np.testing.assert_allclose(analysis.ti, ti, rtol=1e-4)
    np.testing.assert_allclose(analysis.middlebrook, loop, rtol=1e-4)
    np.testing.assert_allclose(analysis.tian, loop, rtol=1e-4)


def test_gm_cell_ratios_are_not_swapped(tmp_path):
    voltage, current = run_deck(tmp_path, "loopgain_gm_cell.sp")
    analysis = loopgain.analyse(voltage, current)
    z1 = impedance(CELL_R1, CELL_C1, analysis.frequency[0])
    z2 = impedance(CELL_R2, CELL_C2, analysis.frequency[0])
    swapped = z2 * (1 + CELL_GM * z1) / z1
    assert abs(analysis.tv[0] - swapped) / abs(swapped) > 0.5


# ---------------------------------------------------------------- sign flips
def test_reversed_voltage_probe_fails(tmp_path):
    voltage, current = run_deck(tmp_path, "loopgain_single_pole.sp",
                                {"vlg  x y dc 0 ac {lgv}": "vlg  y x dc 0 ac {lgv}"})
    with pytest.raises(LoopGainError, match="reversed|neither"):
        loopgain.measure(voltage, current)


def test_reversed_current_injection_fails(tmp_path):
    voltage, current = run_deck(tmp_path, "loopgain_single_pole.sp",
                                {"ilg  0 x dc 0 ac {lgi}": "ilg  x 0 dc 0 ac {lgi}"})
    with pytest.raises(LoopGainError, match="differ|sign"):
        loopgain.measure(voltage, current)


def test_positive_feedback_fails(tmp_path):
    voltage, current = run_deck(tmp_path, "loopgain_single_pole.sp", {"gm=1m": "gm=-1m"})
    with pytest.raises(LoopGainError, match="sign flip|not negative feedback|below 1"):
        loopgain.measure(voltage, current)


# ---------------------------------------------------------------- damaged input
def test_truncated_file_fails(tmp_path):
    voltage, current = run_deck(tmp_path, "loopgain_single_pole.sp")
    lines = voltage.read_text().splitlines()
    voltage.write_text("\n".join(lines[:40]) + "\n" + lines[40][:25] + "\n")
    with pytest.raises(LoopGainError, match="fields|frequency"):
        loopgain.measure(voltage, current)


def test_garbled_value_fails(tmp_path):
    voltage, current = run_deck(tmp_path, "loopgain_single_pole.sp")
    text = current.read_text().splitlines()
    fields = text[5].split()
    fields[3] = "1.0e-0x3"
    text[5] = " ".join(fields)
    current.write_text("\n".join(text) + "\n")
    with pytest.raises(LoopGainError, match="could not convert"):
        loopgain.measure(voltage, current)


def test_missing_file_fails(tmp_path):
    voltage, _ = run_deck(tmp_path, "loopgain_single_pole.sp")
    with pytest.raises(LoopGainError, match="no such file"):
        loopgain.measure(voltage, tmp_path / "absent.txt")


def test_two_voltage_runs_fail(tmp_path):
    voltage, _ = run_deck(tmp_path, "loopgain_single_pole.sp")
    with pytest.raises(LoopGainError, match="one voltage run and one current run"):
        loopgain.measure(voltage, voltage)


def test_command_line_reports_failure(tmp_path, capsys):
    voltage, _ = run_deck(tmp_path, "loopgain_single_pole.sp")
    assert loopgain.main([str(voltage), str(tmp_path / "absent.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


# ---------------------------------------------------------------- worst case
def fake(margin_deg):
    result = loopgain.Margin(60.0, 1e7, margin_deg)
    return (result, result)


@pytest.mark.parametrize("cases", [
    [("weights_0", fake(48.0)), ("weights_1", fake(71.0))],
    [("weights_1", fake(71.0)), ("weights_0", fake(48.0))],
])
def test_lowest_margin_in_both_orders(cases):
    name, (result, _) = loopgain.lowest(cases)
    assert name == "weights_0"
    assert result.phase_margin_deg == 48.0


def test_lowest_of_nothing_fails():
    with pytest.raises(LoopGainError):
        loopgain.lowest([])
