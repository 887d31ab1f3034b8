#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass, field, replace

# KIT GEOMETRY (um), as Magic's sky130 device generator draws a MOSFET
CONTACT_TO_GATE = 0.145        # gate edge to diffusion contact centre
CONTACT_TO_EDGE = 0.145        # contact centre to diffusion edge
POLY_CONTACT = {"n": 0.275, "p": 0.32}   # gate edge to top poly contact centre
POLY_CONTACT_TOP = 0.165       # poly contact centre to its poly edge
POLY_EXTENSION = 0.13          # poly beyond the diffusion, bottom side
MIN_ALL_CONTACTS = 0.26        # shorter gates put neighbouring poly contacts closer than 0.21
WELL_GAP = 0.30                # diffusion to diffusion, same device type (difftap.3 is 0.27)
TYPE_GAP = 1.00                # between device types, for their threshold implants
RING = 0.72                    # one side of a stand-alone device's tap ring: 0.27 + 0.29 + 0.16
MIRROR_ROW = 20.0              # mirror row length where no pair sets it

MODEL = re.compile(r"^sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$")
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u)?$")


class PlacementError(Exception):
    pass


# NETLIST

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    nf: int

    @property
    def polarity(self):
        return MODEL.match(self.model).group(1)

    @property
    def finger_width(self):
        return self.w / self.nf


@dataclass
class Cell:
    name: str
    ports: list
    devices: list


def _number(text, what, line):
    match = NUMBER.match(text)
    if not match:
        raise PlacementError(f"line {line}: {what} = {text!r} is not a number in um")
    return float(match.group(1))


def read_cell(text, name=None):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.split(";")[0].split("$ ")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PlacementError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))

    cell = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise PlacementError(f"line {number}: .subckt inside {cell.name}")
            if len(words) < 2:
                raise PlacementError(f"line {number}: .subckt without a name")
            if name is None or words[1] == name:
                cell = Cell(words[1], words[2:], [])
            continue
        if cell is None:
            continue
        if keyword == ".ends":
            if not cell.devices:
                raise PlacementError(f"{cell.name}: no MOSFET to place")
            return cell
        if keyword.startswith("."):
            raise PlacementError(f"line {number}: {words[0]} inside a cell is not handled")
        cell.devices.append(_read_device(words, number))
    if cell is None:
        raise PlacementError(f"no .subckt {name or ''}".strip())
    raise PlacementError(f"{cell.name}: .ends missing")


def _read_device(words, number):
    if words[0][0].lower() not in "xm":
        raise PlacementError(f"line {number}: {words[0]} is not a MOSFET")
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) != 5:
        raise PlacementError(f"line {number}: {words[0]} needs drain gate source bulk model")
    drain, gate, source, bulk, model = positional
    if not MODEL.match(model):
        raise PlacementError(f"line {number}: {model} is not a 1.8 V kit MOSFET")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise PlacementError(f"line {number}: {words[0]} has no {key.upper()}")
    w = _number(params["w"], "W", number)
    l = _number(params["l"], "L", number)
    nf = _number(params.get("nf", "1"), "nf", number)
    if nf < 1 or nf != int(nf):
        raise PlacementError(f"line {number}: nf = {params['nf']} is not a whole number")
    if "m" in params and _number(params["m"], "m", number) != 1:
        raise PlacementError(f"line {number}: m > 1 is not placed; list each device")
    if w <= 0 or l <= 0:
        raise PlacementError(f"line {number}: W and L must be positive")
    return Device(words[0], drain, gate, source, bulk, model, w, l, int(nf))


# IDENTIFICATION
# Pairs in ABBA rows and mirrors with the reference in the middle, after "Automated Placement
# Generation for Matching Devices in Analog Circuits" (Journal of Semiconductor Technology and
# Science, 2025), Section II.

def rails(cell):
    return {d.bulk for d in cell.devices}


def is_pair(a, b, supplies):
    same = (a.model, a.w, a.l, a.nf) == (b.model, b.w, b.l, b.nf)
    if not same or a.gate == b.gate or a.drain == b.drain:
        return False
    crossed = a.gate == b.drain and b.gate == a.drain
    return crossed or (a.source == b.source and a.source not in supplies)


