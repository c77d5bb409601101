#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# routed_spice.py -- routed control as kit cells with wire load
# ----------------------------------------------------------------------------
"""Turns the flow's routed netlist (6_final.v) into .subckt revmac_ctrl_cells
with the port order of revmac_ctrl_cosim, every kit cell tied to VDD and VSS,
and the wire capacitance of each net from the flow's 6_final.spef lumped to
VSS. Clock-tree buffers, clock gates, hold buffers and port buffers are all
in the netlist, so they all draw from the rail that the subcircuit is tied to.

    python3 tools/routed_spice.py 6_final.v 6_final.spef KIT.spice TARGET
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac.ports import INPUTS, OUTPUTS, bits  # noqa: E402

MODULE = "revmac_ctrl"
SUBCKT = "revmac_ctrl_cells"
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PIN = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
DECLARATION = re.compile(r"^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(.+)$", re.S)
POWER_PINS = ("VDD", "VSS")
# every kit cell's outputs, by name
OUTPUT_PINS = ("X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO")


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- names
def plain(name):
    """A Verilog or SPEF name without its escapes: \\a[3] and a\\[3\\] are a[3]."""
    name = name.strip()
    if name.startswith("\\"):
        return name[1:]
    return name.replace("\\", "")


def port_map():
    """Verilog bit name (x[3], clk) to the subcircuit's port name (x3, clk)."""
    mapping = {}
    for name, width in INPUTS + OUTPUTS:
        if width == 1:
            mapping[name] = name
        else:
            mapping.update({f"{name}[{index}]": f"{name}{index}" for index in range(width)})
    return mapping


def node(name, ports):
    if name in ports:
        return ports[name]
    return "n_" + re.sub(r"[^\w]", "_", name)


# ---------------------------------------------------------------- kit cells
def kit_pins(kit_text):
    """Subcircuit pin order of every kit cell."""
    pins = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", kit_text, re.M | re.I):
        pins[match.group(1)] = match.group(2).split()
    if not pins:
        raise NetlistError("the kit's cell file holds no subcircuit")
    return pins


# ---------------------------------------------------------------- routed Verilog
def statements(text):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    # escaped names end at white space, so a ';' right after one stays its own
    return [part.strip() for part in re.split(r";(?=\s|$)", text) if part.strip()]


def parse_verilog(text):
    """Ports (bit names and directions), and instances as (cell, name, {pin: net})."""
    body = statements(text)
    header = re.match(rf"^module\s+{MODULE}\s*\(", body[0]) if body else None
    if header is None:
        raise NetlistError(f"no module {MODULE}")
    directions = {}
    instances = []
    ended = False
    for statement in body[1:]:
        if statement == "endmodule":
            ended = True
            continue
        if statement.startswith("endmodule"):
            raise NetlistError(f"text after endmodule: {statement[:60]!r}")
        declared = DECLARATION.match(statement)
        if declared:
            kind, high, low, names = declared.groups()
            if kind == "inout":
                raise NetlistError(f"inout port {names}")
            for name in (plain(part) for part in names.split(",")):
                if kind == "wire":
                    continue
                if high is None:
                    directions[name] = kind
                else:
                    top, bottom = int(high), int(low)
                    for index in range(min(top, bottom), max(top, bottom) + 1):
                        directions[f"{name}[{index}]"] = kind
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"an assignment is no cell: {statement[:60]!r}")
        instance = INSTANCE.match(statement)
        if instance is None:
            raise NetlistError(f"unread statement: {statement[:60]!r}")
        cell, name, connections = instance.groups()
        pins = {}
        for pin, net in PIN.findall(connections):
            if re.fullmatch(r"\d*'[bhd]\w+|\d+", net) or "{" in net:
                raise NetlistError(f"{plain(name)}.{pin} is tied to the constant {net}")
            pins[plain(pin)] = plain(net) if net else ""
        # a pin's dot follows white space, a comma or the bracket; an escaped net may hold dots
        if len(pins) != len(re.findall(r"(?:^|[\s,])\.", connections)):
            raise NetlistError(f"unread connections of {plain(name)}")
        instances.append((plain(cell), plain(name), pins))
    if not ended:
        raise NetlistError("no endmodule")
    return directions, instances


