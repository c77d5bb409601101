# ----------------------------------------------------------------------------
# test_column_trim.py -- trim window of the column bench
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("column_bench", ROOT / "benches/column.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

WANTED = 16


def sweep(low, high):
    """Codes of level 8 at every trim code for a window from low to high."""
    return {code: 15 if code < low else 17 if code > high else WANTED for code in range(16)}


def test_full_sweep_window():
    assert bench.trim_window(sweep(5, 11), WANTED) == (5, 11)


@pytest.mark.parametrize("low, high", [(5, 11), (6, 10), (0, 6), (9, 15), (4, 5)])
def test_two_stages_find_the_full_window(low, high):
    codes = sweep(low, high)
    found = {code: codes[code] for code in range(0, 16, 2)}
    found.update({code: codes[code] for code in bench.edge_codes(found, WANTED)})
    assert bench.trim_window(found, WANTED) == (low, high)


def test_odd_only_window_converts_every_odd_code():
    codes = sweep(7, 7)
    found = {code: codes[code] for code in range(0, 16, 2)}
    assert bench.edge_codes(found, WANTED) == list(range(1, 16, 2))
    found.update({code: codes[code] for code in bench.edge_codes(found, WANTED)})
    assert bench.trim_window(found, WANTED) == (7, 7)


def test_wider_of_two_runs_in_both_orders():
    first = {0: 16, 1: 16, 2: 15, 3: 16, 4: 16, 5: 16, 6: 17}
    second = {0: 16, 1: 16, 2: 16, 3: 15, 4: 16, 5: 16, 6: 17}
    assert bench.trim_window(first, WANTED) == (3, 5)
    assert bench.trim_window(second, WANTED) == (0, 2)


def test_no_code_decodes_fails():
    with pytest.raises(RuntimeError):
        bench.trim_window({code: 15 for code in range(16)}, WANTED)


def test_collapsed_decks_run_the_fallbacks_in_turn(tmp_path, monkeypatch):
    """A deck that collapses twice runs with the 2 ns step, then at reltol 1e-4,
    and each of those two runs counts in fallback_runs."""
    texts = []

    def run(text, workdir, name):
        texts.append(text)
        pathlib.Path(workdir).mkdir(parents=True, exist_ok=True)
        log = "doAnalyses: TRAN: Timestep too small" if len(texts) < 3 else "ok"
        (pathlib.Path(workdir) / f"{name}.log").write_text(log)
        if log != "ok":
            raise bench.spice.SpiceError(log)
        return log

    def make_deck(options=bench.column.OPTIONS, max_step_ns=5):
        return f".option {options}\ntran 1n 100n 0 {max_step_ns}n"

    monkeypatch.setattr(bench.spice, "run", run)
    fallbacks = []
    assert bench.run_deck("trim", make_deck, tmp_path, fallbacks) == "ok"
    assert texts == [".option method=gear reltol=1e-3 klu\ntran 1n 100n 0 5n",
                     ".option method=gear reltol=1e-3 klu\ntran 1n 100n 0 2n",
                     ".option method=gear reltol=1e-4 klu\ntran 1n 100n 0 2n"]
    assert fallbacks == ["trim", "trim"]
