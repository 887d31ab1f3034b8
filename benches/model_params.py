#!/usr/bin/env python3
"""Block runs for the model at one corner and mismatch sample, and the parameter file they make.

Run by signoff as the command of the model and agree benches (SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set); `python3 benches/model_params.py OUT.json` writes the parameter file alone.
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
GROUPS = ["B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BD"]
SWITCH_LEVELS = [0, 300, 600, 900, 1200]
LEAK_LEVELS = [0, 600, 1200]
CIN_CM = [0.05, 0.2, 0.4, 0.6, 0.8]
CIN_DIFF = [-1.2, -0.6, -0.3, -0.15, -0.07, -0.03, 0.0, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2]
TRIP_CM = ["0", "0.2", "0.4", "0.65"]
T_DECIDE = 31.25e-9
T_INTEGRATE = 19e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BlockRunError(RuntimeError):
    pass


# NETLIST UNDER TEST

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlockRunError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    """Port list and body lines of one .subckt."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
            continue
        if inside and head == ".ends":
            return ports, body
        if inside:
            body.append(line)
    raise BlockRunError(f"no complete .subckt {name} in the netlist")


def group_units(netlist_text):
    """Unit capacitors on each group port of cdac_array, counted from its instances."""
    ports, body = subckt_body(netlist_text, "cdac_array")
    if ports[0] != "TOP" or ports[1:] != GROUPS:
        raise BlockRunError(f"cdac_array ports are {ports}, expected TOP {' '.join(GROUPS)}")
    counts = {g: 0 for g in GROUPS}
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x") or "cap_mim" not in line:
            raise BlockRunError(f"unexpected line in cdac_array: {line}")
        top, bottom = words[1], words[2]
        if top != "TOP" or bottom not in counts:
            raise BlockRunError(f"unit not between TOP and a group: {line}")
        counts[bottom] += 1
    return [counts[g] for g in GROUPS]


def flatten_core(sar_adc_text, drop=("eqgen",)):
    """sar_core's body at the top level, each array group behind its own ammeter.

    Port nodes take the deck's names (every D input on one low source); the arrays' group nodes
    are split so that vm_<node> carries that group's current. Instances of the cells in drop are
    left out, so that the deck can hold their outputs.
    """
    ports, body = subckt_body(sar_adc_text, "sar_core")
    names = {"VSS": "0", "CMPP": "cmpp"}
    for port in ports:
        if port.startswith("D_P") or port.startswith("D_N"):
            names[port] = "dlow"
        names.setdefault(port, port.lower())
    out, arrays = [], 0
    for line in body:
        words = line.split()
        if words[0].lower().startswith("."):
            raise BlockRunError(f"control line inside sar_core: {line}")
        nodes = [names.get(w, w) for w in words[1:]]
        if words[-1] in drop:
            continue
        if words[-1] == "cdac_array":
            arrays += 1
            split = []
            for node in nodes[1:-1]:
                split.append(f"vm_{node.lower()} {node}_m {node} 0")
            nodes = [nodes[0]] + [f"{n}_m" for n in nodes[1:-1]] + [nodes[-1]]
            out.extend(split)
        out.append(" ".join([words[0]] + nodes))
    if arrays != 2:
        raise BlockRunError(f"sar_core holds {arrays} cdac_array instances, expected 2")
    return "\n".join(out) + "\n"


# RUNS

def run_deck(name, workdir, header, netlist, extra=None):
    """One block run: header, netlist under test, then the deck; returns its log."""
    text = (DECKS / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT)).replace("$DIR", str(workdir))
    deck = workdir / f"{name}.run.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    log = workdir / f"{name}.log"
    with open(log, "w") as handle, open(workdir / f"{name}.err", "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=errors)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited {result.returncode} (see {log})")
    return text


def first(pattern, text, what):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise BlockRunError(f"no {what} in the block log")
    return float(match.group(1))


# LOG READERS