# ---------------------------------------------------------------- routed SPEF
def parse_spef(text):
    """Total capacitance of each net in farads, by plain net name."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    scale = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
    if units is None or units.group(2).upper() not in scale:
        raise NetlistError("the SPEF gives no capacitance unit")
    unit = float(units.group(1)) * scale[units.group(2).upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)^\*(?:PORTS|D_NET)", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            if line.strip():
                fields = line.split()
                if len(fields) != 2 or not fields[0].startswith("*"):
                    raise NetlistError(f"unread name-map line: {line!r}")
                names[fields[0]] = plain(fields[1])
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(key, plain(key)) if key.startswith("*") else plain(key)
        if key.startswith("*") and key not in names:
            raise NetlistError(f"net {key} is not in the name map")
        try:
            caps[name] = float(value) * unit
        except ValueError:
            raise NetlistError(f"net {name} has the capacitance {value!r}") from None
    if len(caps) != text.count("*D_NET"):
        raise NetlistError("a D_NET line was not read")
    if not caps:
        raise NetlistError("the SPEF holds no net")
    return caps


# ---------------------------------------------------------------- subcircuit
def convert(verilog_text, spef_text, kit_text, source="6_final.v"):
    directions, instances = parse_verilog(verilog_text)
    caps = parse_spef(spef_text)
    pins_of = kit_pins(kit_text)
    ports = port_map()
    if set(directions) != set(ports):
        extra = sorted(set(directions) - set(ports))
        missing = sorted(set(ports) - set(directions))
        raise NetlistError(f"ports differ from revmac_ctrl's: extra {extra}, missing {missing}")

    lines = []
    driven = set()
    read = set()
    nets = set()
    names = {}
    for cell, name, pins in instances:
        if names.setdefault(node(name, {}), name) != name:
            raise NetlistError(f"instances {names[node(name, {})]} and {name} share a SPICE name")
        if cell not in pins_of:
            raise NetlistError(f"{name} is a {cell}, which the kit does not have")
        order = pins_of[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name} ({cell}) has no pin {sorted(unknown)}")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(pin.lower())
                continue
            net = pins.get(pin, "")
            if not net:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"input {pin} of {name} is open")
                # an output left open still needs a node of its own
                nodes.append(node(f"open_{name}_{pin}", {}))
                continue
            nets.add(net)
            nodes.append(node(net, ports))
            if pin not in OUTPUT_PINS:
                read.add(net)
            elif net in driven:
                raise NetlistError(f"net {net} has two drivers")
            else:
                driven.add(net)
        lines.append(f"X{node(name, {})[2:]} {' '.join(nodes)} {cell}")
    if not lines:
        raise NetlistError("no cell instances")

    output_bits = [bit for bit, direction in directions.items() if direction == "output"]
    undriven = [ports[bit] for bit in output_bits if bit not in driven]
    if undriven:
        raise NetlistError(f"no cell drives {' '.join(undriven)}")
    input_bits = {bit for bit, direction in directions.items() if direction == "input"}
    floating = sorted(read - driven - input_bits)
    if floating:
        raise NetlistError(f"no cell drives {' '.join(floating[:5])}")
    clashes = sorted(driven & input_bits)
    if clashes:
        raise NetlistError(f"cells drive the inputs {' '.join(clashes[:5])}")
    spice_nets = {}
    for net in nets:
        if spice_nets.setdefault(node(net, ports), net) != net:
            raise NetlistError(f"nets {spice_nets[node(net, ports)]} and {net} share a SPICE node")
    strays = sorted(set(caps) - nets - set(ports))
    if strays:
        raise NetlistError(f"the SPEF has nets that the netlist lacks: {strays[:5]}")

    loads = []
    for index, (net, farads) in enumerate(sorted(caps.items())):
        if farads > 0:
            loads.append(f"Cw{index} {node(net, ports)} vss {farads:.4e}")

    port_order = bits(INPUTS) + bits(OUTPUTS)
    text = [f"* generated by tools/routed_spice.py from the routed netlist {source} and its SPEF",
            f"* {len(lines)} kit cells, {len(loads)} nets with wire load "
            f"({sum(caps.values()) * 1e12:.3f} pF in all)",
            f".subckt {SUBCKT} {' '.join(port_order)} vdd vss"]
    text += lines + ["", "* wire load of each net, lumped to VSS"] + loads
    text += [f".ends {SUBCKT}", ""]
    return "\n".join(text)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    verilog, spef, kit, target = (pathlib.Path(path) for path in argv)
    try:
        for path in (verilog, spef, kit):
            if not path.is_file():
                raise NetlistError(f"{path} is missing")
        text = convert(verilog.read_text(), spef.read_text(), kit.read_text(), verilog.name)
    except NetlistError as error:
        print(f"routed_spice: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
