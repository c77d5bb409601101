# ----------------------------------------------------------------------------
# spice.py -- batch ngspice runs for scripted benches
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = PDK / "libs.tech/ngspice/osdi"
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FATAL = re.compile(r"^(error|.*\bfatal\b|.*simulation interrupted|.*timestep too small)", re.I)


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def prepare(deck_text, workdir, name):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # the compiled models must be loaded before the netlist is parsed
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {OSDI / model}" for model in OSDI_MODELS]
    (workdir / ".spiceinit").write_text("\n".join(init) + "\n")

    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    return deck


def check(deck, returncode, log):
    (deck.parent / f"{deck.stem}.log").write_text(log)
    if returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {returncode}; see {deck.stem}.log")
    for line in log.splitlines():
        if FATAL.match(line.strip()):
            raise SpiceError(f"{deck}: {line.strip()}")
    return log


def run(deck_text, workdir, name="run", timeout=1800):
    """Writes NAME.sp in workdir, runs it, and returns the log text."""
    deck = prepare(deck_text, workdir, name)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                            text=True, timeout=timeout)
    return check(deck, result.returncode, result.stdout + result.stderr)


def run_parallel(jobs, workdir, timeout=3600):
    """Runs {folder name: deck text} at once, one ngspice each, in workdir/NAME."""
    started = []
    for name, text in jobs.items():
        deck = prepare(text, pathlib.Path(workdir) / name, name)
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        started.append((deck, process))
    logs = {}
    errors = []
    for deck, process in started:
        try:
            output, _ = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            errors.append(f"{deck}: timed out after {timeout} s")
            continue
        try:
            logs[deck.stem] = check(deck, process.returncode, output)
        except SpiceError as error:
            errors.append(str(error))
    if errors:
        raise SpiceError("; ".join(errors))
    return logs


def bench_main(name, main):
    """Runs a bench's main(); any failure prints one line naming the bench and exits 1.
    Every project error (SpiceError, LoopGainError) is a RuntimeError."""
    try:
        code = main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        code = 1
    sys.exit(code)
