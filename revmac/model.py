# ----------------------------------------------------------------------------
# model.py -- block-run measurements for the column model
# ----------------------------------------------------------------------------
import math
import pathlib
import re

import numpy as np

from revmac import icarus

LEVELS = 17
FIRST_CODE = 8
TRIM_CODES = 16
TRIM_MID = 8

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MODEL_LINE = re.compile(r"^level (\d+) code (\S+) out_p (\S+) out_n (\S+)$")
MULTIBIT_NAMES = ("multibit_operations", "sum_errors", "sum_worst_error")
MULTIBIT_FIGURE = re.compile(r"^(multibit_operations|sum_errors|sum_worst_error) = (\d+)$")
MULTIBIT_MISS = re.compile(r"^miss: operation \d+ of \d+ planes \S.*$")

# ---------------------------------------------------------------- settling windows
# The select edge kicks OUT by a few mV within the first nanoseconds, so the slew
# is the steepest rise between tenths of the step and not the peak of dOUT/dt.
SLEW_BANDS = 10
# The tail is fitted where dOUT/dt has fallen from a quarter to a hundredth of the
# slew. Below that the OUT droop of a few tenths of a mV takes over.
TAIL_START = 0.25
TAIL_STOP = 0.01
MIN_TAIL_POINTS = 8


class ModelError(RuntimeError):
    """A block run or model run that cannot be read or measured."""


# ---------------------------------------------------------------- reading
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text} is not finite")
    return value


def read_figures(text, names, source="log"):
    """The values of names from "name = number" lines; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), f"{source}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no figure {', '.join(missing)}")
    return found


def read_waveform(path):
    """Time in ns and value from a two-column wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = []
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number_}: {len(fields)} fields, expected 2")
        rows.append([number(field, f"{path}:{number_}") for field in fields])
    if len(rows) < 3:
        raise ModelError(f"{path}: {len(rows)} points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: time does not rise")
    return data[:, 0] * 1e9, data[:, 1]


def thresholds(figures):
    """{code: error_lsb} of trial codes 8 to 24 from the thresholds deck's figures."""
    return {code: figures[f"error_code{code}"] for code in range(FIRST_CODE, FIRST_CODE + LEVELS)}


def threshold_names():
    return [f"error_code{code}" for code in range(FIRST_CODE, FIRST_CODE + LEVELS)]


def read_model_levels(text):
    """{level: (code, out_p_v, out_n_v)} from model_tb; every level must be there once."""
    levels = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line.strip())
        if not match:
            continue
        level = int(match.group(1))
        code = match.group(2)
        if not code.isdigit():
            raise ModelError(f"model_tb: level {level} gave code {code}")
        if level in levels:
            raise ModelError(f"model_tb: level {level} twice")
        levels[level] = (int(code), number(match.group(3), f"model_tb: level {level} out_p"),
                         number(match.group(4), f"model_tb: level {level} out_n"))
    missing = [level for level in range(LEVELS) if level not in levels]
    if missing:
        raise ModelError(f"model_tb: no result for levels {missing}")
    return levels


def read_multibit(text, operations):
    """({figure: count}, miss lines) of multibit_tb, which must have checked
    exactly operations. Any line that is neither a figure nor a miss fails, as
    do a missing or repeated figure."""
    figures, misses = icarus.split(text, MULTIBIT_FIGURE, [MULTIBIT_MISS], MULTIBIT_NAMES)
    figures = icarus.counts(figures)
    misses = [line for line in misses if MULTIBIT_MISS.match(line)]
    if figures["multibit_operations"] != operations:
        raise ModelError(f"multibit_tb: {figures['multibit_operations']} of {operations} "
                         "operations checked")
    if figures["sum_errors"] > operations:
        raise ModelError(f"multibit_tb: {figures['sum_errors']} errors in {operations} operations")
    if (figures["sum_errors"] == 0) != (figures["sum_worst_error"] == 0):
        raise ModelError(f"multibit_tb: {figures['sum_errors']} errors with a worst error of "
                         f"{figures['sum_worst_error']}")
    if len(misses) > figures["sum_errors"] or (figures["sum_errors"] > 0 and not misses):
        raise ModelError(f"multibit_tb: {len(misses)} miss lines for {figures['sum_errors']} errors")
    return figures, misses


