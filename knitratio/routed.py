"""The routed sequencer as the kit's standard cells on transistors, for ngspice.

python3 -m knitratio.routed NETLIST SPEF OUT PORT... writes OUT: the kit's cell subcircuits and one subcircuit of the
routed netlist, with each routed net's total capacitance from the SPEF as one capacitor to the logic's ground.
"""

import argparse
import os
import re
import sys
from pathlib import Path

CELL_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")


class RoutedError(Exception):
    pass


def cell_pins(text):
    """Pin order of every subcircuit in the kit's cell SPICE, by cell name."""
    pins = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+\S+)*)\s*$", text):
        pins[match[1]] = match[2].split()
    if not pins:
        raise RoutedError("the cell SPICE holds no subcircuit")
    return pins


def _name(token):
    """A Verilog net or instance name without the escape's backslash and closing space, as the SPEF names it."""
    token = token.strip()
    return token[1:] if token.startswith("\\") else re.sub(r"\s+", "", token)


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\d+\])?)"


def port_node(name):
    """A port's node name in SPICE: frame[1] becomes frame1."""
    return re.sub(r"\[(\d+)\]$", r"\1", name)


def read_verilog(text):
    """Module name, port bits in order, and instances (cell, name, {pin: net}) of a flat gate-level netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(rf"(?s)\bmodule\s+({IDENTIFIER})\s*\((.*?)\);(.*?)\bendmodule\b", text)
    if len(modules) != 1:
        raise RoutedError(f"expected one module in the netlist, found {len(modules)}")
    module, header, body = modules[0]
    names = [_name(port) for port in header.split(",") if port.strip()]
    widths = {}
    for direction, high, low, name in re.findall(rf"(?m)^\s*(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*({IDENTIFIER})\s*;", body):
        widths[_name(name)] = (int(high), int(low)) if high else None
    if missing := [name for name in names if name not in widths]:
        raise RoutedError(f"port {missing[0]} has no direction")
    ports = []
    for name in names:
        if widths[name] is None:
            ports.append(name)
        else:
            high, low = widths[name]
            step = -1 if high >= low else 1
            ports += [f"{name}[{bit}]" for bit in range(high, low + step, step)]
    if re.search(r"\bassign\b", body):
        raise RoutedError("the netlist has an assign statement, which is not read here")
    if re.search(r"(?m)^\s*wire\s*\[", body):
        raise RoutedError("the netlist declares a bus wire, which is not read here")
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise RoutedError(f"a statement that is not a cell instance: {statement[:80]!r}")
        connections = {}
        for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({NET}\s*)?\)", match[3]):
            connections[pin] = _name(net) if net.strip() else None
        if len(connections) != match[3].count("."):
            raise RoutedError(f"instance {_name(match[2])}: a connection that is not read here")
        if not connections:
            raise RoutedError(f"instance {_name(match[2])} has no named connections")
        instances.append((match[1], _name(match[2]), connections))
    if not instances:
        raise RoutedError("the netlist has no cell instances")
    return _name(module), ports, instances


def net_capacitance(text):
    """Total capacitance in farads of each net of a SPEF file, from its D_NET lines, by net name."""
    units = re.search(r"(?m)^\*C_UNIT\s+([\d.]+)\s+(FF|PF|NF|F)\s*$", text)
    if not units:
        raise RoutedError("the SPEF has no *C_UNIT line")
    scale = float(units[1]) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}[units[2]]
    names = {}
    mapping = re.search(r"(?ms)^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)\b", text)
    if mapping:
        for line in mapping[1].splitlines():
            if line.strip():
                key, value = line.split(maxsplit=1)
                names[key] = value.strip().replace("\\", "")
    totals = {}
    for key, value in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)\s*$", text):
        net = names.get(key, key.replace("\\", ""))
        if key.startswith("*") and key not in names:
            raise RoutedError(f"D_NET {key} is not in the name map")
        try:
            farads = float(value) * scale
        except ValueError:
            raise RoutedError(f"D_NET {key}: {value!r} is not a capacitance") from None
        if farads < 0 or farads > 1e-11:
            raise RoutedError(f"D_NET {key}: {farads:g} F is no net's capacitance")
        totals[net] = farads
    if not totals:
        raise RoutedError("the SPEF has no D_NET")
    return totals


def subcircuit(module, ports, instances, pins, capacitance, order, name=None):
    """The routed netlist as one subcircuit: its ports in the given order (as SPICE names), then VDD and VSS."""
    spice_ports = {port_node(port): port for port in ports}
    if sorted(spice_ports) != sorted(order):
        raise RoutedError(f"the netlist's ports are {' '.join(spice_ports)}, not {' '.join(order)}")
    nodes = {}

    def node(net):
        if net in ports:
            return port_node(net)
        if net not in nodes:
            nodes[net] = f"n{len(nodes) + 1}"
        return nodes[net]

    lines = [f".subckt {name or module} {' '.join(order)} VDD VSS"]
    for cell, instance, connections in instances:
        if cell not in pins:
            raise RoutedError(f"cell {cell} of instance {instance} is not in the kit's cell SPICE")
        order_of_pins = pins[cell]
        if missing := sorted(set(connections) - set(order_of_pins) | set(connections) & set(SUPPLIES)):
            raise RoutedError(f"instance {instance} connects {', '.join(missing)}, which {cell} does not have as a signal")
        words = []
        for pin in order_of_pins:
            if pin in SUPPLIES:
                words.append(pin)
            elif connections.get(pin) is None:
                words.append(f"open{len(lines)}_{pin}")
            else:
                words.append(node(connections[pin]))
        lines.append(f"x{len(lines)} {' '.join(words)} {cell}")
    if unknown := sorted(set(capacitance) - set(nodes) - set(ports)):
        raise RoutedError(f"the SPEF has nets that the netlist lacks: {', '.join(unknown[:5])}")
    if missing := sorted(net for net in nodes if net not in capacitance):
        raise RoutedError(f"the SPEF has no capacitance for nets {', '.join(missing[:5])}")
    for index, (net, farads) in enumerate(sorted(capacitance.items())):
        lines.append(f"cwire{index} {node(net)} VSS {farads:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(netlist, spef, out, order, cells=CELL_SPICE, name=None):
    """OUT with the kit's cells and the routed subcircuit. Returns (number of cells, total wiring in farads)."""
    try:
        library = Path(cells).read_text()
        module, ports, instances = read_verilog(Path(netlist).read_text())
        capacitance = net_capacitance(Path(spef).read_text())
    except OSError as error:
        raise RoutedError(f"{error.filename}: {error.strerror}") from None
    text = subcircuit(module, ports, instances, cell_pins(library), capacitance, order, name)
    Path(out).write_text(f"* {module} as routed, with the kit's cells, from {Path(netlist).name} and {Path(spef).name}\n"
                         f"* written by knitratio/routed.py\n{library}\n{text}")
    return len(instances), sum(capacitance.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("spef")
    parser.add_argument("out")
    parser.add_argument("ports", nargs="+", help="the subcircuit's ports in order, as SPICE names (frame[1] is frame1)")
    args = parser.parse_args(argv)
    try:
        count, wiring = write(args.netlist, args.spef, args.out, args.ports)
    except RoutedError as error:
        print(f"routed: {error}", file=sys.stderr)
        return 1
    print(f"routed: {count} cells, {wiring * 1e15:.1f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