def read_dac(log):
    """Group capacitances with both plates at 0.6 V, and the parasitic's self and mutual
    capacitance of each side on the grid of common mode and difference.

    Grid points with a plate outside 0-1.2 V are not simulated; each takes the value of the
    nearest difference simulated at its common mode.
    """
    groups = {}
    for side in "pn":
        values = []
        for g in GROUPS:
            match = re.search(rf"^cap {side} {g[1].lower()} 0\.6 0 ({NUMBER})\s*$", log, re.MULTILINE)
            if not match:
                raise BlockRunError(f"no capacitance of group {g} on side {side}")
            values.append(float(match.group(1)))
        groups[side] = values
    points = {}
    for side, cm, diff, own, mutual in re.findall(
            rf"^cin ([pn]) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", log, re.MULTILINE):
        points[(side, float(cm), float(diff))] = (float(own), float(mutual))
    cp = {"cm_v": CIN_CM, "diff_v": CIN_DIFF, "self": {}, "mutual": {}}
    for side in "pn":
        own_rows, mutual_rows = [], []
        for cm in CIN_CM:
            simulated = [d for d in CIN_DIFF if (side, cm, d) in points]
            if 0.0 not in simulated:
                raise BlockRunError(f"no parasitic at common mode {cm} V, side {side}")
            row = [points[(side, cm, min(simulated, key=lambda x: abs(x - d)))] for d in CIN_DIFF]
            own_rows.append([own for own, _ in row])
            mutual_rows.append([mutual for _, mutual in row])
        cp["self"][side] = own_rows
        cp["mutual"][side] = mutual_rows
    for side in "pn":
        if min(groups[side]) <= 0 or min(min(row) for row in cp["self"][side]) <= 0:
            raise BlockRunError(f"non-physical capacitance on side {side}")
    return groups, cp


def read_switch(log, leak_log):
    """R_on and hold pedestal against input, and the off-current table."""
    ron, pedestal = [], []
    for level in SWITCH_LEVELS:
        ron.append(first(rf"^ron_{level} = ({NUMBER})", log, f"R_on at {level} mV"))
        track = first(rf"^track_{level} = ({NUMBER})", log, f"tracked value at {level} mV")
        held = first(rf"^held_{level} = ({NUMBER})", log, f"held value at {level} mV")
        pedestal.append(held - track)
    if min(ron) <= 0:
        raise BlockRunError("non-positive switch on-resistance")
    leak = []
    for vin in LEAK_LEVELS:
        leak.append([first(rf"^leak_{vin}_{vtop} = ({NUMBER})", leak_log,
                           f"off-current at {vin}/{vtop} mV") for vtop in LEAK_LEVELS])
    return ron, pedestal, leak


def read_settle(log):
    """Effective time constant of each group's step, from the CLK edge to the decision."""
    rows = {g: (float(step), float(residual)) for g, step, residual in re.findall(
        rf"^settle (\d) ({NUMBER}) ({NUMBER})\s*$", log, re.MULTILINE)}
    taus = []
    for g in "876543210":
        if g not in rows:
            raise BlockRunError(f"no settling of group B{g}")
        step, residual = abs(rows[g][0]), max(abs(rows[g][1]), 1e-12)
        if step <= 0 or residual >= step:
            raise BlockRunError(f"group B{g} did not step (step {step} V)")
        taus.append(T_DECIDE / math.log(step / residual))
    return taus


def read_comparator(log):
    """Trip point against common mode, and the noise estimate from the input density."""
    failed = re.findall(r"^trip (\S+) failed", log, re.MULTILINE)
    if failed:
        raise BlockRunError(f"trip-point search failed at common mode {failed}")
    trips = dict(re.findall(rf"^trip ({NUMBER}) ({NUMBER})\s*$", log, re.MULTILINE))
    offset = []
    for cm in TRIP_CM:
        if cm not in trips:
            raise BlockRunError(f"no trip point at common mode {cm} V")
        offset.append(float(trips[cm]))
    densities = []
    for frequency, density in re.findall(rf"^noise {NUMBER} ({NUMBER}) ({NUMBER})\s*$", log,
                                         re.MULTILINE):
        if abs(float(frequency) / 10e6 - 1) > 0.01:
            raise BlockRunError(f"noise density read at {frequency} Hz, not 10 MHz")
        densities.append(float(density))
    if len(densities) != 2 or min(densities) <= 0:
        raise BlockRunError("no input noise density")
    # The preamp integrates for about 19 ns between equalisation and LCLK: a window of T has a
    # noise bandwidth of 1/(2T). White density only; the latch's own noise is left out.
    noise = max(densities) * math.sqrt(1.0 / (2.0 * T_INTEGRATE))
    return offset, noise


