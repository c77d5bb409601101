# ----------------------------------------------------------------------------
# loopgain.py -- two-injection loop gain, Tian and Middlebrook
# ----------------------------------------------------------------------------
"""Loop gain from two ngspice AC runs at one break point.

The probe is a voltage source from the amplifier side x (+) to the load
side y (-), with a current source that injects into x:

    vlg x y dc 0 ac {lgv}
    ilg 0 x dc 0 ac {lgi}

One run has lgv = 1, lgi = 0 and the other lgv = 0, lgi = 1. Each is written
by ``wrdata`` (wr_singlescale, wr_vecnames) as frequency, v(x), v(y) and
i(vlg), each complex vector as a real and an imaginary column.

Tian's formula takes both runs whole, so it holds where the loop also
transmits backwards through the break:

    T = -1 / (1 - 1 / (2 (B C - A D) + A + D))

with A = v(x) and B = i(vlg) of the voltage run, C = v(x) and D = i(vlg) of
the current run. Middlebrook's dual injection combines the voltage ratio
Tv = -v(x)/v(y) and the current ratio Ti = (1 - i(vlg))/i(vlg):

    T = (Tv Ti - 1) / (Tv + Ti + 2)

The two agree where reverse transmission is negligible, which is checked at
the lowest frequency.
"""
import argparse
import math
import pathlib
import sys

import numpy as np

MIN_POINTS = 10
INJECTION_TOLERANCE = 1e-6
AGREEMENT_TOLERANCE = 0.01
FEEDBACK_PHASE_LIMIT_DEG = 45.0


class LoopGainError(RuntimeError):
    """A run that cannot be read, or a measurement that cannot be trusted."""


# ---------------------------------------------------------------- reading
class Run:
    """One AC run at the probe: frequency, v(x), v(y) and the probe current."""

    def __init__(self, name, frequency, vx, vy, current):
        self.name = name
        self.frequency = frequency
        self.vx = vx
        self.vy = vy
        self.current = current


def read_run(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopGainError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise LoopGainError(f"{path}: empty")

    header = lines[0]
    if len(header) != 7 or header[0] != "frequency":
        raise LoopGainError(f"{path}: header must be frequency and three complex vectors, "
                            f"got {' '.join(header)}")
    for column in (1, 3, 5):
        if header[column] != header[column + 1]:
            raise LoopGainError(f"{path}: {header[column]} is not a complex pair")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 7:
            raise LoopGainError(f"{path}:{number}: {len(fields)} fields, expected 7")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise LoopGainError(f"{path}:{number}: {error}") from None
    if len(rows) < MIN_POINTS:
        raise LoopGainError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopGainError(f"{path}: non-finite values")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopGainError(f"{path}: frequencies must be positive and rising")

    return Run(str(path), frequency,
               data[:, 1] + 1j * data[:, 2],
               data[:, 3] + 1j * data[:, 4],
               data[:, 5] + 1j * data[:, 6])


def sort_runs(first, second):
    """Returns (voltage run, current run), whatever order they came in."""
    if first.frequency.shape != second.frequency.shape or \
            not np.allclose(first.frequency, second.frequency, rtol=1e-9):
        raise LoopGainError("the two runs have different frequency points")

    def kind(run):
        drop = run.vx - run.vy
        scale = max(1.0, float(np.max(np.abs(run.vx))))
        if np.all(np.abs(drop - 1) < INJECTION_TOLERANCE * scale):
            return "voltage"
        if np.all(np.abs(drop + 1) < INJECTION_TOLERANCE * scale):
            raise LoopGainError(f"{run.name}: the voltage injection is reversed "
                                "(v(y) - v(x) = 1; the probe's + side must be the amplifier side)")
        if np.all(np.abs(drop) < INJECTION_TOLERANCE * scale):
            return "current"
        raise LoopGainError(f"{run.name}: neither a voltage nor a current injection run")

    kinds = {kind(first): first, kind(second): second}
    if set(kinds) != {"voltage", "current"}:
        raise LoopGainError("one voltage run and one current run are needed")

    # A node closed by negative feedback looks into a positive real impedance at
    # low frequency. The cross-check cannot see a reversed current source, because
    # for a one-way loop both formulas move together.
    current = kinds["current"]
    if current.vx[0].real <= 0:
        raise LoopGainError(f"{current.name}: the node impedance is negative at "
                            f"{current.frequency[0]:.3g} Hz, so the current injection is "
                            "reversed or the loop is positive feedback (sign flip)")
    return kinds["voltage"], current


# ---------------------------------------------------------------- loop gain
def tian(voltage, current):
    a, b = voltage.vx, voltage.current
    c, d = current.vx, current.current
    return -1.0 / (1.0 - 1.0 / (2.0 * (b * c - a * d) + a + d))


def middlebrook(voltage, current):
    tv = -voltage.vx / voltage.vy
    ti = (1.0 - current.current) / current.current
    return (tv * ti - 1.0) / (tv + ti + 2.0)


# ---------------------------------------------------------------- margins
class Margin:
    def __init__(self, dc_gain_db, unity_hz, phase_margin_deg):
        self.dc_gain_db = dc_gain_db
        self.unity_hz = unity_hz
        self.phase_margin_deg = phase_margin_deg


def margin(frequency, gain, label="loop gain"):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # negative feedback starts near 0 degrees with the sign convention of 1/(1 + T)
    if abs(phase[0]) > FEEDBACK_PHASE_LIMIT_DEG:
        raise LoopGainError(f"{label}: phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz; "
                            "the loop is not negative feedback there (sign flip)")
    if magnitude[0] <= 1:
        raise LoopGainError(f"{label}: {magnitude[0]:.3g} at the lowest frequency, below 1")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopGainError(f"{label}: never falls to 1 by {frequency[-1]:.3g} Hz")
    high = int(below[0])
    low = high - 1

    # interpolate log magnitude against log frequency
    span = math.log(magnitude[low]) - math.log(magnitude[high])
    share = math.log(magnitude[low]) / span
    log_unity = math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low]))
    unity = math.exp(log_unity)
    unity_phase = phase[low] + share * (phase[high] - phase[low])

    return Margin(20 * math.log10(magnitude[0]), unity, 180.0 + unity_phase)


