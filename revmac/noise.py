# ----------------------------------------------------------------------------
# noise.py -- sampled noise of the column at the decision
# ----------------------------------------------------------------------------
"""Noise at the comparator's decision, in volts of OUT, from ngspice runs.

ngspice has no periodic noise analysis, so every figure here is an estimate
from stationary .noise spectra and from the transient operating point of the
comparator. Spectra are read as written by ``wrdata`` (wr_singlescale,
wr_vecnames): frequency, then one density column (V/sqrt(Hz)) a vector.
"""
import math
import pathlib

import numpy as np

BOLTZMANN = 1.380649e-23
MIN_POINTS = 10
# share of the weighted variance allowed in the first and in the last decade
TAIL_LIMIT = 0.05
# sub-steps of the dense grid in one period 1/T of the sampling weight
STEPS_PER_PERIOD = 40


class NoiseError(RuntimeError):
    """A run that cannot be read, or an integral that cannot be trusted."""


# ---------------------------------------------------------------- reading
def read_table(path, names, scale="frequency"):
    """Reads a wrdata table whose header is scale followed by names, and
    returns the scale and the columns in that order. The scale must rise."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"{path}: empty")
    header = lines[0]
    if header != [scale] + list(names):
        raise NoiseError(f"{path}: header must be {scale} {' '.join(names)}, "
                         f"got {' '.join(header)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number") from None
    if len(rows) < MIN_POINTS:
        raise NoiseError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path}: {scale} does not rise")
    return table[:, 0], [table[:, index + 1] for index in range(len(names))]


def read_spectra(path, names):
    """Frequency and the power density (V^2/Hz) of each named density vector."""
    frequency, columns = read_table(path, names)
    if frequency[0] <= 0:
        raise NoiseError(f"{path}: frequency must be positive")
    spectra = {}
    for name, density in zip(names, columns):
        if np.any(density < 0):
            raise NoiseError(f"{path}: {name} has a negative density")
        spectra[name] = density ** 2
    return frequency, spectra


def read_response(path, name, frequency):
    """Complex AC vector name, written as a real and an imaginary column, at
    the listed frequency nearest to the one asked (within 1 percent)."""
    scale, columns = read_table(path, [name, name])
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > 0.01 * frequency:
        raise NoiseError(f"{path}: no point at {frequency:.4g} Hz")
    return complex(columns[0][index], columns[1][index])


# ---------------------------------------------------------------- correlated double sampling
def cds_weight(frequency, period):
    """|H(f)|^2 of the difference of two samples period apart."""
    return 4 * np.sin(np.pi * frequency * period) ** 2


def cds_variance(frequency, psd, period, tails=True):
    """Variance of the difference of two samples of a stationary process with
    the one-sided power density psd, period apart. The density is taken as a
    power law between points, so the weight is integrated on a dense linear
    grid. The first and the last decade must hold little of the result,
    unless tails is false."""
    frequency = np.asarray(frequency, float)
    psd = np.asarray(psd, float)
    if len(frequency) != len(psd) or len(frequency) < 2:
        raise NoiseError("frequency and density must have the same length, at least 2")
    if frequency[-1] < 100 * frequency[0]:
        raise NoiseError("the spectrum must span at least two decades")
    if np.any(psd < 0):
        raise NoiseError("a negative power density")

    pieces = np.zeros(len(frequency) - 1)
    floor = np.max(psd) * 1e-30
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        count = int(math.ceil((high - low) * period * STEPS_PER_PERIOD)) + 8
        grid = np.linspace(low, high, count)
        start, end = max(psd[index], floor), max(psd[index + 1], floor)
        slope = math.log(end / start) / math.log(high / low)
        density = start * (grid / low) ** slope
        pieces[index] = np.trapezoid(density * cds_weight(grid, period), grid)

    total = pieces.sum()
    if total <= 0:
        raise NoiseError("the weighted spectrum holds no power")
    if not tails:
        return total
    first = pieces[frequency[1:] <= 10 * frequency[0]].sum()
    last = pieces[frequency[:-1] >= frequency[-1] / 10].sum()
    for name, share in (("first", first / total), ("last", last / total)):
        if share > TAIL_LIMIT:
            raise NoiseError(f"the {name} decade holds {share:.1%} of the weighted noise, "
                             f"so the sweep is too narrow")
    return total


def weighted_difference(psd_a, psd_b, psd_ab, gain):
    """Power density of a - b / gain, from the densities of a, of b and of
    a - b taken from one operating point. 2 Re(S_ab) = S_a + S_b - S_(a-b)."""
    if gain <= 0:
        raise NoiseError(f"gain {gain} must be positive")
    psd_a, psd_b, psd_ab = (np.asarray(value, float) for value in (psd_a, psd_b, psd_ab))
    cross = (psd_a + psd_b - psd_ab) / 2
    # rounding of three separate runs only, else no single set of sources
    bound = np.sqrt(psd_a * psd_b)
    if np.any(np.abs(cross) > bound * (1 + 1e-4) + 1e-40):
        raise NoiseError("the three spectra are not of one operating point")
    result = psd_a + psd_b / gain ** 2 - 2 * cross / gain
    return np.maximum(result, 0)


def remove(psd, part):
    """Density left when the contributions part, a subset of the sources of
    psd at one operating point, are taken out."""
    psd, part = np.asarray(psd, float), np.asarray(part, float)
    if np.any(part > psd * (1 + 1e-6) + 1e-40):
        raise NoiseError("a part holds more than the whole density")
    return np.maximum(psd - part, 0)


# ---------------------------------------------------------------- sampling capacitors
def capacitance(frequency, impedance):
    """Capacitance of a node from its impedance at one frequency, which must
    be capacitive (phase within 6 degrees of -90)."""
    if frequency <= 0:
        raise NoiseError("frequency must be positive")
    if impedance.imag >= 0 or abs(impedance.real) > 0.1 * abs(impedance.imag):
        raise NoiseError(f"impedance {impedance:.4g} is not capacitive")
    return -1 / (2 * math.pi * frequency * impedance.imag)


def sampled_gain(response_first, response_second, units_switched, units_sampled):
    """Share of the top plate's capacitance that samples OUT, from the top
    plate's response to VREF in two DAC codes between which units_switched
    units change between ground and VREF."""
    step = abs((response_first - response_second).real)
    if step < 1e-3:
        raise NoiseError("the top plate does not follow the switched units")
    return step * units_sampled / units_switched


def ktc_variance(temperature, top_capacitance, gain):
    """kT/C of one top plate, referred to OUT through the sampled share gain."""
    if temperature <= 0 or top_capacitance <= 0 or gain <= 0:
        raise NoiseError("temperature, capacitance and gain must be positive")
    return BOLTZMANN * temperature / top_capacitance / gain ** 2


# ---------------------------------------------------------------- comparator
def falling_edge(time, signal, level, after=0.0):
    """First time after the given time at which signal falls through level."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if signal[index - 1] >= level > signal[index]:
            fraction = (signal[index - 1] - level) / (signal[index - 1] - signal[index])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise NoiseError(f"no falling edge through {level:.3g} after {after:.4g} s")


