# ----------------------------------------------------------------------------
# spice.py -- batch ngspice runs for scripted benches
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys
import threading

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = PDK / "libs.tech/ngspice/osdi"
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# "error" as a whole word, so that figures such as error_code8 are not taken for one
FATAL = re.compile(r"^(error\b|.*\bfatal\b|.*simulation interrupted|.*timestep too small)", re.I)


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


# a transient that a "stop when" condition of the deck ended on purpose
# ngspice drops the space before the colon from stop number 10 on
STOPPED = re.compile(r"^\d+\s*: condition met: stop\s+when ")


def check(deck, returncode, log):
    (deck.parent / f"{deck.stem}.log").write_text(log)
    if returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {returncode}; see {deck.stem}.log")
    stopped = False
    for line in (line.strip() for line in log.splitlines()):
        if STOPPED.match(line):
            stopped = True
        elif stopped and line == "tran simulation interrupted":
            stopped = False
        elif FATAL.match(line):
            raise SpiceError(f"{deck}: {line}")
    return log


def run(deck_text, workdir, name="run", timeout=3600, progress=None):
    """Writes NAME.sp in workdir, runs it, and returns the log text. Lines that
    match the pattern progress are passed to stderr as they come."""
    deck = prepare(deck_text, workdir, name)
    lines = []
    killed = []
    # line-buffered, so that the progress lines of Icarus inside d_cosim come as they are printed
    command = ["stdbuf", "-oL", "ngspice", "-b", deck.name]
    with subprocess.Popen(command, cwd=deck.parent, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as process:
        timer = threading.Timer(timeout, lambda: killed.append(process.kill()))
        timer.start()
        try:
            for line in process.stdout:
                lines.append(line)
                if progress is not None and progress.match(line):
                    print(line.rstrip(), file=sys.stderr, flush=True)
            returncode = process.wait()
        finally:
            timer.cancel()
    if killed:
        (deck.parent / f"{deck.stem}.log").write_text("".join(lines))
        raise SpiceError(f"{deck}: no result within the time-out of {timeout} s")
    return check(deck, returncode, "".join(lines))


COLLAPSE = re.compile(r"timestep too small", re.I)


def run_options(make_deck, workdir, name, variants, progress=None, timeout=3600):
    """Runs make_deck(**variant) for each of variants in turn until the step no
    longer collapses ("timestep too small"), and returns the log text. Any other
    failure, or a collapse in the last variant, raises SpiceError."""
    for index, variant in enumerate(variants):
        try:
            return run(make_deck(**variant), workdir, name, timeout=timeout, progress=progress)
        except SpiceError:
            log = pathlib.Path(workdir) / f"{name}.log"
            last = index == len(variants) - 1
            if last or not (log.exists() and COLLAPSE.search(log.read_text())):
                raise
            # the collapsed run's log stays beside the next run's
            log.rename(log.with_name(f"{name}.collapsed{index}.log"))
            print(f"{name}: the step collapsed with {variant or 'the defaults'}, "
                  f"run again with {variants[index + 1]}", file=sys.stderr)


def bench_main(name, main):
    """Runs a bench's main(); any failure prints one line naming the bench and exits 1.
    Every project error (SpiceError, LoopGainError) is a RuntimeError."""
    try:
        code = main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        code = 1
    sys.exit(code)