def find_pairs(cell, used):
    supplies = rails(cell)
    pairs = []
    for i, a in enumerate(cell.devices):
        if a.name in used:
            continue
        for b in cell.devices[i + 1:]:
            if b.name not in used and is_pair(a, b, supplies):
                pairs.append((a, b))
                used.update((a.name, b.name))
                break
    return pairs


def find_mirrors(cell, used):
    groups = {}
    for d in cell.devices:
        if d.name not in used:
            groups.setdefault((d.model, d.l, d.gate, d.source), []).append(d)
    mirrors = []
    for members in groups.values():
        diodes = [d for d in members if d.drain == d.gate]
        if len(members) < 2 or not diodes:
            continue
        reference = max(diodes, key=lambda d: d.w)
        outputs = [d for d in members if d is not reference]
        mirrors.append((reference, outputs))
        used.update(d.name for d in members)
    return mirrors


# UNITS AND ROWS

@dataclass
class Unit:
    device: Device
    fingers: int
    orientation: int = 0       # 0: drain on the first contact; 1: source there
    x: float = 0.0             # left diffusion edge in its row

    @property
    def pitch(self):
        return self.device.l + 2 * CONTACT_TO_GATE

    @property
    def width(self):
        return self.fingers * self.pitch + 2 * CONTACT_TO_EDGE

    def contacts(self, orientation=None):
        o = self.orientation if orientation is None else orientation
        d = self.device
        return [d.drain if (j + o) % 2 == 0 else d.source for j in range(self.fingers + 1)]


@dataclass
class Array:
    kind: str                  # pair, mirror or single
    rows: list                 # bottom row first, each a list of units left to right
    merge: str = ""
    count: int = 0
    devices: list = field(default_factory=list)

    @property
    def polarity(self):
        return self.rows[0][0].device.polarity


def abba(length):
    return ["A" if i % 4 in (0, 3) else "B" for i in range(length)]


def pair_array(a, b):
    if a.nf == 1:
        rows = [[Unit(a, 1), Unit(b, 1)]]
    else:
        pattern = abba(a.nf)
        other = ["B" if p == "A" else "A" for p in pattern]
        rows = [[Unit(a if p == "A" else b, 1) for p in row] for row in (pattern, other)]
    return Array("pair", rows, devices=[a, b])


