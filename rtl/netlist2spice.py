#!/usr/bin/env python3
"""Write a yosys JSON netlist of sky130_fd_sc_hd cells as one SPICE subcircuit.

Pins follow the kit's .subckt order, with the cells' power pins on VDDD and VSS, which yosys's
own write_spice cannot do: the Liberty cells it reads carry no power pins. The cells' own
netlists are left to the simulation setup (signoff supplies the kit's layout, extracted).
The subcircuit's ports follow the RTL module's declaration, because yosys's own port order
changes with the design.

usage: netlist2spice.py NETLIST.json KIT_CELLS.spice RTL.sv TOP OUT.spice
"""
import json
import re
import sys

TIE_OUTPUTS = {"HI", "LO"}
POWER = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDDD", "VPB": "VDDD"}


def kit_pin_orders(spice_text):
    """Map each .subckt name of the kit's cell file to its list of pins."""
    orders = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text, re.M | re.I):
        orders[m.group(1)] = m.group(2).split()
    if not orders:
        raise ValueError("no .subckt line in the kit's cell file")
    return orders


def rtl_port_order(sv_text, top):
    """Port names of module TOP in the order of its ANSI header."""
    m = re.search(r"\bmodule\s+" + re.escape(top) + r"\b(.*?)\);", sv_text, re.S)
    if not m:
        raise ValueError(f"module {top} not found in the RTL")
    header = re.sub(r"//[^\n]*", "", m.group(1))
    header = re.sub(r"#\s*\((?:[^()]|\([^()]*\))*\)", "", header, count=1)
    names = re.findall(r"\b(?:input|output|inout)\b[^,]*?(\w+)\s*(?:,|$)", header.strip() + ",")
    if not names:
        raise ValueError(f"no port declared in the header of {top}")
    return names


def port_nodes(ports, order=None):
    """Name each bit of each port; return (ordered port node list, bit -> node name)."""
    if order is not None:
        if sorted(order) != sorted(ports):
            raise ValueError(f"the RTL's ports {sorted(order)} differ from the netlist's {sorted(ports)}")
        ports = {name: ports[name] for name in order}
    names, bit_node = [], {}
    for pname, p in ports.items():
        bits = p["bits"]
        width = len(bits)
        # yosys lists bits LSB first; the subcircuit lists them MSB first
        for i in reversed(range(width)):
            node = pname if width == 1 else f"{pname}{i}"
            names.append(node)
            if isinstance(bits[i], int):
                bit_node.setdefault(bits[i], node)
    return names, bit_node


def name_internal_nets(netnames, bit_node):
    """Give nets that the RTL names (gclk, run) their names, so that benches can probe them.

    Ports keep theirs; a name that yosys made up, or one that is not a plain identifier or that
    another bit already has, leaves the bit as n<bit>."""
    named = dict(bit_node)
    taken = set(named.values())
    for name, info in sorted(netnames.items()):
        if info.get("hide_name") or not re.fullmatch(r"[A-Za-z_]\w*", name):
            continue
        bits = info.get("bits", [])
        for i, bit in enumerate(bits):
            node = name if len(bits) == 1 else f"{name}{i}"
            if isinstance(bit, int) and bit not in named and node not in taken:
                named[bit] = node
                taken.add(node)
    return named


def convert(netlist, orders, top, port_order=None):
    if top not in netlist.get("modules", {}):
        raise ValueError(f"module {top} not in the netlist")
    mod = netlist["modules"][top]
    ports, bit_node = port_nodes(mod["ports"], port_order)
    bit_node = name_internal_nets(mod.get("netnames", {}), bit_node)
    lines = [f".subckt {top} " + " ".join(ports) + " VDDD VSS"]

    def node(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDDD"
        if not isinstance(bit, int):
            raise ValueError(f"undriven or unknown bit {bit!r}")
        return bit_node.get(bit, f"n{bit}")

    # an output port bit driven by a constant or by another port: no cell drives it
    for pname, p in mod["ports"].items():
        if p["direction"] != "output":
            continue
        for b in p["bits"]:
            if not isinstance(b, int):
                raise ValueError(f"output {pname} is tied to a constant: give it a tie cell")

    for n, (cname, cell) in enumerate(sorted(mod["cells"].items())):
        ctype = cell["type"]
        if ctype not in orders:
            raise ValueError(f"cell type {ctype} is not a kit cell")
        conns = cell["connections"]
        pins = []
        for pin in orders[ctype]:
            if pin in POWER:
                pins.append(POWER[pin])
            elif pin in conns:
                if len(conns[pin]) != 1:
                    raise ValueError(f"{cname}: pin {pin} is not one bit")
                pins.append(node(conns[pin][0]))
            elif pin in TIE_OUTPUTS:
                pins.append(f"nc{n}_{pin}")   # the tie cell's other, unused output
            else:
                raise ValueError(f"{cname}: pin {pin} of {ctype} is not connected")
        extra = set(conns) - set(orders[ctype])
        if extra:
            raise ValueError(f"{cname}: pins {sorted(extra)} are not on {ctype}")
        lines.append(f"x{n} " + " ".join(pins) + f" {ctype}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 6:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        netlist = json.load(f)
    with open(argv[2]) as f:
        kit = f.read()
    with open(argv[3]) as f:
        order = rtl_port_order(f.read(), argv[4])
    text = convert(netlist, kit_pin_orders(kit), argv[4], order)
    with open(argv[5], "w") as f:
        f.write(f"* Generated by rtl/netlist2spice.py from {argv[1]} (yosys, rtl/synth.ys); do not edit.\n")
        f.write(text)


if __name__ == "__main__":
    main(sys.argv)
