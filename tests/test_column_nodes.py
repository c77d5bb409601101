# ----------------------------------------------------------------------------
# test_column_nodes.py -- latch node names of the schematic and extracted array
# ----------------------------------------------------------------------------
import pytest

from revmac import column

SCHEMATIC = """.subckt revmac_array il0 line out vref vdd vss
xc0 wl0 bl blb il0 bp0 vref vdd vss revmac_bitcell
.ends revmac_array
"""
EXTRACTED = """.subckt revmac_array il0 line out vref vdd vss
X1 xc0_q wl0 bl vss sg13_lv_nmos w=0.15u l=0.13u
X75 xc0_qb xc0_q vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_schematic_names(tmp_path):
    nodes = column.latch_nodes(write(tmp_path, SCHEMATIC))
    assert nodes[0] == ("xcol.xarray.xc0.q", "xcol.xarray.xc0.qb")
    assert nodes[15] == ("xcol.xarray.xc15.q", "xcol.xarray.xc15.qb")


def test_extracted_names(tmp_path):
    nodes = column.latch_nodes(write(tmp_path, EXTRACTED), prefix="xarray")
    assert nodes[3] == ("xarray.xc3_q", "xarray.xc3_qb")


def test_weight_ic_sides(tmp_path):
    lines = column.weight_ic(0x0002, write(tmp_path, SCHEMATIC)).splitlines()
    assert lines[0] == ".ic v(xcol.xarray.xc0.q)=0 v(xcol.xarray.xc0.qb)={vdd}"
    assert lines[1] == ".ic v(xcol.xarray.xc1.q)={vdd} v(xcol.xarray.xc1.qb)=0"


def test_no_array_fails(tmp_path):
    with pytest.raises(RuntimeError):
        column.latch_nodes(write(tmp_path, "* garbled\n.subckt other a b\n.ends\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        column.latch_nodes(tmp_path / "absent.spice")