class Analysis:
    """Loop gains of one break point, by both methods, with the ratios behind them."""

    def __init__(self, voltage, current):
        self.frequency = voltage.frequency
        self.tv = -voltage.vx / voltage.vy
        self.ti = (1.0 - current.current) / current.current
        self.tian = tian(voltage, current)
        self.middlebrook = middlebrook(voltage, current)


def analyse(first_path, second_path):
    voltage, current = sort_runs(read_run(first_path), read_run(second_path))
    return Analysis(voltage, current)


def measure(first_path, second_path):
    """Returns (Tian margin, Middlebrook margin) from two run files in any order."""
    analysis = analyse(first_path, second_path)
    mismatch = abs(analysis.tian[0] - analysis.middlebrook[0]) / abs(analysis.middlebrook[0])
    if mismatch > AGREEMENT_TOLERANCE:
        raise LoopGainError(f"Tian and Middlebrook differ by {100 * mismatch:.1f}% at "
                            f"{analysis.frequency[0]:.3g} Hz; check the current injection's sign")
    return (margin(analysis.frequency, analysis.tian, "Tian"),
            margin(analysis.frequency, analysis.middlebrook, "Middlebrook"))


def lowest(results):
    """The case with the smallest Tian phase margin, from (name, (tian, middlebrook)) pairs."""
    if not results:
        raise LoopGainError("no loop-gain cases to compare")
    return min(results, key=lambda item: item[1][0].phase_margin_deg)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop gain from a voltage and a current injection run")
    parser.add_argument("runs", nargs=2, help="the two wrdata files, in either order")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    args = parser.parse_args(argv)
    try:
        result_tian, result_middlebrook = measure(*args.runs)
    except LoopGainError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    prefix = args.prefix
    print(f"{prefix}pm_deg = {result_tian.phase_margin_deg:.3f}")
    print(f"{prefix}unity_mhz = {result_tian.unity_hz / 1e6:.4f}")
    print(f"{prefix}dc_gain_db = {result_tian.dc_gain_db:.3f}")
    print(f"{prefix}pm_middlebrook_deg = {result_middlebrook.phase_margin_deg:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
