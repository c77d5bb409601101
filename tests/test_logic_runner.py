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

FINISH = "benches/logic/revmac_ctrl_tb.sv:443: $finish called at 12396750000 (1ps)"


def test_known_figures():
    figures, misses = bench.parse(f"failures = 0\nconversions = 10601\n{FINISH}\n")
    assert figures == {"failures": 0, "conversions": 10601}
    assert misses == []


def test_miss_lines_are_notes():
    output = ("miss: DONE missing after a result at 96625.0 ns\n"
              "miss: CODE 9, expected 8 at 97625.0 ns\n"
              "failures = 3\nconversions = 10601\n")
    figures, misses = bench.parse(output)
    assert figures["failures"] == 3
    assert len(misses) == 2


@pytest.mark.parametrize("output", [
    "failures = 0\n",
    "conversions = 10601\n",
    "failures = none\nconversions = 10601\n",
    "failures = 0\nconversions = 10601\nconversions = 10601\n",
    "failures = 0\nconversions = 10601\nFATAL: revmac_ctrl_tb: no end after 100 ms\n",
    "miss: READY fell without PD or RST_N at 10.0 ns\nfailures = 0\nconversions = 10601\n",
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
