# ----------------------------------------------------------------------------
# icarus.py -- Icarus runs of the SystemVerilog testbenches
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys
import tempfile

TIMEOUT_S = 300
FINISH = re.compile(r"^\S+: \$finish called at .*$")


class IcarusError(RuntimeError):
    """A testbench that did not compile, did not finish or printed an unknown line."""


def _run(command, workdir, timeout_s):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout_s,
                              cwd=workdir)
    except FileNotFoundError as error:
        raise IcarusError(f"{error.filename} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise IcarusError(f"{pathlib.Path(command[0]).name} ran out of its {timeout_s} s") from error


def _simulate(sources, workdir, name, parameters, plusargs, timeout_s):
    binary = workdir / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-P{parameter}={value}" for parameter, value in parameters.items()]
    command += [str(source) for source in sources]
    build = _run(command, workdir, timeout_s)
    if build.returncode != 0:
        raise IcarusError(f"iverilog exited {build.returncode}:\n{build.stdout}{build.stderr}")

    run = _run(["vvp", "-n", str(binary)] + list(plusargs), workdir, timeout_s)
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.stderr:
        print(run.stderr, end="", file=sys.stderr)
    if run.returncode != 0:
        raise IcarusError(f"vvp exited {run.returncode}:\n{run.stdout[-2000:]}")
    return run.stdout


def simulate(sources, workdir=None, name="testbench", parameters=None, plusargs=(),
             timeout_s=TIMEOUT_S):
    """Standard output of one run of sources, compiled with -g2012. Parameters are
    {"top.NAME": value} overrides. Without a workdir the binary and the log
    NAME.log go to a temporary folder."""
    parameters = parameters or {}
    if workdir is not None:
        return _simulate(sources, pathlib.Path(workdir), name, parameters, plusargs, timeout_s)
    with tempfile.TemporaryDirectory() as work:
        return _simulate(sources, pathlib.Path(work), name, parameters, plusargs, timeout_s)


def split(stdout, figure, notes=(), names=()):
    """({key: match}, note lines) of a testbench's output. A line matching figure
    is a figure keyed by its first group, a line matching one of notes or
    Icarus's note on $finish is a note, and any other line fails, as do a
    repeated key and a key of names that is missing."""
    figures = {}
    kept = []
    unknown = []
    for line in (line.strip() for line in stdout.splitlines()):
        if not line:
            continue
        match = figure.match(line)
        if match:
            if match.group(1) in figures:
                raise IcarusError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = match
        elif any(note.match(line) for note in notes) or FINISH.match(line):
            kept.append(line)
        else:
            unknown.append(line)

    if unknown:
        raise IcarusError(f"the testbench printed {unknown[:5]}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise IcarusError(f"the testbench did not print {', '.join(missing)}")
    return figures, kept


def counts(figures):
    """{name: int} of figures whose second group is a count."""
    return {name: int(match.group(2)) for name, match in figures.items()}
