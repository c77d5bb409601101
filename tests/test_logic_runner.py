# ----------------------------------------------------------------------------
# test_logic_runner.py -- output parsing of the logic bench runner
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import subprocess

import pytest

from revmac import icarus

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FINISH = "benches/logic/revmac_ctrl_tb.sv:772: $finish called at 76117000000 (1ps)"
FIGURES = "failures = 0\nconversions = 12105\nmultibit_operations = 11401\n"


def test_known_figures():
    figures, misses = bench.parse(f"{FIGURES}{FINISH}\n")
    assert figures == {"failures": 0, "conversions": 12105, "multibit_operations": 11401}
    assert misses == []


def test_figures_in_any_order():
    figures, _ = bench.parse("multibit_operations = 7\nconversions = 3\nfailures = 1\n"
                             "miss: XNEXT without a plane to come at 10.0 ns\n")
    assert figures == {"failures": 1, "conversions": 3, "multibit_operations": 7}


def test_miss_lines_are_notes():
    output = ("miss: DONE missing after a result at 96625.0 ns\n"
              "miss: SUM 16 at DONE, planes give 24 at 12397625.0 ns\n"
              "failures = 3\nconversions = 12105\nmultibit_operations = 11401\n")
    figures, misses = bench.parse(output)
    assert figures["failures"] == 3
    assert len(misses) == 2


@pytest.mark.parametrize("output", [
    "failures = 0\nconversions = 12105\n",
    "failures = 0\nmultibit_operations = 11401\n",
    "conversions = 12105\nmultibit_operations = 11401\n",
    "failures = none\nconversions = 12105\nmultibit_operations = 11401\n",
    "failures = 0\nconversions = 12105\nmultibit_operations = -5\n",
    "failures = 0\nconversions = 12105\nmultibit_operations = 11401 planes\n",
    "failures = 0\nconversions = 12105\nmultibit_operations =\n",
    FIGURES + "conversions = 12105\n",
    FIGURES + "multibit_operations = 11401\n",
    FIGURES + "multibit_operations = 0\n",
    FIGURES + "FATAL: revmac_ctrl_tb: no end after 200 ms\n",
    "miss: READY fell without PD or RST_N at 10.0 ns\n" + FIGURES,
    "",
])
def test_bad_output_fails(output):
    with pytest.raises(icarus.IcarusError):
        bench.parse(output)


def test_time_out_fails(monkeypatch):
    def stalled(command, **options):
        raise subprocess.TimeoutExpired(command, options.get("timeout"))

    monkeypatch.setattr(icarus.subprocess, "run", stalled)
    assert bench.main() == 1
