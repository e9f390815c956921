"""Convert a Yosys gate-level Verilog netlist into a SPICE subcircuit of kit standard cells."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")

# estimated wire load until the routed netlist exists: a short local route
# plus a branch to every further pin
WIRE_BASE_F = 1.0e-15
WIRE_PER_PIN_F = 0.5e-15


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict[str, str]


@dataclass
class Module:
    name: str
    ports: list[str]
    directions: dict[str, str] = field(default_factory=dict)
    widths: dict[str, tuple[int, int]] = field(default_factory=dict)
    wires: set[str] = field(default_factory=set)
    instances: list[Instance] = field(default_factory=list)


def default_kit_spice() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --kit file was given")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_cell_pins(path: Path) -> dict[str, list[str]]:
    """Pin order of every .subckt in a SPICE library, keyed by cell name."""
    cells = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    if not cells:
        raise NetlistError(f"{path}: no .subckt lines")
    return cells


def strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?"


def clean_identifier(name: str) -> str:
    return name[1:] if name.startswith("\\") else name


def parse_range(text: str | None) -> tuple[int, int] | None:
    if not text:
        return None
    msb, lsb = (int(value) for value in re.findall(r"\d+", text))
    return msb, lsb


def parse_verilog(text: str) -> Module:
    statements = [s.strip() for s in strip_comments(text).split(";")]
    module = None
    for statement in statements:
        if not statement:
            continue
        words = statement.split()
        keyword = words[0]

        if keyword == "module":
            found = re.fullmatch(rf"module\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
            if not found or module is not None:
                raise NetlistError(f"cannot read module header: {statement[:80]}")
            ports = [clean_identifier(p.strip()) for p in found.group(2).split(",") if p.strip()]
            module = Module(clean_identifier(found.group(1)), ports)
            continue

        if module is None:
            raise NetlistError(f"statement outside a module: {statement[:80]}")

        if keyword == "endmodule":
            break

        if keyword in ("input", "output", "inout", "wire"):
            found = re.fullmatch(
                rf"(input|output|inout|wire)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*(.+)", statement, flags=re.S
            )
            if not found:
                raise NetlistError(f"cannot read declaration: {statement[:80]}")
            bits = parse_range(found.group(2))
            for name in found.group(3).split(","):
                name = clean_identifier(name.strip())
                if keyword == "wire":
                    module.wires.add(name)
                else:
                    module.directions[name] = keyword
                if bits:
                    module.widths[name] = bits
            continue

        if keyword == "assign":
            raise NetlistError(f"assign statements are not supported (insert a buffer): {statement[:80]}")

        found = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if not found:
            raise NetlistError(f"cannot read statement: {statement[:80]}")
        cell, name, body = found.groups()
        connection = r"\.\s*\w+\s*\([^()]*\)"
        if not re.fullmatch(rf"\s*(?:{connection}\s*(?:,\s*{connection}\s*)*)?", body):
            raise NetlistError(f"cannot read the connections of {name}: {body.strip()[:80]}")
        pins = {}
        for pin, net in re.findall(r"\.\s*(\w+)\s*\(([^()]*)\)", body):
            net = net.strip()
            if pin in pins:
                raise NetlistError(f"instance {name}: pin {pin} connected twice")
            if not net:
                raise NetlistError(f"instance {name} ({cell}): pin {pin} is unconnected")
            if not re.fullmatch(NET, net):
                raise NetlistError(f"instance {name} ({cell}): pin {pin} is tied to '{net}', not a net")
            pins[pin] = net
        module.instances.append(Instance(clean_identifier(cell), clean_identifier(name), pins))

    if module is None:
        raise NetlistError("no module found")
    return module


def node_name(net: str) -> str:
    net = clean_identifier(net.strip())
    found = re.fullmatch(r"(.+?)\s*\[\s*(\d+)\s*\]", net)
    if found:
        net = f"{found.group(1)}_{found.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def expand_port(module: Module, port: str) -> list[str]:
    if port not in module.widths:
        return [port]
    msb, lsb = module.widths[port]
    step = -1 if msb >= lsb else 1
    return [f"{port}[{bit}]" for bit in range(msb, lsb + step, step)]


def convert(module: Module, cells: dict[str, list[str]], port_order: list[str] | None = None) -> str:
    # subcircuit ports
    if port_order is None:
        port_order = module.ports
    if sorted(port_order) != sorted(module.ports):
        raise NetlistError(f"port order {port_order} does not match the module's ports {module.ports}")
    port_nets = [bit for port in port_order for bit in expand_port(module, port)]

    # node names must stay distinct once ngspice folds case
    nodes: dict[str, str] = {}
    for net in sorted(module.wires | set(port_nets) | {n for i in module.instances for n in i.pins.values()}):
        node = node_name(net)
        if node.upper() in SUPPLY_PINS:
            raise NetlistError(f"net {net} clashes with the supply {node}")
        for other, other_node in nodes.items():
            if other_node.lower() == node.lower() and other != net:
                raise NetlistError(f"nets {other} and {net} both become node {node}")
        nodes[net] = node

    # instances, each named after the net on its first pin where that net is a public name
    lines = []
    connections: dict[str, int] = {net: 0 for net in nodes}
    used_names: set[str] = set()
    for instance in module.instances:
        if instance.cell not in cells:
            raise NetlistError(f"instance {instance.name}: unknown cell {instance.cell}")
        order = cells[instance.cell]
        logic_pins = [pin for pin in order if pin not in SUPPLY_PINS]
        for pin in instance.pins:
            if pin not in logic_pins:
                raise NetlistError(f"instance {instance.name}: cell {instance.cell} has no pin {pin}")
        for pin in logic_pins:
            if pin not in instance.pins:
                raise NetlistError(f"instance {instance.name} ({instance.cell}): pin {pin} is unconnected")

        terminals = []
        for pin in order:
            if pin in SUPPLY_PINS:
                terminals.append(pin)
            else:
                net = instance.pins[pin]
                connections[net] += 1
                terminals.append(nodes[net])

        first_net = instance.pins[logic_pins[0]] if logic_pins else ""
        if first_net and not clean_identifier(first_net).startswith("_"):
            name = "x" + nodes[first_net]
        else:
            name = "x" + node_name(instance.name)
        if name.lower() in used_names:
            name = "x" + node_name(instance.name)
        if name.lower() in used_names:
            raise NetlistError(f"instance name {name} is used twice")
        used_names.add(name.lower())
        lines.append(" ".join([name, *terminals, instance.cell]))

    # every port reaches a cell, every inner net joins two pins
    for net, count in connections.items():
        if net in port_nets and count == 0:
            raise NetlistError(f"port {net} is connected to no cell")
        if net not in port_nets and count == 1:
            raise NetlistError(f"net {net} is connected to one pin only")

    # estimated wire loads
    loads = []
    for net, count in sorted(connections.items()):
        if count:
            farads = WIRE_BASE_F + WIRE_PER_PIN_F * (count - 1)
            loads.append(f"cwire_{nodes[net]} {nodes[net]} VSS {farads * 1e15:.1f}f")

    header = f".subckt {module.name} " + " ".join([nodes[n] for n in port_nets] + list(SUPPLY_PINS))
    return "\n".join([header, *lines, "* estimated wire loads", *loads, f".ends {module.name}", ""])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m moundpump.spice_netlist", description=__doc__)
    parser.add_argument("verilog", type=Path, help="gate-level netlist written by Yosys")
    parser.add_argument("spice", type=Path, help="SPICE file to write")
    parser.add_argument("--ports", help="subcircuit port order, space separated (default: the module's)")
    parser.add_argument("--kit", type=Path, help="standard-cell SPICE library (default: the kit's sg13g2_stdcell.spice)")
    args = parser.parse_args(argv)

    try:
        cells = read_cell_pins(args.kit or default_kit_spice())
        module = parse_verilog(args.verilog.read_text())
        order = args.ports.split() if args.ports else None
        text = convert(module, cells, order)
    except (NetlistError, OSError) as error:
        print(f"spice_netlist: {args.verilog}: {error}", file=sys.stderr)
        return 1

    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(f"* generated from {args.verilog} by moundpump.spice_netlist\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
