# ----------------------------------------------------------------------------
# test_column_host.py -- the column bench's host on a stand-in column
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("column_bench", ROOT / "benches/column.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TRIAL_WORD = bench.inputs_for(bench.FIRST_WEIGHTS, bench.TRIM_LEVEL)


def host_lines(tmp_path, low, high):
    """The host's lines over the bench's own plan, with a stand-in column whose
    level 8 decodes at TRIM codes low to high."""
    binary = tmp_path / "standin.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "column_host_standin",
                    f"-Pcolumn_host_standin.LOW={low}", f"-Pcolumn_host_standin.HIGH={high}",
                    f"-Pcolumn_host_standin.TRIAL_WORD={TRIAL_WORD}",
                    f"-Pcolumn_host_standin.WEIGHTS={bench.FIRST_WEIGHTS}", "-o", str(binary),
                    str(ROOT / "tests/cases/column_host_standin.sv"),
                    str(ROOT / "benches/cosim/column_host.sv"), str(ROOT / "rtl/revmac_ctrl.sv")],
                   check=True)
    (tmp_path / "plan.hex").write_text(bench.plan_hex(bench.plan()))
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, check=True)
    return bench.HOST.findall(result.stdout)


def codes_of(lines):
    return [int(line.split()[-1]) for line in lines if bench.HOST_TRIM.match(line)
            or bench.HOST_LEVEL.match(line)]


@pytest.mark.parametrize("low, high, trim", [(5, 11, 8), (4, 9, 7), (0, 3, 2), (12, 15, 14),
                                             (7, 7, 7), (0, 15, 8)])
def test_search_centres_the_window_and_converts_every_level(tmp_path, low, high, trim):
    lines = host_lines(tmp_path, low, high)
    trials, window, levels = bench.read_host(lines, codes_of(lines))
    assert window == (low, high, trim)
    assert bench.check_window(trials, window) == (low, high, trim)
    assert len(trials) <= bench.TRIM_TRIALS
    assert levels == [(level, level + 8) for level in bench.LOW_LEVELS + bench.HIGH_LEVELS]
    assert lines[-1] == "plan done"


def test_empty_window_stops_the_host(tmp_path):
    lines = host_lines(tmp_path, 9, 8)
    assert lines[-1] == "no trim code decodes level 8"
    with pytest.raises(RuntimeError, match="no trim code"):
        bench.read_host(lines, codes_of(lines))
