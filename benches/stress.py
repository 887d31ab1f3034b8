#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

# Instances of sar_core that are checked, by block
BLOCKS = [
    ("tgate", ("xcore.xswp.", "xcore.xswn.")),
    ("cdac_drv", ("xcore.xdrp.", "xcore.xdrn.")),
    ("cdac_array", ("xcore.xarp.", "xcore.xarn.")),
    ("comparator", ("xcore.xcmp.", "xcore.xeqg.")),
]
SUBSTRATE = "0"
TOP_DEVICES = 5


class BadInput(Exception):
    pass


# EXPANDED NETLIST

def block_of(path):
    for block, prefixes in BLOCKS:
        if path.startswith(prefixes):
            return block
    return None


def read_listing(text):
    """Devices of the checked blocks: (kind, path, block, terminals) with kind nmos, pmos, mim
    or diode and terminals a dict of node names."""
    polarity = {}
    for m in re.finditer(r"^\s*(?:\d+\s*:\s*)?\.model\s+(\S+)\s+(\S+)", text, re.M | re.I):
        base = re.sub(r"\.\d+$", "", m.group(1).lower())
        polarity[base] = m.group(2).lower()

    devices = []
    for line in text.splitlines():
        m = re.match(r"^\s*(?:\d+\s*:\s*)?([mcd])\.(\S+)\s+(.*)$", line, re.I)
        if not m:
            continue
        kind, name, rest = m.group(1).lower(), m.group(2).lower(), m.group(3).split()
        block = block_of(name)
        if block is None:
            continue
        if kind == "m":
            if len(rest) < 5:
                raise BadInput(f"MOSFET {name} has fewer than four nodes and a model")
            d, g, s, b, model = (t.lower() for t in rest[:5])
            pol = polarity.get(re.sub(r"\.\d+$", "", model))
            if pol not in ("nmos", "pmos"):
                raise BadInput(f"MOSFET {name}: model {model} is neither nmos nor pmos")
            path = re.sub(r"\.m[^.]*$", "", name)      # drop the kit subcircuit's own element
            devices.append((pol, path, block, {"drain": d, "gate": g, "source": s, "bulk": b}))
        elif kind == "c":
            # Only the kit's MIM capacitor (its inner element c1); wire capacitors are no devices.
            if not name.endswith(".c1"):
                continue
            if len(rest) < 2:
                raise BadInput(f"capacitor {name} has fewer than two nodes")
            devices.append(("mim", name[:-3], block,
                            {"plate 1": rest[0].lower(), "plate 2": rest[1].lower()}))
        else:
            if len(rest) < 3:
                raise BadInput(f"diode {name} has fewer than two nodes and a model")
            path = re.sub(r"\.d[^.]*$", "", name)
            devices.append(("diode", path, block,
                            {"anode": rest[0].lower(), "cathode": rest[1].lower()}))
    if not devices:
        raise BadInput("no device of the checked blocks in the listing")
    found = {d[2] for d in devices}
    missing = [b for b, _ in BLOCKS if b not in found]
    if missing:
        raise BadInput(f"no device of {', '.join(missing)} in the listing")
    return devices


def needed_nodes(devices):
    nodes = set()
    for _, _, _, terminals in devices:
        nodes.update(terminals.values())
    nodes.add(SUBSTRATE)
    nodes.discard("0")
    return sorted(nodes)


# WAVEFORMS

