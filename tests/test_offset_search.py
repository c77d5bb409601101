# ----------------------------------------------------------------------------
# test_offset_search.py -- windowed bisection of the offset deck
# ----------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches/offset.sp"
VDD = 1.2


def full_search(threshold, step):
    """The deck's figures from a bisection over the full ranges, 8 and 7 halvings."""
    def bisect(lo, hi, halvings, level):
        for _ in range(halvings):
            mid = (lo + hi) / 2
            if mid > level:
                hi = mid
            else:
                lo = mid
        return (lo + hi) / 2

    untrimmed = bisect(6.0, 9.0, 8, threshold)
    trimmed = bisect(untrimmed - 1.6, untrimmed - 0.4, 7, threshold - 7 * step)
    return untrimmed - 7.5, (untrimmed - trimmed) / 7


def run_search(tmp_path, threshold, step):
    """The deck's control block on a comparator stand-in that switches at a set level."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    assert "tran 0.2n 232n" in control
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join([
        "offset search on a stand-in",
        f".param level=7.5 tcode=8 vdd={VDD} threshold={threshold} step={step}",
        "vdd  vdd  0 {vdd}",
        "bdec dec  0 v = { level > threshold - (tcode - 8)*step ? vdd : 0 }",
        "rdec dec  0 1k",
        "vline line 0 0.26",
        "vvcm vcm  0 0.258",
        "vout out  0 pwl(0 0.26 100n 0.5)",
        "vref vref 0 0.55",
        control.replace("tran 0.2n 232n", "tran 2n 232n"),
        ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    probes = len(re.findall(r"^d\s+=", log, re.M))
    return float(figures["offset_lsb"]), float(figures["trim_step_lsb"]), probes


@pytest.mark.parametrize("threshold, step, probes", [
    (7.30, 0.140, 9),      # both levels inside their windows
    (7.126, 0.140, 10),    # untrimmed level in the window's lowest cell
    (6.90, 0.140, 18),     # below the untrimmed window
    (8.20, 0.125, 26),     # above the first window, trim step below the second
    (9.50, 0.140, 26),     # past the full range, which the result stops at
])
def test_window_gives_full_search(tmp_path, threshold, step, probes):
    offset, trim_step, count = run_search(tmp_path, threshold, step)
    expected_offset, expected_step = full_search(threshold, step)
    assert offset == pytest.approx(expected_offset, abs=1e-5)
    assert trim_step == pytest.approx(expected_step, abs=1e-5)
    assert count == probes
