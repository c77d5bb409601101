# ----------------------------------------------------------------------------
# test_icarus.py -- Icarus runner of the logic benches
# ----------------------------------------------------------------------------
import re

import pytest

from revmac import icarus

FIGURE = re.compile(r"^(checks|misses) = (\d+)$")
NOTE = re.compile(r"^note: .*$")
NAMES = ("checks", "misses")


def write_source(tmp_path, body):
    source = tmp_path / "answer_tb.sv"
    source.write_text("`timescale 1ns / 1ps\nmodule answer_tb;\n    parameter int N = 6;\n"
                      f"    initial begin\n{body}\n        $finish;\n    end\nendmodule\n")
    return [source]


def run(tmp_path, body, parameters=None):
    stdout = icarus.simulate(write_source(tmp_path, body), tmp_path, "answer_tb", parameters)
    return icarus.split(stdout, FIGURE, [NOTE], NAMES)


# ---------------------------------------------------------------- known answer
def test_known_answer(tmp_path):
    figures, notes = run(tmp_path, '        $display("note: start");\n'
                                   '        $display("checks = %0d", N * 7);\n'
                                   '        $display("misses = 0");',
                         {"answer_tb.N": 6})
    assert icarus.counts(figures) == {"checks": 42, "misses": 0}
    assert notes[0] == "note: start"
    assert (tmp_path / "answer_tb.log").is_file()


# ---------------------------------------------------------------- failures
def test_unknown_line_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="READY"):
        run(tmp_path, '        $display("checks = 3");\n'
                      '        $display("READY did not rise");\n'
                      '        $display("misses = 0");')


def test_missing_figure_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="misses"):
        run(tmp_path, '        $display("checks = 3");')


def test_repeated_figure_fails():
    with pytest.raises(icarus.IcarusError, match="twice"):
        icarus.split("checks = 3\nchecks = 3\nmisses = 0\n", FIGURE, [NOTE], NAMES)


def test_compile_error_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="iverilog"):
        run(tmp_path, '        $display("checks = %0d", undeclared);')


def test_fatal_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="vvp exited"):
        run(tmp_path, '        $fatal(1, "answer_tb: stop");')