def read_raw(data):
    """ngspice binary raw file of real vectors: (time, {node: array})."""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BadInput("raw file has no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in header:
        if in_vars:
            parts = line.split()
            if len(parts) < 3:
                raise BadInput(f"raw file: bad variable line {line!r}")
            if "dims=" in line:
                raise BadInput(f"raw file: {parts[1]} is not a waveform")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_vars = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        nvars = int(fields["No. Variables"])
        npoints = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BadInput("raw file: no variable or point count")
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise BadInput("raw file: not real data")
    if nvars != len(names) or nvars < 2 or names[0] != "time":
        raise BadInput("raw file: variable list does not match its count or lacks time")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != nvars * npoints * 8 or npoints < 2:
        raise BadInput(f"raw file: {len(body)} bytes of data for {npoints} points of {nvars} "
                       "variables (truncated run?)")
    values = np.frombuffer(body, dtype="<f8").reshape(npoints, nvars)
    if not np.all(np.isfinite(values)):
        raise BadInput("raw file: data not finite")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise BadInput("raw file: time does not increase")
    waves = {}
    for k, name in enumerate(names[1:], start=1):
        m = re.match(r"^v\((.*)\)$", name)
        waves[m.group(1) if m else name] = values[:, k]
    return time, waves


# FIGURES

def evaluate(devices, time, waves):
    """Every (value, kind of figure, device, block, terminals, time) over the devices."""
    missing = sorted(n for n in needed_nodes(devices) if n not in waves)
    if missing:
        raise BadInput(f"{len(missing)} nodes not saved, first {', '.join(missing[:5])} "
                       "(stress.py --save-lines LISTING gives the deck's .save lines)")
    zero = np.zeros_like(time)

    def v(node):
        return zero if node == "0" else waves[node]

    stress, junction = [], []

    def worst(into, what, path, block, a, b, ta, tb, absolute):
        diff = v(ta) - v(tb)
        if absolute:
            diff = np.abs(diff)
        k = int(np.argmax(diff))
        into.append((float(diff[k]), path, block, f"{a}-{b}", float(time[k])))

    for kind, path, block, t in devices:
        if kind in ("nmos", "pmos"):
            worst(stress, "stress", path, block, "gate", "drain", t["gate"], t["drain"], True)
            worst(stress, "stress", path, block, "gate", "source", t["gate"], t["source"], True)
            worst(stress, "stress", path, block, "drain", "source", t["drain"], t["source"], True)
        if kind == "nmos":
            worst(junction, "", path, block, "bulk", "drain", t["bulk"], t["drain"], False)
            worst(junction, "", path, block, "bulk", "source", t["bulk"], t["source"], False)
        elif kind == "pmos":
            worst(junction, "", path, block, "drain", "bulk", t["drain"], t["bulk"], False)
            worst(junction, "", path, block, "source", "bulk", t["source"], t["bulk"], False)
            worst(junction, "", path, block, "substrate", "well", SUBSTRATE, t["bulk"], False)
        elif kind == "mim":
            worst(stress, "", path, block, "plate", "plate", t["plate 1"], t["plate 2"], True)
        elif kind == "diode":
            worst(junction, "", path, block, "anode", "cathode", t["anode"], t["cathode"], False)
    return stress, junction


def ranked(items):
    # worst first; ties broken by name so that the order of the listing does not matter
    return sorted(items, key=lambda x: (-x[0], x[1], x[3]))


def report(stress, junction):
    lines = []
    s, j = ranked(stress), ranked(junction)
    lines.append(f"device_stress_v = {s[0][0]:.4f}")
    lines.append(f"junction_forward_v = {j[0][0]:.4f}")
    for title, items in (("stress", s), ("forward", j)):
        for value, path, block, terms, t in items[:TOP_DEVICES]:
            lines.append(f"{title}: {value:.3f} V {terms} of {path} ({block}) "
                         f"at {t * 1e6:.4f} us")
        for block, _ in BLOCKS:
            of_block = [x for x in items if x[2] == block]
            if of_block:
                value, path, _, terms, t = of_block[0]
                lines.append(f"{title} in {block}: {value:.3f} V {terms} of {path} "
                             f"at {t * 1e6:.4f} us")
    return lines


def save_lines(devices):
    nodes = needed_nodes(devices)
    out, line = [], ".save"
    for n in nodes:
        word = f" v({n})"
        if len(line) + len(word) > 98:
            out.append(line)
            line = "+"
        line += word
    out.append(line)
    return out


def main(argv):
    try:
        if len(argv) > 1 and argv[1] == "--save-lines":
            if len(argv) != 3:
                raise BadInput("--save-lines needs the listing")
            with open(argv[2]) as f:
                print("\n".join(save_lines(read_listing(f.read()))))
            return 0
        run_dir = os.environ.get("SIGNOFF_DIR", "")
        listing = argv[1] if len(argv) > 1 else os.path.join(run_dir, "stress_listing.txt")
        raw = argv[2] if len(argv) > 2 else os.path.join(run_dir, "stress_waves.raw")
        with open(listing) as f:
            devices = read_listing(f.read())
        with open(raw, "rb") as f:
            time, waves = read_raw(f.read())
        stress, junction = evaluate(devices, time, waves)
    except (OSError, BadInput, UnicodeDecodeError) as e:
        print(f"stress.py: {e}", file=sys.stderr)
        return 1
    print("\n".join(report(stress, junction)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
