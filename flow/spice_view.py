#!/usr/bin/env python3
"""Write the routed control as a transistor netlist.

Each cell of the stock flow's routed Verilog becomes an instance of the kit's standard-cell SPICE
subcircuit, with its pins in that subcircuit's order, and each net gets its whole capacitance from
the flow's SPEF as one capacitor to vss. The subcircuit's ports follow control_cosim's, so the two
views connect alike.

    python3 flow/spice_view.py ROUTED.v ROUTED.spef CELLS.spice OUTPUT.spice
"""

import re
import sys
from pathlib import Path

# control_cosim's ports, with the RTL's bus bits by name (dout[k] is slice k+1's decision)
PORTS = (["rst_n", "clk"] + [f"dout[{bit}]" for bit in range(7)]
         + ["enable_track", "enable_coarse", "enable_fine", "enable_reference"]
         + [f"sel[{bit}]" for bit in range(8)] + [f"code[{bit}]" for bit in range(6)] + ["valid"])
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class ViewError(Exception):
    """The routed netlist, its SPEF or the cells could not be read into a view."""


def port_name(name):
    """The view's name for an RTL port bit: dout[k] becomes dout(k+1), other bits lose brackets."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if not match:
        return name
    bus, bit = match.group(1), int(match.group(2))
    return f"{bus}{bit + 1}" if bus == "dout" else f"{bus}{bit}"


def cell_pins(text):
    """Pin order of every subcircuit in the kit's standard-cell SPICE file."""
    pins = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise ViewError("the cell file holds no subcircuit")
    return pins


def verilog_name(token):
    """An identifier of the routed Verilog without its escape."""
    token = token.strip()
    return token[1:].strip() if token.startswith("\\") else token


def module_body(text):
    body = re.search(r"^\s*module\s+espsub_control\b(.*?)^\s*endmodule", text, flags=re.MULTILINE | re.DOTALL)
    if not body:
        raise ViewError("the routed Verilog holds no module espsub_control")
    return body.group(1)


def aliases(text):
    """Nets that the routed Verilog joins by assign statements, each to its port or to the assign's left side."""
    joined = {}
    for statement in re.findall(r"^\s*assign\b(.*?);", module_body(text), flags=re.MULTILINE | re.DOTALL):
        match = re.fullmatch(r"\s*(\\\S+\s|[\w\[\]]+)\s*=\s*(\\\S+\s|[\w\[\]]+)\s*", statement + " ")
        if not match:
            raise ViewError(f"assign{statement} joins more than two nets, which the view does not write")
        left, right = (verilog_name(name) for name in match.groups())
        if right in PORTS and left not in PORTS:
            left, right = right, left
        if right in PORTS or right in joined or left in joined:
            raise ViewError(f"assign{statement} joins two ports or a net already joined")
        joined[right] = left
    return joined


def instances(text):
    """(cell, instance, {pin: net}) for every cell of the routed module, with joined nets under one name."""
    joined = aliases(text)
    found = []
    pattern = r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);"
    for cell, instance, connections in re.findall(pattern, module_body(text), flags=re.MULTILINE | re.DOTALL):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)]*?)\s*\)", connections):
            pins[pin] = joined.get(verilog_name(net), verilog_name(net)) if net.strip() else None
        found.append((cell, verilog_name(instance), pins))
    if not found:
        raise ViewError("the routed Verilog holds no cell")
    return found


def net_capacitances(text):
    """Whole capacitance in F of every net of the SPEF, by its Verilog name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, flags=re.MULTILINE)
    scale = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
    if not unit or unit.group(2).upper() not in scale:
        raise ViewError("the SPEF states no capacitance unit that the view reads")
    factor = float(unit.group(1)) * scale[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text.split("*PORTS")[0].split("*D_NET")[0], flags=re.MULTILINE))
    found = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.MULTILINE):
        name = names.get(key, key).replace("\\", "")
        found[name] = float(value) * factor
    if not found:
        raise ViewError("the SPEF holds no net")
    return found


def spice_net(name, made):
    """A SPICE node name for a Verilog net, unique within the view."""
    node = port_name(name) if name in PORTS else "n_" + re.sub(r"\W", "_", name)
    if made.setdefault(node, name) != name:
        raise ViewError(f"nets {made[node]} and {name} would share node {node}")
    return node


def write_view(verilog, spef, cells):
    pins = cell_pins(cells)
    capacitances = net_capacitances(spef)
    made = {}
    lines = [
        "* espsub control as routed by the stock flow, on the kit's standard-cell transistor netlists",
        "* Generated by flow/spice_view.py from the flow's routed Verilog and SPEF; do not edit.",
        "* Each net carries its whole capacitance from the SPEF as one capacitor to vss.",
        "",
        ".subckt espsub_control_routed " + " ".join(port_name(port) for port in PORTS) + " vdd vss",
    ]
    joined = aliases(verilog)
    for net, name in joined.items():
        if net in capacitances or name in capacitances:
            capacitances[name] = capacitances.get(name, 0.0) + capacitances.pop(net, 0.0)
    cells_found = instances(verilog)
    used = set()
    for cell, instance, connections in cells_found:
        if cell not in pins:
            raise ViewError(f"cell {cell} of {instance} is not in the kit's SPICE file")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin) is None:
                # A pin that the Verilog leaves out or leaves empty is open, as a clock tree's dummy
                # load cell leaves its output.
                nodes.append(spice_net(f"{instance}.{pin}.open", made))
            else:
                nodes.append(spice_net(connections[pin], made))
                used.add(connections[pin])
        extra = set(connections) - set(pins[cell])
        if extra:
            raise ViewError(f"{instance} ({cell}) connects pins {sorted(extra)} that its subcircuit lacks")
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', instance)} {' '.join(nodes)} {cell}")
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise ViewError(f"ports {missing} reach no cell")
    lines.append("")
    lines.append("* wiring")
    for index, net in enumerate(sorted(used)):
        if net not in capacitances:
            raise ViewError(f"net {net} is not in the SPEF")
        lines.append(f"cwire{index} {spice_net(net, made)} vss {capacitances[net]:.4e}")
    lines.append(".ends espsub_control_routed")
    total = sum(capacitances[net] for net in used)
    return "\n".join(lines) + "\n", len(cells_found), total


def main():
    if len(sys.argv) != 5:
        raise ViewError(__doc__.strip().splitlines()[-1].strip())
    verilog, spef, cells, output = (Path(argument) for argument in sys.argv[1:])
    text, count, total = write_view(verilog.read_text(), spef.read_text(), cells.read_text())
    output.write_text(text)
    print(f"spice_view: {count} cells, {total * 1e12:.3f} pF of wiring, written to {output}")


if __name__ == "__main__":
    try:
        main()
    except (ViewError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
