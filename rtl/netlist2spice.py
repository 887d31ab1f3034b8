#!/usr/bin/env python3
"""netlist2spice: write a yosys JSON netlist of sky130_fd_sc_hd cells as one SPICE subcircuit.

Each cell becomes an instance of the kit's own subcircuit, with its pins in the order of the
kit's .subckt line; the cell's power pins go to the block's supplies (VGND, VNB -> VSS; VPWR,
VPB -> VDDD). Bus ports are split into one node a bit, named NAME<bit> without brackets
(D_P[8] -> D_P8). The subcircuit's ports are the module's ports, most significant bit first,
then VDDD VSS.

The kit's definitions of the cells used follow, copied from its cell file into the build (never
into the repository). The kit's cell netlists give no junction areas, so each transistor line
that has none gets ad = as = W x 0.29 um and pd = ps = 2 (W + 0.29 um): one unshared diffusion
a side, which overestimates the cells' junction capacitance rather than leaving it out.

usage: netlist2spice.py NETLIST.json KIT_CELLS.spice TOP OUT.spice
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


def cell_blocks(spice_text):
    """Map each .subckt name of the kit's cell file to its whole text, .subckt to .ends."""
    blocks = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends[^\n]*$", spice_text,
                         re.M | re.I | re.S):
        blocks[m.group(1)] = m.group(0)
    return blocks


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE number with an optional scale letter: 650000u -> 0.65, 1e+06u -> 1.0."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip(), re.I)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SI[m.group(2).lower()]


def with_junctions(block):
    """Give each transistor line of a kit cell without ad= its junction areas (see above)."""
    out = []
    for line in block.splitlines():
        if re.match(r"^x\S*\s.*sky130_fd_pr__\S*[np]fet", line, re.I) and not re.search(r"\bad=", line, re.I):
            m = re.search(r"\bw=(\S+)", line, re.I)
            if not m:
                raise ValueError(f"transistor with no width: {line!r}")
            # the kit's models take W in um (scale 1e-6): the cell file's 650000u is 0.65
            w = number(m.group(1))
            line += (f" ad={w * 0.29:.6g} as={w * 0.29:.6g}"
                     f" pd={2 * (w + 0.29):.6g} ps={2 * (w + 0.29):.6g}")
        out.append(line)
    return "\n".join(out)


def port_nodes(ports):
    """Name each bit of each port; return (ordered port node list, bit -> node name)."""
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


def convert(netlist, orders, top, blocks=None):
    if top not in netlist.get("modules", {}):
        raise ValueError(f"module {top} not in the netlist")
    mod = netlist["modules"][top]
    ports, bit_node = port_nodes(mod["ports"])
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
    if blocks is not None:
        used = sorted({cell["type"] for cell in mod["cells"].values()})
        for ctype in used:
            if ctype not in blocks:
                raise ValueError(f"no definition of {ctype} in the kit's cell file")
            lines.append("")
            lines.append(with_junctions(blocks[ctype]))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        netlist = json.load(f)
    with open(argv[2]) as f:
        kit = f.read()
    text = convert(netlist, kit_pin_orders(kit), argv[3], cell_blocks(kit))
    with open(argv[4], "w") as f:
        f.write(f"* Generated by rtl/netlist2spice.py from {argv[1]} (yosys, rtl/synth.ys); do not edit.\n")
        f.write(text)


if __name__ == "__main__":
    main(sys.argv)
