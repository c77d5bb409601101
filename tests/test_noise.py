# ----------------------------------------------------------------------------
# test_noise.py -- sampled noise, kT/C and comparator integration
# ----------------------------------------------------------------------------
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from revmac import noise, spice
from revmac.noise import NoiseError

CASES = pathlib.Path(__file__).parent / "cases"
KT = noise.BOLTZMANN * 300.15
PERIOD = 250e-9


def run_rc(tmp_path, stop="10g"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / "noise_rc.sp").read_text().replace("1k 10g", f"1k {stop}")
    (tmp_path / "noise_rc.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return noise.read_spectra(tmp_path / "rc.txt", ["onoise_spectrum"])


# ---------------------------------------------------------------- correlated double sampling
def test_rc_unweighted_is_kt_over_c(tmp_path):
    frequency, spectra = run_rc(tmp_path)
    total = np.trapezoid(spectra["onoise_spectrum"], frequency)
    assert total == pytest.approx(KT / 2.5e-12, rel=0.02)


@pytest.mark.parametrize("periods", [1, 2])
def test_rc_sampled_difference(tmp_path, periods):
    # two samples of a single-pole process: 2 kT/C (1 - exp(-T / RC))
    frequency, spectra = run_rc(tmp_path)
    variance = noise.cds_variance(frequency, spectra["onoise_spectrum"], periods * PERIOD)
    expected = 2 * KT / 2.5e-12 * (1 - math.exp(-periods))
    assert variance == pytest.approx(expected, rel=0.02)


def test_white_density_doubles():
    # far below the sweep's end a white density sampled twice gives 2 S B
    frequency = np.logspace(3, 11, 161)
    density = 1e-16 / (1 + (frequency / 1e7) ** 2)
    variance = noise.cds_variance(frequency, density, PERIOD)
    single = 1e-16 * math.pi / 2 * 1e7
    assert variance == pytest.approx(2 * single * (1 - math.exp(-2 * math.pi * 1e7 * PERIOD)),
                                     rel=0.01)


def test_sweep_that_ends_inside_the_band_fails(tmp_path):
    frequency, spectra = run_rc(tmp_path, stop="10meg")
    with pytest.raises(NoiseError, match="last decade"):
        noise.cds_variance(frequency, spectra["onoise_spectrum"], PERIOD)


# ---------------------------------------------------------------- reading
def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError, match="no such file"):
        noise.read_spectra(tmp_path / "absent.txt", ["onoise_spectrum"])


def test_garbled_spectrum_fails():
    with pytest.raises(NoiseError, match="not a number"):
        noise.read_spectra(CASES / "noise_garbled.txt", ["onoise_spectrum"])


def test_falling_frequency_fails():
    with pytest.raises(NoiseError, match="does not rise"):
        noise.read_spectra(CASES / "noise_falling.txt", ["onoise_spectrum"])


def test_wrong_vector_fails():
    with pytest.raises(NoiseError, match="header"):
        noise.read_spectra(CASES / "noise_falling.txt", ["onoise_total"])


# ---------------------------------------------------------------- correlation
def test_weighted_difference_of_correlated_nodes():
    # b = a / 2 from one source: a - b / 0.5 is nothing and a - b / 1 is b
    psd_a, psd_b, psd_ab = np.array([4.0]), np.array([1.0]), np.array([1.0])
    assert noise.weighted_difference(psd_a, psd_b, psd_ab, 0.5)[0] == pytest.approx(0, abs=1e-12)
    assert noise.weighted_difference(psd_a, psd_b, psd_ab, 1.0)[0] == pytest.approx(1.0)


def test_weighted_difference_of_independent_nodes():
    psd_a, psd_b = np.array([4.0]), np.array([1.0])
    result = noise.weighted_difference(psd_a, psd_b, psd_a + psd_b, 0.5)
    assert result[0] == pytest.approx(8.0)


def test_spectra_of_different_points_fail():
    with pytest.raises(NoiseError):
        noise.weighted_difference(np.array([1.0]), np.array([1.0]), np.array([9.0]), 0.5)


def test_removed_part_larger_than_whole_fails():
    assert noise.remove(np.array([3.0]), np.array([1.0]))[0] == pytest.approx(2.0)
    with pytest.raises(NoiseError):
        noise.remove(np.array([1.0]), np.array([2.0]))


