#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py -- column model from block runs against the transistor transfer
# ----------------------------------------------------------------------------
"""Measures the model's parameters at one corner in two block runs, runs
revmac_ctrl around model/revmac_column.sv in Icarus over the 17 levels, and
prints the largest distance of the model's OUT at the P sample from the
transistor transfer.

The step run is the transfer deck's circuit with two operations, level 0 and
level 16. The thresholds deck gives the switching points and, from a last
bisection at a second trim code, the trim step. The transfer deck runs with
the OUT samples of each level echoed after its own figures.

A last Icarus run, with the same parameters, thresholds and trim code, puts
multi-bit operations of one to eight planes back to back and counts those whose
SUM differs from the testbench's own sum. A single-plane operation must leave
SUM as it was.
"""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import make_transfer  # noqa: E402
from revmac import icarus, model, spice  # noqa: E402
from revmac.column import latch_nodes  # noqa: E402

LEVELS = model.LEVELS
ROWS = 16
# The thresholds deck's second trim code, and the half-width of its full window
# there. A trim step up to 0.35 LSB a code stays inside that window.
TRIM_CODE = 12
TRIM_WINDOW_LSB = 1.5
RTL = ["rtl/revmac_ctrl.sv", "model/revmac_column.sv", "benches/logic/model_tb.sv"]
MULTIBIT_RTL = ["rtl/revmac_ctrl.sv", "model/revmac_column.sv", "benches/logic/multibit_tb.sv"]
# A multiple of 64, so every group of operations between weight changes is whole.
# 8192 operations took 10 to 19 s of CPU in Icarus.
OPERATIONS = 8192


# ---------------------------------------------------------------- decks
def with_cells(text, header, netlist):
    """A project deck with the corner's header and cells after its title line."""
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def flat_latches(lines, netlist):
    """.ic lines of the schematic array renamed for the netlist's array."""
    text = "\n".join(lines)
    for row, (q, qb) in enumerate(latch_nodes(netlist, prefix="xarray")):
        text = text.replace(f"v(xarray.xc{row}.qb)", f"v({qb})")
        text = text.replace(f"v(xarray.xc{row}.q)", f"v({q})")
    return text


def step_deck(header, netlist):
    """Level 0, then level 16 with every weight 1."""
    inputs = [0x0000, (1 << ROWS) - 1]
    stop = make_transfer.START_NS + len(inputs) * make_transfer.OPERATION_NS
    samples = []
    for index, name in enumerate(("0", "16")):
        begin = make_transfer.START_NS + index * make_transfer.OPERATION_NS
        samples += [
            f"meas tran out_n{name} find v(out) at={begin + make_transfer.N_SAMPLE_NS:.1f}n",
            f"meas tran out_p{name} find v(out) at={begin + make_transfer.P_SAMPLE_NS:.1f}n",
            f'echo "out_n{name} = $&out_n{name}"',
            f'echo "out_p{name} = $&out_p{name}"',
        ]
    lines = [
        "revmac model step: level 0 and level 16 of the charge amplifier",
        f".include {header}",
        f".include {netlist}",
        "",
    ] + make_transfer.core(inputs, (1 << ROWS) - 1) + [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(out) v(line) v(rst) v(sel0) v(il0)",
        f"tran 0.1n {stop:.0f}n 0 0.5n uic",
    ] + samples + [
        "wrdata step.txt v(out)",
        "set wr_vecnames",
        "wrdata operation.txt v(out) v(line) v(rst) v(sel0) v(il0)",
        ".endc",
        ".end",
        "",
    ]
    return flat_latches(lines, netlist)


def transfer_deck(header, netlist):
    """The transfer deck with the N and P samples of every level echoed."""
    text = (ROOT / "benches/transfer.sp").read_text()
    body, found, tail = text.rpartition(".endc")
    if not found:
        raise model.ModelError("benches/transfer.sp has no .endc")
    echoes = [
        "",
        "* samples of each level",
        "let level = 0",
        f"repeat {LEVELS}",
        f"  let begin = {make_transfer.START_NS * 1e-9:g} + level*{make_transfer.OPERATION_NS * 1e-9:g}",
        f"  let t_n = begin + {make_transfer.N_SAMPLE_NS:g}n",
        f"  let t_p = begin + {make_transfer.P_SAMPLE_NS:g}n",
        "  meas tran sample_n find v(out) at=$&t_n",
        "  meas tran sample_p find v(out) at=$&t_p",
        '  echo "out_n_l$&level = $&sample_n"',
        '  echo "out_p_l$&level = $&sample_p"',
        "  let level = level + 1",
        "end",
        "",
    ]
    text = body + "\n".join(echoes) + found + tail
    return with_cells(flat_latches(text.splitlines(), netlist) + "\n", header, netlist)


# ---------------------------------------------------------------- model run
def overrides(top, parameters, trim):
    values = {f"{top}.{name.upper()}": repr(float(value)) for name, value in parameters.items()}
    values[f"{top}.TRIM"] = str(int(trim))
    return values


