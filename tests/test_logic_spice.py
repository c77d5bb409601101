# ----------------------------------------------------------------------------
# test_logic_spice.py -- kit-cell wrapper of the synthesized logic
# ----------------------------------------------------------------------------
import pytest

from revmac.ports import INPUTS, OUTPUTS, bits
from tools import logic_spice


def yosys_netlist(path, outputs):
    """One buffer from clk to each named output, as write_spice prints it."""
    lines = [f"X{index} {name} clk sg13g2_buf_1" for index, name in enumerate(outputs)]
    path.write_text("\n".join([".subckt revmac_ctrl"] + lines + [".ends", ""]))
    return path


def test_every_output_driven(tmp_path):
    source = yosys_netlist(tmp_path / "logic.yosys.spice", bits(OUTPUTS))
    target = tmp_path / "cells.spice"
    logic_spice.main(source, target)
    text = target.read_text()
    assert f".subckt revmac_ctrl_cells {' '.join(bits(INPUTS) + bits(OUTPUTS))} vdd vss" in text
    assert "X0 rst clk vdd vss sg13g2_buf_1" in text


def test_undriven_output_fails(tmp_path):
    # READY as a bare assignment from rst_n leaves no cell on it
    source = yosys_netlist(tmp_path / "logic.yosys.spice",
                           [name for name in bits(OUTPUTS) if name != "ready"])
    with pytest.raises(SystemExit, match="no cell drives ready"):
        logic_spice.main(source, tmp_path / "cells.spice")
