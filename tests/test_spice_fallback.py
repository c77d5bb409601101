# ----------------------------------------------------------------------------
# test_spice_fallback.py -- rerun of a deck whose time step collapsed
# ----------------------------------------------------------------------------
import pytest

from revmac import spice


def fake_run(outcomes, tmp_path):
    """A stand-in for spice.run that writes each outcome's log in turn."""
    calls = []

    def run(text, workdir, name):
        calls.append(text)
        log = outcomes[len(calls) - 1]
        (tmp_path / f"{name}.log").write_text(log)
        if log != "ok":
            raise spice.SpiceError(log)
        return log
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