def mirror_array(reference, outputs, rows=1):
    # A long mirror is folded into rows that each hold a share of every device, with the
    # reference in the middle. The odd finger of an output alternates sides from row to row.
    # Outputs of several fingers a row go to the right side in reverse order and with the other
    # share, so that two outputs of one size (the bleed's two sinks) sit at mirrored places.
    array_rows = []
    for r in range(rows):
        left, right = [], []
        for i, d in enumerate(outputs):
            fingers = d.nf // rows
            if fingers == 1:
                (left if (i + r) % 2 == 0 else right).append(Unit(d, 1))
                continue
            half = fingers // 2
            more, less = fingers - half, half
            if (r + i) % 2:
                more, less = less, more
            left.append(Unit(d, more))
            right.insert(0, Unit(d, less))
        array_rows.append(list(reversed(left)) + [Unit(reference, reference.nf // rows)] + right)
    return Array("mirror", array_rows, devices=[reference] + outputs)


def fold(reference, outputs, length):
    """Rows for a mirror: a divisor of every finger count, which brings the row nearest the
    given length."""
    one_row = mirror_array(reference, outputs)
    decide(one_row)
    width = place_row(one_row.rows[0], one_row.merge)
    common = reference.nf
    for d in outputs:
        common = math.gcd(common, d.nf)
    divisors = [k for k in range(1, common + 1) if common % k == 0]
    return min(divisors, key=lambda k: abs(width / k - length))


def single_arrays(devices):
    arrays = []
    for polarity in "np":
        row = [Unit(d, d.nf) for d in sorted(devices, key=lambda d: d.model)
               if d.polarity == polarity]
        if row:
            arrays.append(Array("single", [row], devices=[u.device for u in row]))
    return arrays


# MERGE DECISION
# As in Fig. 5 of the same paper (Section III): the rows are walked from the bottom-left unit,
# the first unit of each row takes the orientation given by the count of failed attempts, and
# fewer than two failures means port merging.

def shares(left, right, left_orientation, right_orientation):
    a, b = left.device, right.device
    if (a.model, a.l, a.finger_width) != (b.model, b.l, b.finger_width):
        return False
    if a.l < MIN_ALL_CONTACTS and a.gate != b.gate:
        return False
    return left.contacts(left_orientation)[-1] == right.contacts(right_orientation)[0]


def chain(row, first):
    row[0].orientation = first
    for previous, unit in zip(row, row[1:]):
        for orientation in (0, 1):
            if shares(previous, unit, previous.orientation, orientation):
                unit.orientation = orientation
                break
        else:
            return False
    return True


def split_short_gates(array):
    # The generator staggers the poly contacts of fingers shorter than 0.26 um between top and
    # bottom, and the routing reaches gates from the top only, so such fingers are drawn apart.
    for index, row in enumerate(array.rows):
        split = []
        for unit in row:
            if unit.device.l < MIN_ALL_CONTACTS and unit.fingers > 1:
                split += [Unit(unit.device, 1) for _ in range(unit.fingers)]
            else:
                split.append(unit)
        array.rows[index] = split
    return array


def decide(array):
    count = 0
    while count < 2:
        trial = [[replace(u) for u in row] for row in array.rows]
        if all(chain(row, count) for row in trial):
            array.rows, array.merge, array.count = trial, "port", count
            return array
        count += 1
    for row in array.rows:
        middle = len(row) / 2
        for i, unit in enumerate(row):
            # an even count of fingers is its own mirror image
            unit.orientation = 1 if i + 0.5 < middle or unit.fingers % 2 == 0 else 0
    array.merge, array.count = "well", count
    return array


def place_row(row, merge):
    x = 0.0
    for i, unit in enumerate(row):
        if i:
            previous = row[i - 1]
            if merge == "port":
                x = previous.x + previous.fingers * previous.pitch
            else:
                gap = WELL_GAP if previous.device.model == unit.device.model else TYPE_GAP
                x = previous.x + previous.width + gap
        unit.x = x
    return row[-1].x + row[-1].width


# MEASUREMENT

def unit_height(unit):
    d = unit.device
    top = POLY_CONTACT[d.polarity] + POLY_CONTACT_TOP
    return d.finger_width + top + POLY_EXTENSION


def array_size(array):
    width = max(row[-1].x + row[-1].width for row in array.rows)
    height = sum(max(unit_height(u) for u in row) for row in array.rows)
    return width, height


def unmerged_size(array):
    width = max(sum(u.width + 2 * RING for u in row) + WELL_GAP * (len(row) - 1)
                for row in array.rows)
    height = sum(max(unit_height(u) + 2 * RING for u in row) for row in array.rows)
    return width, height


# PLACEMENT

def place(cell):
    used = set()
    mirrors = find_mirrors(cell, used)
    pairs = [pair_array(a, b) for a, b in find_pairs(cell, used)]
    for array in pairs:
        decide(split_short_gates(array))
    lengths = [place_row(row, a.merge) for a in pairs for row in a.rows]
    length = max(lengths) if lengths else MIRROR_ROW
    arrays = [mirror_array(r, o, fold(r, o, length)) for r, o in mirrors]
    for array in arrays:
        decide(split_short_gates(array))
        for row in array.rows:
            place_row(row, array.merge)
    arrays += pairs
    singles = single_arrays([d for d in cell.devices if d.name not in used])
    for array in singles:
        decide(split_short_gates(array))
        place_row(array.rows[0], array.merge)
    return arrays + singles


# MIRROR SYMMETRY

def matched_nets(arrays):
    couples = []
    for array in arrays:
        if array.kind == "pair":
            a, b = array.devices
            for couple in ((a.drain, b.drain), (a.gate, b.gate), (a.source, b.source)):
                if couple[0] != couple[1] and set(couple) not in [set(c) for c in couples]:
                    couples.append(couple)
    return couples


def drain_couples(arrays):
    """The drains of each pair, the high-impedance nodes whose wiring the router keeps short."""
    couples = []
    for array in arrays:
        if array.kind == "pair":
            a, b = array.devices
            if a.drain != b.drain and {a.drain, b.drain} not in [set(c) for c in couples]:
                couples.append((a.drain, b.drain))
    return couples


def partners(cell, arrays):
    """Net couples that the mirror image of the cell exchanges: those of its pairs, and those
    that follow from two devices of one size whose terminals map onto each other."""
    partner = {}
    for a, b in matched_nets(arrays):
        partner[a], partner[b] = b, a
    supplies = rails(cell)
    changed = True
    while changed:
        changed = False
        for d in cell.devices:
            for e in cell.devices:
                if e is d or (d.model, d.w, d.l, d.nf) != (e.model, e.w, e.l, e.nf):
                    continue
                for image in ((e.drain, e.gate, e.source), (e.source, e.gate, e.drain)):
                    new = image_couples((d.drain, d.gate, d.source), image, partner, supplies)
                    for n, m in new:
                        partner[n], partner[m] = m, n
                    changed = changed or bool(new)
    return partner


def image_couples(terminals, image, partner, supplies):
    known, new = False, []
    for n, m in zip(terminals, image):
        if n in partner or m in partner:
            if partner.get(n) != m:
                return []
            known = True
        elif n != m:
            if n in supplies or m in supplies or any({n, m} & set(c) for c in new):
                return []
            new.append((n, m))
    return new if known else []


def mirror_device(device, devices, partner):
    image = [partner.get(n, n) for n in (device.drain, device.gate, device.source)]
    for e in devices:
        if (e.model, e.w, e.l, e.nf) == (device.model, device.w, device.l, device.nf):
            if [e.drain, e.gate, e.source] in (image, image[::-1]):
                return e
    return None


def mirrored(units):
    width = units[-1].x + units[-1].width
    # an even count of fingers reads the same from either end
    return [replace(u, x=width - u.x - u.width, orientation=(u.orientation + u.fingers) % 2)
            for u in reversed(units)]


def concatenate(pieces):
    units = []
    for piece in pieces:
        x = 0.0
        if units:
            gap = WELL_GAP if units[-1].device.model == piece[0].device.model else TYPE_GAP
            x = units[-1].x + units[-1].width + gap
        units += [replace(u, x=x + u.x) for u in piece]
    return units


def split_pair(members, devices, partner):
    return len(members) == 2 and mirror_device(members[0], devices, partner) is members[1]


def floor_rows(arrays, partner):
    """Rows of the cell, bottom first. The one-row arrays and the single devices of a polarity
    that have a mirror image share a row, mirror-symmetric about one self-symmetric array in
    its middle; the rest take a row of their own on the outside."""
    devices = [d for a in arrays for d in a.devices]
    rows = []
    for polarity in "np":
        chosen = [a for a in arrays if a.polarity == polarity]
        tall = [(f"{a.kind}_{a.devices[0].name}_{n}", row) for a in chosen if len(a.rows) > 1
                for n, row in enumerate(a.rows)]
        items = [(a.devices, a.rows[0]) for a in chosen if len(a.rows) == 1 and a.kind != "single"]
        for a in chosen:
            if a.kind == "single":
                for d in a.devices:
                    units = [replace(u, orientation=0) for u in a.rows[0] if u.device is d]
                    place_row(units, "well")
                    items.append(([d], units))
        center, couples, outer, taken = [], [], [], set()
        for index, (members, units) in enumerate(items):
            if index in taken:
                continue
            image = {id(mirror_device(d, devices, partner)) for d in members}
            twin = [j for j, (other, _) in enumerate(items)
                    if j not in taken and {id(d) for d in other} == image]
            taken.add(index)
            if twin and twin[0] == index and len(members) > 1 and not center:
                center.append(units)
            elif twin and twin[0] == index and split_pair(members, devices, partner):
                # A second self-symmetric pair (the SR hold) is split into a couple of its own
                # devices, so that it stays in the flat row beside the nets that it shares.
                a, b = members
                right = [replace(u) for u in units if u.device is b]
                left = [replace(u, device=a) for u in right]
                for piece in (left, right):
                    place_row(piece, "well")
                couples.append((left, right))
            elif twin and twin[0] == index:
                outer.append(units)
            elif twin:
                taken.add(twin[0])
                couples.append((units, items[twin[0]][1]))
            else:
                outer.append(units)
        pieces = [mirrored(left) for left, _ in reversed(couples)] + center
        pieces += [right for _, right in couples]
        flat = [(f"{polarity}mos", concatenate(pieces))] if pieces else []
        side = [(f"{polarity}mos_outer", concatenate(outer))] if outer else []
        # The p flat row lies next to the n rows, so that nets on the two flat rows alone
        # (the latch's regeneration nodes) cross no pair row.
        rows += side + flat + tall if polarity == "n" else flat + tall + side
    return rows


# OUTPUT

def summary(cell, arrays):
    lines = [f"{cell.name}: {len(cell.devices)} devices in {len(arrays)} arrays"]
    lines.append(f"{'array':34s} {'merge':5s} {'count':>5s} {'unmerged um':>14s} "
                 f"{'merged um':>14s} {'um2':>7s} {'um2':>7s}")
    total_before = total_after = 0.0
    for array in arrays:
        name = array.kind + " " + " ".join(d.name for d in array.devices)
        bw, bh = unmerged_size(array)
        aw, ah = array_size(array)
        total_before += bw * bh
        total_after += aw * ah
        lines.append(f"{name[:34]:34s} {array.merge:5s} {array.count:5d} "
                     f"{bw:6.2f} x {bh:5.2f} {aw:6.2f} x {ah:5.2f} {bw * bh:7.1f} {aw * ah:7.1f}")
    lines.append(f"device area: unmerged {total_before:.1f} um2, merged {total_after:.1f} um2, "
                 f"ratio {total_after / total_before:.2f}")
    return "\n".join(lines)


def tcl(cell, arrays):
    partner = partners(cell, arrays)
    couples = [(a, b) for a, b in partner.items() if a < b]
    out = [f"set cell {cell.name}", f"set ports {{{' '.join(cell.ports)}}}"]
    out.append("set matched {" + " ".join(f"{{{a} {b}}}" for a, b in matched_nets(arrays)) + "}")
    out.append("set symmetric {" + " ".join(f"{{{a} {b}}}" for a, b in couples) + "}")
    out.append("set drains {" + " ".join(f"{{{a} {b}}}" for a, b in drain_couples(arrays)) + "}")
    out.append("set rows {")
    for name, row in floor_rows(arrays, partner):
        width = row[-1].x + row[-1].width
        bulks = {u.device.bulk for u in row}
        if len(bulks) != 1:
            raise PlacementError(f"row {name} mixes bulk nets {sorted(bulks)}")
        out.append(f"  {{name {name} polarity {row[0].device.polarity} bulk {bulks.pop()} "
                   f"width {width:.3f} units {{")
        for u in row:
            d = u.device
            nets = " ".join(u.contacts())
            out.append(f"    {{device {d.name} model {d.model} w {d.finger_width:.4g} "
                       f"l {d.l:.4g} nf {u.fingers} x {u.x:.3f} gate {d.gate} "
                       f"contacts {{{nets}}}}}")
        out.append("  }}")
    out.append("}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="placement of a cell's matched MOSFETs")
    parser.add_argument("netlist")
    parser.add_argument("--cell")
    parser.add_argument("-o", "--output", help="placement file (Tcl) for the drawing")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as f:
            cell = read_cell(f.read(), args.cell)
        arrays = place(cell)
    except (OSError, PlacementError) as error:
        print(f"place.py: {args.netlist}: {error}", file=sys.stderr)
        return 1
    print(summary(cell, arrays))
    if args.output:
        try:
            text = tcl(cell, arrays)
        except PlacementError as error:
            print(f"place.py: {args.netlist}: {error}", file=sys.stderr)
            return 1
        with open(args.output, "w") as f:
            f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