# PARAMETER FILE

def block_runs(workdir, header, netlist):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    netlist_text = Path(netlist).read_text()
    units = group_units(netlist_text)
    (workdir / "core.spice").write_text(flatten_core((ROOT / "spice" / "sar_adc.spice").read_text()))

    groups, cp = read_dac(run_deck("model_dac", workdir, header, netlist))
    ron, pedestal, leak = read_switch(run_deck("model_switch", workdir, header, netlist),
                                      run_deck("model_leak", workdir, header, netlist))
    taus = read_settle(run_deck("model_settle", workdir, header, netlist))
    offset, noise = read_comparator(run_deck("model_comparator", workdir, header, netlist))

    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    switch_levels = [v / 1000 for v in SWITCH_LEVELS]
    leak_levels = [v / 1000 for v in LEAK_LEVELS]
    return {
        "corner": corner,
        "sample": int(seed),
        "seed": int(seed) + 1000 * ["tt", "ss", "ff"].index(corner) if corner in ("tt", "ss", "ff") else int(seed),
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": 1.2,
        "vcm_in": 0.6,
        "r_source_ohm": 50.0,
        "clock_hz": 16e6,
        "cycles": 16,
        "track_cycles": 5,
        "groups": {"names": GROUPS, "units": {"p": units, "n": units}, "c_f": groups},
        "tracking_group": "B4",
        "cp_f": cp,
        # one switch's figures serve both sides, so the pedestal's mismatch between the sides
        # (a fixed offset and a gain term) is left out
        "ron_ohm": {"vin_v": switch_levels, "p": ron, "n": ron},
        "injection_v": {"vin_v": switch_levels, "p": pedestal, "n": pedestal},
        "leak_a": {"vin_v": leak_levels, "vtop_v": leak_levels, "p": leak, "n": leak},
        "settle": {"tau_s": taus, "t_decide_s": T_DECIDE},
        "offset_v": {"vcm_v": [float(c) for c in TRIP_CM], "v": offset},
        "noise_v_rms": noise,
        # below 1/8 LSB at every corner (comparator_memory), so the model leaves it out
        "memory_v": 0.0,
    }


def from_environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BlockRunError(f"{missing} is not set: run through signoff") from None
    return block_runs(workdir, header, netlist), workdir


def summary(params):
    """A few of the block runs' figures, printed beside the model's."""
    p_side = params["groups"]["c_f"]["p"]
    cp_mid = params["cp_f"]["self"]["p"][CIN_CM.index(0.6)][CIN_DIFF.index(0.0)]
    offsets = params["offset_v"]["v"]
    return {
        "cs_pf": sum(p_side) * 1e12,
        "cp_over_cs_pct": 100 * cp_mid / sum(p_side),
        "ron_max_ohm": max(params["ron_ohm"]["p"]),
        "tau_max_ns": max(params["settle"]["tau_s"]) * 1e9,
        "offset_mv": offsets[-1] * 1e3,
        "offset_span_mv": (max(offsets) - min(offsets)) * 1e3,
        "comparator_noise_uv_estimate": params["noise_v_rms"] * 1e6,
    }


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        params, _ = from_environment()
    except (BlockRunError, OSError, ValueError) as error:
        sys.exit(f"model_params: {error}")
    Path(sys.argv[1]).write_text(json.dumps(params, indent=1) + "\n")
    for name, value in summary(params).items():
        print(f"{name} = {value:.4g}")