def run_model(workdir, parameters, trim):
    stdout = icarus.simulate([ROOT / path for path in RTL], workdir, "model_tb",
                             overrides("model_tb", parameters, trim),
                             [f"+thresholds={workdir / 'thresholds.txt'}"])
    icarus.split(stdout, model.MODEL_LINE, names=[str(level) for level in range(LEVELS)])
    return model.read_model_levels(stdout)


def run_multibit(workdir, parameters, trim):
    values = overrides("multibit_tb", parameters, trim)
    values["multibit_tb.OPERATIONS"] = str(OPERATIONS)
    stdout = icarus.simulate([ROOT / path for path in MULTIBIT_RTL], workdir, "multibit_tb",
                             values, [f"+thresholds={workdir / 'thresholds.txt'}"])
    return model.read_multibit(stdout, OPERATIONS)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])
    lsb = vref / 16

    # ------------------------------------------------------------ charge amplifier step
    names = ["out_n0", "out_p0", "out_n16", "out_p16"]
    log = spice.run(step_deck(header, netlist), workdir / "step", "step")
    step = model.read_figures(log, names, "step")
    time_ns, out_v = model.read_waveform(workdir / "step/step.txt")
    begin = make_transfer.START_NS + make_transfer.OPERATION_NS
    sample = begin + make_transfer.P_SAMPLE_NS
    # The tail is fitted up to the input-line return, so a loop that is still
    # settling at the P sample gets its time constant too.
    slew, tau = model.settling(time_ns, out_v, begin + make_transfer.INPUT_FALL_NS,
                               begin + make_transfer.INPUT_RETURN_NS - 1.0)

    # The model settles toward its step on its own, so the step is taken from the
    # settled level 16 and not from its P sample.
    settled = model.final_value(time_ns, out_v, sample, tau)
    offset_v = step["out_p0"] - step["out_n0"]
    parameters = {
        "vref_v": vref,
        "vcm_v": step["out_n0"],
        "step_v": (settled - step["out_n16"] - offset_v) / ROWS,
        "offset_v": offset_v,
        "tau_ns": tau,
        "slew_v_per_ns": slew,
    }

    # ------------------------------------------------------------ switching points
    text = with_cells((ROOT / "benches/thresholds.sp").read_text(), header, netlist)
    log = spice.run(text, workdir / "thresholds", "thresholds")
    figures = model.read_figures(log, model.threshold_names()
                                 + ["level8_offset_lsb", "worst_error_lsb", "trim_error_code16",
                                    "unresolved_decisions"], "thresholds")
    if figures["unresolved_decisions"] != 0:
        raise model.ModelError(f"{figures['unresolved_decisions']:.0f} comparator decisions "
                               "were still open when read")
    errors = model.thresholds(figures)
    (workdir / "thresholds.txt").write_text(
        "".join(f"{code} {error:.6f}\n" for code, error in errors.items()))

    shifted = figures["trim_error_code16"]
    if abs(shifted) > TRIM_WINDOW_LSB - 0.01:
        raise model.ModelError(f"the trim bisection ended at the edge of its window ({shifted:.3f} LSB)")
    parameters["trim_step_lsb"] = model.trim_step(errors[16], shifted, TRIM_CODE)

    # ------------------------------------------------------------ transistor transfer
    log = spice.run(transfer_deck(header, netlist), workdir / "transfer", "transfer")
    samples = model.read_figures(log, [f"out_p_l{level}" for level in range(LEVELS)], "transfer")
    transistor = [samples[f"out_p_l{level}"] for level in range(LEVELS)]

    # ------------------------------------------------------------ model
    amplifier_error = (parameters["offset_v"] + 8 * parameters["step_v"]) / lsb - 8
    trim = model.centre_trim(amplifier_error, figures["level8_offset_lsb"],
                             parameters["trim_step_lsb"])
    (workdir / "parameters.txt").write_text(
        "".join(f"{name} {value!r}\n" for name, value in parameters.items()) + f"trim {trim}\n")
    levels = run_model(workdir, parameters, trim)
    modelled = [levels[level][1] for level in range(LEVELS)]
    error, worst = model.max_error(transistor, modelled)
    wrong = [level for level in range(LEVELS) if levels[level][0] != level + model.FIRST_CODE]
    sums, misses = run_multibit(workdir, parameters, trim)

    # ------------------------------------------------------------ figures
    print(f"max_error_steps = {error:.4f}")
    print(f"max_error_level = {worst}")
    print(f"wrong_levels = {len(wrong)}")
    for level in range(LEVELS):
        print(f"out_transistor_l{level} = {transistor[level]:.6f}")
        print(f"out_model_l{level} = {modelled[level]:.6f}")
        print(f"code_l{level} = {levels[level][0]}")
    print(f"threshold_error_lsb = {figures['worst_error_lsb']:.4f}")
    print(f"level8_offset_lsb = {figures['level8_offset_lsb']:.4f}")
    print(f"trim_code = {trim}")
    for name in ("step_v", "offset_v", "vcm_v", "tau_ns", "slew_v_per_ns", "trim_step_lsb"):
        print(f"{name} = {parameters[name]:.6g}")
    for line in misses:
        print(line, file=sys.stderr)
    for name in model.MULTIBIT_NAMES:
        print(f"{name} = {sums[name]}")
    return 0


if __name__ == "__main__":
    spice.bench_main("model", main)
