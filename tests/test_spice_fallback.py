# ----------------------------------------------------------------------------
# test_spice_fallback.py -- rerun of a deck whose time step collapsed
# ----------------------------------------------------------------------------
import re

import pytest

from revmac import spice


def fake_run(outcomes, tmp_path):
    """A stand-in for spice.run that writes each outcome's log in turn."""
    calls = []

    def run(text, workdir, name, timeout=None, progress=None):
        calls.append(text)
        run.timeouts.append(timeout)
        log = outcomes[len(calls) - 1]
        (tmp_path / f"{name}.log").write_text(log)
        if log != "ok":
            raise spice.SpiceError(log)
        return log
    run.timeouts = []
    return run, calls


def deck(max_step_ns=5):
    return f"tran 1n 100n 0 {max_step_ns}n"


def test_collapse_then_pass(tmp_path, monkeypatch):
    run, calls = fake_run(["doAnalyses: TRAN: Timestep too small", "ok"], tmp_path)
    monkeypatch.setattr(spice, "run", run)
    assert spice.run_options(deck, tmp_path, "power", [{}, {"max_step_ns": 2}]) == "ok"
    assert calls == ["tran 1n 100n 0 5n", "tran 1n 100n 0 2n"]
    # the collapsed run's log is kept under its own name
    assert "Timestep too small" in (tmp_path / "power.collapsed0.log").read_text()
    assert (tmp_path / "power.log").read_text() == "ok"


def test_time_out_reaches_every_run(tmp_path, monkeypatch):
    run, calls = fake_run(["timestep too small", "ok"], tmp_path)
    monkeypatch.setattr(spice, "run", run)
    spice.run_options(deck, tmp_path, "power", [{}, {"max_step_ns": 2}], timeout=5700)
    assert run.timeouts == [5700, 5700]


def test_other_error_is_not_retried(tmp_path, monkeypatch):
    run, calls = fake_run(["Error: unknown model", "ok"], tmp_path)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError):
        spice.run_options(deck, tmp_path, "power", [{}, {"max_step_ns": 2}])
    assert len(calls) == 1


def test_collapse_in_last_variant_fails(tmp_path, monkeypatch):
    run, calls = fake_run(["timestep too small", "timestep too small"], tmp_path)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError):
        spice.run_options(deck, tmp_path, "power", [{}, {"max_step_ns": 2}])
    assert len(calls) == 2


def test_progress_lines_pass_as_they_come(tmp_path, capsys):
    text = ("progress\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho column_host: trim 8 code 16\n"
            "echo other\n.endc\n.end\n")
    log = spice.run(text, tmp_path, "echo", progress=re.compile(r"^column_host: "))
    assert "other" in log
    assert capsys.readouterr().err == "column_host: trim 8 code 16\n"


def test_run_past_its_time_out_fails(tmp_path):
    text = "endless\nr1 a 0 1k\nv1 a 0 1\n.control\nlet n = 0\nwhile n < 1\nend\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="time-out"):
        spice.run(text, tmp_path, "endless", timeout=2)


def test_stop_condition_ends_a_transient(tmp_path):
    """A transient ended by the deck's own stop condition passes; one interrupted
    without it fails."""
    text = ("stop\nv1 a 0 pwl(0 0 10n 1)\nr1 a 0 1k\n.control\nstop when v(a) > 0.5\n"
            "tran 0.1n 20n\necho done\n.endc\n.end\n")
    assert "done" in spice.run(text, tmp_path, "stop")
    log = "Circuit: stop\ntran simulation interrupted\n"
    with pytest.raises(spice.SpiceError, match="interrupted"):
        spice.check(tmp_path / "stop.sp", 0, log)


def test_stop_numbered_past_nine_ends_a_transient(tmp_path):
    """From its tenth save or stop on, ngspice prints the stop's number with no space
    before the colon; that transient passes too."""
    saves = " ".join(f"v(n{index})" for index in range(12))
    nodes = "\n".join(f"r{index} a n{index} 1k\nc{index} n{index} 0 1p" for index in range(12))
    text = (f"stop\nv1 a 0 pwl(0 0 10n 1)\n{nodes}\n.control\nsave {saves} v(a)\n"
            "stop when v(a) > 0.5\ntran 0.1n 20n\necho done\n.endc\n.end\n")
    assert "done" in spice.run(text, tmp_path, "stop")