# ---------------------------------------------------------------- sampling capacitors
def test_capacitance_from_impedance():
    frequency, capacitance = 1e6, 140e-15
    impedance = 1 / (2j * math.pi * frequency * capacitance)
    assert noise.capacitance(frequency, impedance) == pytest.approx(capacitance)
    with pytest.raises(NoiseError, match="not capacitive"):
        noise.capacitance(frequency, complex(1e6, -1e5))
    with pytest.raises(NoiseError, match="not capacitive"):
        noise.capacitance(frequency, -impedance)


@pytest.mark.parametrize("order", [1, -1])
def test_sampled_gain_in_both_directions(order):
    low, high = complex(0.30, 0), complex(0.30 + 0.6 * 15 / 16, 0)
    first, second = (high, low) if order > 0 else (low, high)
    assert noise.sampled_gain(first, second, 15, 16) == pytest.approx(0.6)


def test_ktc_referred_to_out():
    variance = noise.ktc_variance(300.15, 140e-15, 0.6)
    assert variance == pytest.approx(KT / 140e-15 / 0.36)


# ---------------------------------------------------------------- comparator
def comparator_waveforms():
    time = np.linspace(0, 6e-9, 601)
    reset = np.where(time < 1e-9, 1.2, 0.0)
    rise = np.clip(time - 1e-9, 0, None) * 0.1e9
    losing = np.where(time < 3e-9, rise, 0.2 - (time - 3e-9) * 0.1e9)
    winning = rise * 1.5
    return time, reset, winning, losing


@pytest.mark.parametrize("swap", [False, True])
def test_integration_window(swap):
    time, reset, winning, losing = comparator_waveforms()
    outputs = (losing, winning) if swap else (winning, losing)
    start, end = noise.integration_window(time, reset, *outputs, 0.6)
    assert start == pytest.approx(1e-9, abs=1e-11)
    assert end == pytest.approx(3e-9, abs=1e-11)


def test_reset_that_never_falls_fails():
    time, reset, winning, losing = comparator_waveforms()
    with pytest.raises(NoiseError, match="no falling edge"):
        noise.integration_window(time, 1.2 - reset, winning, losing, 0.6)


def test_constant_pair():
    # 4 kT gamma / (gm T) with gamma = sid / (4 kT gm)
    time = np.linspace(0, 4e-9, 401)
    gm, sid = np.full_like(time, 40e-6), np.full_like(time, 8e-25)
    variance = noise.comparator_variance(time, gm, gm, sid, sid, 1e-9, 3e-9)
    assert variance == pytest.approx(8e-25 / (40e-6 ** 2 * 2e-9), rel=1e-6)
    half = noise.comparator_variance(time, gm, gm, sid, sid, 1e-9, 2e-9)
    assert half == pytest.approx(2 * variance, rel=1e-6)


# ---------------------------------------------------------------- total
def test_error_probability():
    assert noise.error_probability(0.5) == pytest.approx(0.3173, abs=1e-4)
    assert noise.error_probability(0.5 / 3) == pytest.approx(0.0027, abs=1e-4)
    with pytest.raises(NoiseError):
        noise.error_probability(0)


@pytest.mark.parametrize("cases", [{"a": 0.02, "b": 0.03}, {"b": 0.03, "a": 0.02}])
def test_worst_in_both_orders(cases):
    assert noise.worst(cases) == ("b", 0.03)


# ---------------------------------------------------------------- kit resistors
@pytest.mark.parametrize("name", ["high", "ppd"])
def test_poly_resistor_makes_thermal_noise(tmp_path, name):
    # onoise / inoise is the resistance that the current probe sees
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / "noise_resistors.sp").read_text().replace("PDK", str(spice.PDK))
    deck = spice.prepare(text, tmp_path, "noise_resistors")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    _, (output, referred) = noise.read_table(tmp_path / f"{name}.txt",
                                             ["onoise_spectrum", "inoise_spectrum"])
    resistance = output / referred
    assert np.all(resistance > 1e3)
    assert output ** 2 == pytest.approx(4 * KT * resistance, rel=0.05)
