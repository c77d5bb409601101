# ----------------------------------------------------------------------------
# test_routed_spice.py -- routed control as kit cells with wire load
# ----------------------------------------------------------------------------
import pytest

from revmac.ports import INPUTS, OUTPUTS, bits
from tools.routed_spice import NetlistError, convert

KIT = """\
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_buf_16 X A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def verilog_bits(ports):
    names = []
    for name, width in ports:
        names += [name] if width == 1 else [f"{name}[{index}]" for index in range(width)]
    return names


def routed(extra="", skip=(), replace=None):
    """Every output from one buffer on rst_n, a root clock buffer and one flip-flop
    on an escaped net, as the flow writes them."""
    declarations = []
    for kind, ports in (("input", INPUTS), ("output", OUTPUTS)):
        for name, width in ports:
            declarations.append(f" {kind} {name};" if width == 1
                                else f" {kind} [{width - 1}:0] {name};")
    cells = [" sg13g2_buf_16 clkbuf_0_clk (.X(clknet_0_clk),\n    .A(clk));",
             " sg13g2_dfrbpq_1 \\held[0]$_DFF_PN0_  (.RESET_B(rst_n),\n    .D(start),\n"
             "    .Q(\\held[0] ),\n    .CLK(clknet_0_clk));"]
    for index, name in enumerate(verilog_bits(OUTPUTS)):
        if name in skip:
            continue
        source = "\\held[0] " if index == 0 else "rst_n"
        cells.append(f" sg13g2_buf_1 output{index} (.X({name}),\n    .A({source}));")
    text = "\n".join(["module revmac_ctrl (clk);", *declarations, "", " wire clknet_0_clk;",
                      " wire \\held[0] ;", *cells, extra, "endmodule", ""])
    if replace:
        text = text.replace(*replace)
    return text


def spef(nets=None):
    nets = nets or {"clknet_0_clk": 0.25, "held\\[0\\]": 0.002, "sum[3]": 0.004}
    names = "\n".join(f"*{index + 1} {name}" for index, name in enumerate(nets))
    bodies = "\n".join(f"*D_NET *{index + 1} {cap}\n*CONN\n*END\n"
                       for index, cap in enumerate(nets.values()))
    return (f'*SPEF "ieee 1481-1999"\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n\n*NAME_MAP\n{names}\n\n'
            f"*PORTS\nclk I\n\n{bodies}")


def test_cells_ports_and_wire_load():
    text = convert(routed(), spef(), KIT)
    assert f".subckt revmac_ctrl_cells {' '.join(bits(INPUTS) + bits(OUTPUTS))} vdd vss" in text
    assert "Xclkbuf_0_clk n_clknet_0_clk clk vdd vss sg13g2_buf_16" in text
    # the kit's pin order, not the netlist's
    assert "Xheld_0___DFF_PN0_ n_held_0_ n_clknet_0_clk start rst_n vdd vss sg13g2_dfrbpq_1" in text
    assert "Xoutput0 rst n_held_0_ vdd vss sg13g2_buf_1" in text
    assert " n_clknet_0_clk vss 2.5000e-13" in text
    assert " n_held_0_ vss 2.0000e-15" in text
    assert " sum3 vss 4.0000e-15" in text


def test_escaped_net_with_dot():
    text = routed(replace=("(.X(clknet_0_clk),\n    .A(clk))",
                           "(.X(clknet_0_clk),\n    .A(\\gate.enable ))"))
    text = text.replace(" wire clknet_0_clk;", " wire clknet_0_clk;\n wire \\gate.enable ;")
    text = text.replace("endmodule", " sg13g2_buf_1 drive (.X(\\gate.enable ),\n    .A(clk));\nendmodule")
    lines = convert(text, spef(), KIT).splitlines()
    assert "Xclkbuf_0_clk n_clknet_0_clk n_gate_enable vdd vss sg13g2_buf_16" in lines
    assert "Xdrive n_gate_enable clk vdd vss sg13g2_buf_1" in lines


def test_femtofarad_unit():
    text = convert(routed(), spef().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"), KIT)
    assert " n_clknet_0_clk vss 2.5000e-16" in text


def test_undriven_output_fails():
    with pytest.raises(NetlistError, match="no cell drives ready"):
        convert(routed(skip=("ready",)), spef(), KIT)


def test_assignment_fails():
    with pytest.raises(NetlistError, match="assignment"):
        convert(routed(extra=" assign ready = rst_n;", skip=("ready",)), spef(), KIT)


def test_constant_connection_fails():
    with pytest.raises(NetlistError, match="constant"):
        convert(routed(replace=(".D(start)", ".D(1'b0)")), spef(), KIT)


def test_open_input_fails():
    with pytest.raises(NetlistError, match="input D of .* is open"):
        convert(routed(replace=(".D(start)", ".D()")), spef(), KIT)


def test_floating_net_fails():
    with pytest.raises(NetlistError, match="no cell drives floating"):
        convert(routed(replace=(".D(start)", ".D(floating)")), spef(), KIT)


def test_two_drivers_fail():
    text = routed(extra=" sg13g2_buf_1 extra (.X(clknet_0_clk),\n    .A(clk));")
    with pytest.raises(NetlistError, match="two drivers"):
        convert(text, spef(), KIT)


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="nokit_buf_1"):
        convert(routed(replace=("sg13g2_buf_16 clkbuf", "nokit_buf_1 clkbuf")), spef(), KIT)


def test_missing_port_fails():
    with pytest.raises(NetlistError, match="missing \\['xnext'\\]"):
        convert(routed(skip=("xnext",), replace=(" output xnext;", "")), spef(), KIT)


def test_spef_net_not_in_netlist_fails():
    with pytest.raises(NetlistError, match="lacks"):
        convert(routed(), spef({"clknet_0_clk": 0.25, "ghost": 0.001}), KIT)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("*C_UNIT 1 PF\n", ""),
    lambda text: text.replace("*D_NET *1 0.25", "*D_NET *1 lots"),
    lambda text: text.replace("*1 clknet_0_clk", "*1"),
    lambda text: text.replace("*D_NET *2", "*D_NET *9"),
    lambda text: text[:text.index("*D_NET")],
])
def test_garbled_spef_fails(garble):
    with pytest.raises(NetlistError):
        convert(routed(), garble(spef()), KIT)


@pytest.mark.parametrize("cut", ["endmodule", "module revmac_ctrl"])
def test_garbled_netlist_fails(cut):
    with pytest.raises(NetlistError):
        convert(routed().replace(cut, ""), spef(), KIT)