# ---------------------------------------------------------------- settling
def crossing(time_ns, value, level):
    """First time where value reaches level, interpolated."""
    above = np.nonzero(value >= level)[0]
    if above.size == 0:
        raise ModelError(f"the step never reaches {level:.4g} V")
    index = above[0]
    if index == 0:
        return time_ns[0]
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time_ns[index - 1] + fraction * (time_ns[index] - time_ns[index - 1])


def settling(time_ns, out_v, edge_ns, end_ns):
    """(slew V/ns, time constant ns) of a rising step of OUT from edge_ns to end_ns."""
    window = (time_ns >= edge_ns) & (time_ns <= end_ns)
    time_ns, out_v = time_ns[window], out_v[window]
    if time_ns.size < MIN_TAIL_POINTS:
        raise ModelError(f"{time_ns.size} points from {edge_ns} to {end_ns} ns")
    start, final = out_v[0], out_v[-1]
    step = final - start
    if step <= 0:
        raise ModelError(f"OUT falls by {-step:.4g} V over the step")

    # slew
    levels = start + step * np.arange(1, SLEW_BANDS) / SLEW_BANDS
    times = np.array([crossing(time_ns, out_v, level) for level in levels])
    rises = np.diff(times)
    if np.any(rises <= 0):
        raise ModelError("OUT crosses tenths of its step out of order")
    slew = float(np.max(step / SLEW_BANDS / rises))
    middle = times[len(times) // 2]

    # exponential tail
    rate = np.gradient(out_v, time_ns)
    after = time_ns > middle
    below = np.nonzero(after & (rate < TAIL_START * slew))[0]
    if below.size == 0:
        raise ModelError("OUT still slews at the end of the window")
    tail = np.zeros_like(after)
    tail[below[0]:] = True
    tail &= rate > TAIL_STOP * slew
    if np.count_nonzero(tail) < MIN_TAIL_POINTS:
        raise ModelError(f"{np.count_nonzero(tail)} points in the settling tail")
    slope = np.polyfit(time_ns[tail], np.log(rate[tail]), 1)[0]
    if slope >= 0:
        raise ModelError("the settling tail does not decay")
    return slew, float(-1.0 / slope)


def final_value(time_ns, out_v, sample_ns, tau_ns):
    """OUT at sample_ns carried to the end of its exponential tail. A falling OUT
    there is droop, not settling, and is not carried."""
    rate = np.gradient(out_v, time_ns)
    value = np.interp(sample_ns, time_ns, out_v)
    return float(value + tau_ns * max(np.interp(sample_ns, time_ns, rate), 0.0))


# ---------------------------------------------------------------- trim and error
def trim_step(error_mid_lsb, error_other_lsb, other_code):
    """Shift of the switching point per trim code, with its sign, from two codes."""
    if other_code == TRIM_MID:
        raise ModelError("the trim step needs a second code")
    return (error_other_lsb - error_mid_lsb) / (other_code - TRIM_MID)


def centre_trim(amplifier_error_lsb, level8_offset_lsb, step_lsb):
    """Trim code that puts the two switching points of level 8 around its sample."""
    if abs(step_lsb) < 1e-3:
        raise ModelError(f"a trim step of {step_lsb:.4g} LSB cannot centre level 8")
    code = round(TRIM_MID + (amplifier_error_lsb - level8_offset_lsb) / step_lsb)
    return min(max(code, 0), TRIM_CODES - 1)


def max_error(transistor_v, model_v):
    """(largest |model - transistor| in mean steps of the transistor, its level)."""
    if len(transistor_v) != LEVELS or len(model_v) != LEVELS:
        raise ModelError(f"transfers of {len(transistor_v)} and {len(model_v)} levels")
    transistor_v = np.asarray(transistor_v, dtype=float)
    model_v = np.asarray(model_v, dtype=float)
    step = (transistor_v[-1] - transistor_v[0]) / (LEVELS - 1)
    if step <= 0:
        raise ModelError(f"the transistor transfer does not rise ({step:.4g} V a level)")
    errors = np.abs(model_v - transistor_v) / step
    level = int(np.argmax(errors))
    return float(errors[level]), level