def integration_window(time, reset, output_p, output_n, level):
    """From the release of the reset (reset falls through level) to the top
    of the losing output, where the latch takes over from the input pair."""
    time = np.asarray(time, float)
    start = falling_edge(time, np.asarray(reset, float), level)
    after = time > start
    losing = np.minimum(output_p, output_n)[after]
    if len(losing) < 3:
        raise NoiseError("no points after the reset release")
    top = int(np.argmax(losing))
    if top == len(losing) - 1:
        raise NoiseError("the outputs did not split before the end of the run")
    return start, time[after][top]


def comparator_variance(time, gm_p, gm_n, sid_p, sid_n, start, end):
    """Input-referred variance of a pair that integrates its drain currents
    from start to end: half the one-sided densities of both devices over the
    window, over the square of the integrated mean gm."""
    if end <= start:
        raise NoiseError("the integration window is empty")
    time = np.asarray(time, float)
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise NoiseError("fewer than three points in the integration window")
    grid = np.concatenate(([start], time[inside], [end]))
    values = [np.interp(grid, time, np.asarray(value, float))
              for value in (gm_p, gm_n, sid_p, sid_n)]
    if any(np.any(value < 0) for value in values[2:]):
        raise NoiseError("a negative noise density")
    gain = np.trapezoid((values[0] + values[1]) / 2, grid)
    if gain <= 0:
        raise NoiseError("the pair has no gain in the window")
    charge = np.trapezoid((values[2] + values[3]) / 2, grid)
    return charge / gain ** 2


# ---------------------------------------------------------------- total
def error_probability(sigma):
    """Probability that a level at its bin centre, 0.5 LSB from both
    thresholds, reads wrong: 2 Q(0.5 / sigma), sigma in LSB."""
    if sigma <= 0:
        raise NoiseError("sigma must be positive")
    return math.erfc(0.5 / sigma / math.sqrt(2))


def worst(cases):
    """Name and value of the largest of a dict of figures."""
    if not cases:
        raise NoiseError("no cases")
    name = max(cases, key=lambda key: cases[key])
    return name, cases[name]
