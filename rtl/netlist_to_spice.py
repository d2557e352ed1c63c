#!/usr/bin/env python3
"""Write a gate netlist of sram_seq (Yosys or the routed flow) as a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys

PORTS = (
    ["TCLK", "RST_N", "EN", "WE", "SPEED"]
    + [f"A{i}" for i in range(4)]
    + [f"D{i}" for i in range(16)]
    + ["RPRE_N", "WPRE_N", "WDEN", "WWL_EN", "RWL_EN", "SAE"]
    + [f"AQ{i}" for i in range(4)]
    + [f"DQ{i}" for i in range(16)]
    + ["RDY"]
)
SUPPLIES = ["VDD", "VSS"]

# Placed for the layout alone, with no logic
PHYSICAL_CELLS = re.compile(r"sg13g2_(fill|decap|antennanp)\w*")

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"{IDENT}(?:\s*\[\d+\])?"


def fail(message):
    sys.exit(f"netlist_to_spice: {message}")


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def kit_pin_orders(path):
    orders = {}
    lines = read_text(path).splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            words = [word for word in words if "=" not in word]
            orders[words[0]] = words[1:]
        index += 1
    if not orders:
        fail(f"no .subckt lines in {path}")
    return orders


CLEANED = {}


def spice_name(name):
    if name.startswith("\\"):
        name = name[1:]
    bit = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if bit:
        name = f"{bit.group(1)}{bit.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def clean_net(name):
    original = re.sub(r"\s+", "", name)
    name = spice_name(original)
    if CLEANED.setdefault(name, original) != original:
        fail(f"nets {CLEANED[name]} and {original} both become {name}")
    return name


def parse_module(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1 or modules[0][0] != "sram_seq":
        fail("expected exactly one module, sram_seq, in the netlist")
    body = modules[0][2]

    aliases = []
    for left, right in re.findall(rf"\bassign\s+({NET})\s*=\s*([^;]+);", body):
        right = right.strip()
        if not re.fullmatch(NET, right):
            fail(f"assign {left} = {right} is not a plain net (constant or expression)")
        aliases.append((clean_net(left), clean_net(right)))

    instances = []
    pattern = rf"^\s*(sg13g2_\w+|\w+)\s+({IDENT})\s*\((.*?)\)\s*;"
    for cell, name, pins in re.findall(pattern, body, flags=re.S | re.M):
        if cell in ("input", "output", "wire", "inout", "assign", "reg"):
            continue
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins):
            net = net.strip()
            if not net:
                continue
            if not re.fullmatch(NET, net):
                fail(f"{name}.{pin} is tied to '{net}', not a net (hilomap should have removed constants)")
            connections[pin] = clean_net(net)
        instances.append((cell, clean_net(name), connections))
    if not instances:
        fail("no cell instances in the netlist")
    return aliases, instances


def resolve_aliases(aliases):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    ports = set(PORTS)
    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            fail(f"ports {a} and {b} are shorted by an assign")
        if b in ports:
            a, b = b, a
        parent[b] = a
    return find


def spef_capacitances(path):
    """Total capacitance of each net of a SPEF file, in farads, by SPICE net name."""
    text = read_text(path)
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(PF|FF)\s*$", text, flags=re.M)
    if not unit:
        fail(f"no *C_UNIT line in {path}")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15}[unit.group(2)]

    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, flags=re.M))
    capacitances = {}
    for reference, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.M):
        name = names.get(reference, reference).replace("\\", "")
        capacitances[spice_name(name)] = float(total) * scale
    if not capacitances:
        fail(f"no *D_NET sections in {path}")
    return capacitances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("spice")
    parser.add_argument("--kit-spice", default=None)
    parser.add_argument("--spef", help="extracted parasitics: each net's total capacitance becomes a capacitor to VSS")
    args = parser.parse_args()

    kit_spice = args.kit_spice
    if kit_spice is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            fail("PDK_ROOT is not set and --kit-spice is not given")
        kit_spice = os.path.join(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    orders = kit_pin_orders(kit_spice)
    aliases, instances = parse_module(read_text(args.netlist))
    find = resolve_aliases(aliases)

    instances = [instance for instance in instances if not PHYSICAL_CELLS.fullmatch(instance[0])]
    if args.spef:
        lines = [
            "* sram_seq: routed sequencer netlist, written by rtl/netlist_to_spice.py from the netlist of",
            "* the OpenROAD flow. Each net's extracted capacitance from the flow's SPEF is a capacitor",
            "* to VSS. Fill and other cells with no logic are left out.",
            "",
        ]
    else:
        lines = ["* sram_seq: sequencer gate netlist, written by rtl/netlist_to_spice.py from the Yosys netlist", ""]
    lines.append(".subckt sram_seq")
    for start in range(0, len(PORTS + SUPPLIES), 12):
        lines.append("+ " + " ".join((PORTS + SUPPLIES)[start:start + 12]))

    used = set()
    for cell, name, connections in instances:
        if cell not in orders:
            fail(f"instance {name} uses cell {cell}, which is not in {kit_spice}")
        pins = orders[cell]
        nets = []
        for pin in pins:
            if pin in SUPPLIES:
                nets.append(pin)
            elif pin in connections:
                nets.append(find(connections[pin]))
            else:
                fail(f"instance {name} ({cell}) has no connection on pin {pin}")
        extra = set(connections) - set(pins)
        if extra:
            fail(f"instance {name} ({cell}) connects pins {sorted(extra)} that the kit cell lacks")
        used.update(nets)
        lines.append(f"X{name} {' '.join(nets)} {cell}")

    missing = [port for port in PORTS if port not in used]
    if missing:
        fail(f"ports with no cell on them: {missing}")

    if args.spef:
        loads = {}
        for net, capacitance in spef_capacitances(args.spef).items():
            net = find(net)
            if net not in used:
                fail(f"net {net} of {args.spef} is on no cell of the netlist")
            loads[net] = loads.get(net, 0.0) + capacitance
        lines.append("")
        lines.append("* WIRE LOADS")
        for net, capacitance in loads.items():
            if capacitance > 0:
                lines.append(f"Cw_{net} {net} VSS {capacitance * 1e15:.4f}f")

    lines += [".ends sram_seq", ""]

    with open(args.spice, "w") as handle:
        handle.write("\n".join(lines))
    print(f"netlist_to_spice: {len(instances)} cells written to {args.spice}")


if __name__ == "__main__":
    main()
