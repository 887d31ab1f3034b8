#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys

# One BLAS thread: the model runs beside the benches, within their share of the cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

BOLTZMANN = 1.380649e-23
BITS = 10
SIDES = ("p", "n")
GROUP_NAMES = ["B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BD"]
TERMS = ("mismatch", "parasitic", "tracking", "injection", "ktc", "leakage", "settling",
         "offset", "noise", "memory")
TRACK_STEPS = 250           # exponential steps over the track window
MEMORY_OVERDRIVE_V = 0.6    # the comparator_memory bench's large decision
PHASE_RAD = 0.3             # keeps sample 0 off an exact code transition
DC_CHANGE_S = 100e-9        # dc8 changes its input this long after the hold


class ParameterError(Exception):
    pass


# PARAMETER FILE

def _get(tree, key, where):
    if not isinstance(tree, dict):
        raise ParameterError(f"{where or 'top level'}: expected an object")
    if key not in tree:
        raise ParameterError(f"missing key '{where + '.' if where else ''}{key}'")
    return tree[key]


def _number(tree, key, where="", low=None, high=None):
    value = _get(tree, key, where)
    name = f"{where + '.' if where else ''}{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"'{name}' must be a finite number, got {value!r}")
    if low is not None and value < low:
        raise ParameterError(f"'{name}' = {value} is below {low}")
    if high is not None and value > high:
        raise ParameterError(f"'{name}' = {value} is above {high}")
    return float(value)


def _integer(tree, key, where="", low=None):
    value = _number(tree, key, where, low=low)
    if value != int(value):
        raise ParameterError(f"'{key}' must be an integer, got {value}")
    return int(value)


def _vector(value, name, length=None, low=None):
    if not isinstance(value, list) or not value:
        raise ParameterError(f"'{name}' must be a non-empty list, got {value!r}")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ParameterError(f"'{name}' holds a value that is not a finite number: {item!r}")
    array = np.array(value, dtype=float)
    if length is not None and array.size != length:
        raise ParameterError(f"'{name}' must hold {length} values, holds {array.size}")
    if low is not None and np.any(array < low):
        raise ParameterError(f"'{name}' holds a value below {low}")
    return array


def _axis(value, name):
    axis = _vector(value, name)
    if axis.size < 2 or np.any(np.diff(axis) <= 0):
        raise ParameterError(f"'{name}' must hold at least two strictly increasing values")
    return axis


def _table(tree, key, axis_key, low=None):
    """A 1-D table per side against one axis."""
    block = _get(tree, key, "")
    axis = _axis(_get(block, axis_key, key), f"{key}.{axis_key}")
    sides = {s: _vector(_get(block, s, key), f"{key}.{s}", axis.size, low) for s in SIDES}
    return axis, sides


def _parasitic(tree):
    """Top-plate parasitic: against the plate's own voltage (vtop_v), or against both plates'
    common mode and difference (cm_v, diff_v: self and mutual capacitance of each side)."""
    block = _get(tree, "cp_f", "")
    if "vtop_v" in block:
        axis, sides = _table(tree, "cp_f", "vtop_v", low=0)
        return {"form": "own", "axis": axis, **sides}
    cm = _axis(_get(block, "cm_v", "cp_f"), "cp_f.cm_v")
    diff = _axis(_get(block, "diff_v", "cp_f"), "cp_f.diff_v")
    result = {"form": "both", "cm": cm, "diff": diff}
    for kind, low in (("self", 0), ("mutual", None)):
        part = _get(block, kind, "cp_f")
        for side in SIDES:
            rows = _get(part, side, f"cp_f.{kind}")
            name = f"cp_f.{kind}.{side}"
            if not isinstance(rows, list) or len(rows) != cm.size:
                raise ParameterError(f"'{name}' must hold one row for each of the {cm.size} "
                                     f"common modes")
            result[f"{kind}_{side}"] = np.array([_vector(row, f"{name}[{i}]", diff.size, low)
                                                 for i, row in enumerate(rows)])
    return result


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read {what} {path}: {error.strerror}")


def load_parameters(path):
    text = read_text(path, "parameter file")
    try:
        tree = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}")
    return check_parameters(tree)


def check_parameters(tree):
    p = {}
    corner = _get(tree, "corner", "")
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"'corner' must be a name, got {corner!r}")
    p["corner"] = corner
    p["sample"] = _integer(tree, "sample", low=0)
    p["seed"] = _integer(tree, "seed", low=0)
    p["temp_k"] = _number(tree, "temp_c", low=-273.15) + 273.15
    p["vdd"] = _number(tree, "vdd", low=0)
    p["vref"] = _number(tree, "vref", low=1e-3)
    p["vcm_in"] = _number(tree, "vcm_in")
    p["r_source"] = _number(tree, "r_source_ohm", low=0)
    p["clock_hz"] = _number(tree, "clock_hz", low=1.0)
    p["cycles"] = _integer(tree, "cycles", low=1)
    p["track_cycles"] = _integer(tree, "track_cycles", low=1)
    if p["track_cycles"] + BITS + 1 > p["cycles"]:
        raise ParameterError(f"'cycles' = {p['cycles']} leaves no room for {p['track_cycles']} "
                             f"track cycles, {BITS} decisions and the output cycle")

    groups = _get(tree, "groups", "")
    names = _get(groups, "names", "groups")
    if names != GROUP_NAMES:
        raise ParameterError(f"'groups.names' must be {GROUP_NAMES}, got {names!r}")
    units = _get(groups, "units", "groups")
    c_f = _get(groups, "c_f", "groups")
    p["units"], p["c_f"] = {}, {}
    for s in SIDES:
        count = _vector(_get(units, s, "groups.units"), f"groups.units.{s}", len(names), low=1)
        if np.any(count != np.round(count)):
            raise ParameterError(f"'groups.units.{s}' must hold whole unit counts")
        p["units"][s] = count
        p["c_f"][s] = _vector(_get(c_f, s, "groups.c_f"), f"groups.c_f.{s}", len(names), low=1e-18)

    tracking = _get(tree, "tracking_group", "")
    if tracking not in names[:-1]:
        raise ParameterError(f"'tracking_group' must name one of {names[:-1]}, got {tracking!r}")
    p["tracking"] = names.index(tracking)

    p["cp"] = _parasitic(tree)
    p["ron_v"], p["ron"] = _table(tree, "ron_ohm", "vin_v", low=0)
    p["inj_v"], p["inj"] = _table(tree, "injection_v", "vin_v")

    leak = _get(tree, "leak_a", "")
    p["leak_vin"] = _axis(_get(leak, "vin_v", "leak_a"), "leak_a.vin_v")
    p["leak_vtop"] = _axis(_get(leak, "vtop_v", "leak_a"), "leak_a.vtop_v")
    p["leak"] = {}
    for s in SIDES:
        rows = _get(leak, s, "leak_a")
        if not isinstance(rows, list) or len(rows) != p["leak_vin"].size:
            raise ParameterError(f"'leak_a.{s}' must hold one row for each of the "
                                 f"{p['leak_vin'].size} inputs")
        p["leak"][s] = np.array([_vector(row, f"leak_a.{s}[{i}]", p["leak_vtop"].size)
                                 for i, row in enumerate(rows)])

    settle = _get(tree, "settle", "")
    p["tau"] = _vector(_get(settle, "tau_s", "settle"), "settle.tau_s", len(names) - 1, low=0)
    p["t_decide"] = _number(settle, "t_decide_s", "settle", low=0,
                            high=1.0 / p["clock_hz"])

    offset = _get(tree, "offset_v", "")
    p["offset_vcm"] = _axis(_get(offset, "vcm_v", "offset_v"), "offset_v.vcm_v")
    p["offset"] = _vector(_get(offset, "v", "offset_v"), "offset_v.v", p["offset_vcm"].size)
    p["noise"] = _number(tree, "noise_v_rms", low=0)
    p["memory"] = _number(tree, "memory_v")
    return p


# STIMULUS

class Sine:
    """Differential sine, coherent over the record."""

    def __init__(self, count, cycles, amplitude, sample_rate):
        self.count = count
        self.amplitude = amplitude
        self.omega = 2 * math.pi * cycles / count * sample_rate
        self.sample_rate = sample_rate

    def _phase(self, n, t):
        return self.omega * (n / self.sample_rate + t) + PHASE_RAD

    def diff(self, n, t):
        return self.amplitude * np.sin(self._phase(n, t))

    def slope(self, n, t):
        return self.amplitude * self.omega * np.cos(self._phase(n, t))


class Steps:
    """DC differential inputs, one a conversion; each changes to the next a while after its hold."""

    def __init__(self, values, change_after=DC_CHANGE_S):
        self.values = np.asarray(values, dtype=float)
        self.count = self.values.size
        self.change_after = change_after

    def diff(self, n, t):
        later = np.minimum(n + 1, self.count - 1)
        return np.where(t < self.change_after, self.values[n], self.values[later])

    def slope(self, n, t):
        return np.zeros(np.broadcast(n, t).shape)


# ARRAY AND PARASITIC

def group_caps(p, side, terms):
    """Each group as drawn, or its unit count times the side's mean unit."""
    c = p["c_f"][side]
    if "mismatch" in terms:
        return c.copy()
    units = p["units"][side]
    return units * c.sum() / units.sum()


FINE_STEP = 0.01
FINE_AXIS = np.arange(-0.2, 1.4 + FINE_STEP / 2, FINE_STEP)   # V, both plates


def grid_lookup(cm_axis, diff_axis, table, vp, vn):
    """Bilinear in common mode and difference, held at the table's edges."""
    cm = np.clip((vp + vn) / 2, cm_axis[0], cm_axis[-1])
    diff = np.clip(vp - vn, diff_axis[0], diff_axis[-1])
    i = np.clip(np.searchsorted(cm_axis, cm) - 1, 0, cm_axis.size - 2)
    j = np.clip(np.searchsorted(diff_axis, diff) - 1, 0, diff_axis.size - 2)
    wi = (cm - cm_axis[i]) / (cm_axis[i + 1] - cm_axis[i])
    wj = (diff - diff_axis[j]) / (diff_axis[j + 1] - diff_axis[j])
    return (table[i, j] * (1 - wi) * (1 - wj) + table[i + 1, j] * wi * (1 - wj)
            + table[i, j + 1] * (1 - wi) * wj + table[i + 1, j + 1] * wi * wj)


def running_integral(values, axis):
    """Trapezoid integral along one axis of the fine grid, zero at 0 V."""
    steps = 0.5 * (np.take(values, range(1, FINE_AXIS.size), axis)
                   + np.take(values, range(0, FINE_AXIS.size - 1), axis)) * FINE_STEP
    shape = list(values.shape)
    shape[axis] = 1
    total = np.concatenate([np.zeros(shape), np.cumsum(steps, axis=axis)], axis=axis)
    zero = int(np.argmin(np.abs(FINE_AXIS)))
    return total - np.take(total, [zero], axis)


class ComparatorInput:
    """Charge of the top plates' parasitic (switch, wire, comparator) against both plates.

    Q_p(vp, vn) = int_0^vp Cpp(u, vn) du - int_0^vn Mn(0, w) dw, where Cpp is the P plate's own
    capacitance and Mn the charge that the P plate takes in as the N plate rises (mutual);
    Q_n likewise. A pair device that is off has no channel, so Cpp falls as P rises above N.
    """

    def __init__(self, cpp, cnn, mutual_p_row, mutual_n_column):
        self.charge_p = running_integral(cpp, 0) - running_integral(mutual_n_column, 1)
        self.charge_n = running_integral(cnn, 1) - running_integral(mutual_p_row, 0)

    @classmethod
    def from_parameters(cls, p, caps, terms):
        vp, vn = np.meshgrid(FINE_AXIS, FINE_AXIS, indexing="ij")
        cp = p["cp"]
        if "parasitic" not in terms:
            # the constant that puts full scale at exactly +-VREF, and no coupling
            cpp = np.full(vp.shape, caps["p"][p["tracking"]])
            cnn = np.full(vp.shape, caps["n"][p["tracking"]])
            return cls(cpp, cnn, np.zeros(vp.shape), np.zeros(vp.shape))
        if cp["form"] == "own":
            cpp = np.interp(vp, cp["axis"], cp["p"])
            cnn = np.interp(vn, cp["axis"], cp["n"])
            return cls(cpp, cnn, np.zeros(vp.shape), np.zeros(vp.shape))
        look = lambda table, a, b: grid_lookup(cp["cm"], cp["diff"], table, a, b)
        cpp = look(cp["self_p"], vp, vn)
        cnn = look(cp["self_n"], vp, vn)
        zeros = np.zeros(vp.shape)
        mutual_p_row = look(cp["mutual_p"], vp, zeros)      # at vn = 0, against vp
        mutual_n_column = look(cp["mutual_n"], zeros, vn)   # at vp = 0, against vn
        return cls(cpp, cnn, mutual_p_row, mutual_n_column)

    def evaluate(self, vp, vn):
        """Both charges and their four partial derivatives, bilinear on the fine grid."""
        fp = (np.asarray(vp, dtype=float) - FINE_AXIS[0]) / FINE_STEP
        fn = (np.asarray(vn, dtype=float) - FINE_AXIS[0]) / FINE_STEP
        i = np.clip(np.floor(fp).astype(int), 0, FINE_AXIS.size - 2)
        j = np.clip(np.floor(fn).astype(int), 0, FINE_AXIS.size - 2)
        wi, wj = fp - i, fn - j
        result = []
        for grid in (self.charge_p, self.charge_n):
            q00, q10 = grid[i, j], grid[i + 1, j]
            q01, q11 = grid[i, j + 1], grid[i + 1, j + 1]
            value = q00 * (1 - wi) * (1 - wj) + q10 * wi * (1 - wj) + q01 * (1 - wi) * wj + q11 * wi * wj
            d_p = ((q10 - q00) * (1 - wj) + (q11 - q01) * wj) / FINE_STEP
            d_n = ((q01 - q00) * (1 - wi) + (q11 - q10) * wi) / FINE_STEP
            result.append((value, d_p, d_n))
        return result


class Plates:
    """Both top plates: Q_s = sum C_k (v_s - vb_k) + Q_s(vp, vn) of the parasitic, as charge."""

    def __init__(self, caps, parasitic):
        self.caps = caps
        self.total = {s: caps[s].sum() for s in SIDES}
        self.parasitic = parasitic

    def c_total(self, side, vp, vn):
        """A plate's own capacitance with the other plate held."""
        (qp, dpp, dpn), (qn, dnp, dnn) = self.parasitic.evaluate(vp, vn)
        return self.total[side] + (dpp if side == "p" else dnn)

    def charges(self, v, bottoms):
        (qp, _, _), (qn, _, _) = self.parasitic.evaluate(v["p"], v["n"])
        return {"p": self.total["p"] * v["p"] + qp - bottoms["p"] @ self.caps["p"],
                "n": self.total["n"] * v["n"] + qn - bottoms["n"] @ self.caps["n"]}

    def voltages(self, charges, bottoms):
        """Solve both charge equations for both plates (Newton; the parasitic is a few percent)."""
        target = {s: charges[s] + bottoms[s] @ self.caps[s] for s in SIDES}
        vp = target["p"] / (self.total["p"] * 1.03)
        vn = target["n"] / (self.total["n"] * 1.03)
        for _ in range(8):
            (qp, dpp, dpn), (qn, dnp, dnn) = self.parasitic.evaluate(vp, vn)
            fp = self.total["p"] * vp + qp - target["p"]
            fn = self.total["n"] * vn + qn - target["n"]
            a, b = self.total["p"] + dpp, dpn
            c, d = dnp, self.total["n"] + dnn
            det = a * d - b * c
            vp, vn = vp - (d * fp - b * fn) / det, vn - (a * fn - c * fp) / det
        return {"p": vp, "n": vn}


# TRACKING

def tracking_lag(p, side, plates, vin, slope, n, terms):
    """Input minus top plate at the hold edge, as phi * (its value at track start) + lag.

    Ct dv/dt - C_B4 dvin/dt = (vin - v) / (R_source + R_on(vin)), so the error e = vin - v obeys
    de/dt = (1 - C_B4/Ct) dvin/dt - e / tau, integrated exactly over each step. vin and slope
    hold both sides; Ct is the plate's own capacitance with the other plate at its input.
    """
    period = 1.0 / p["clock_hz"]
    start = -p["track_cycles"] * period
    phi = np.ones(n.size)
    lag = np.zeros(n.size)
    if "tracking" not in terms:
        return np.zeros(n.size), lag
    dt = -start / TRACK_STEPS
    c4 = plates.caps[side][p["tracking"]]
    for k in range(TRACK_STEPS):
        t = start + (k + 0.5) * dt
        vp, vn = vin["p"](n, t), vin["n"](n, t)
        v = vp if side == "p" else vn
        ct = plates.c_total(side, vp, vn)
        tau = (p["r_source"] + np.interp(v, p["ron_v"], p["ron"][side])) * ct
        decay = np.exp(-dt / np.maximum(tau, 1e-300))
        drive = (1 - c4 / ct) * slope[side](n, t) * tau
        lag = lag * decay + drive * (1 - decay)
        phi = phi * decay
    return phi, lag


# HOLD

def injection(p, side, vin, terms):
    if "injection" not in terms:
        return 0.0
    return np.interp(vin, p["inj_v"], p["inj"][side])


def ktc(p, c_total, draw, terms):
    if "ktc" not in terms:
        return 0.0
    return np.sqrt(BOLTZMANN * p["temp_k"] / c_total) * draw


# LEAKAGE

def bilinear(x, y, x_axis, y_axis, table):
    """Table[row = x, column = y], clamped at its edges."""
    rows = np.array([np.interp(y, y_axis, row) for row in table])
    xc = np.clip(x, x_axis[0], x_axis[-1])
    j = np.clip(np.searchsorted(x_axis, xc) - 1, 0, x_axis.size - 2)
    w = (xc - x_axis[j]) / (x_axis[j + 1] - x_axis[j])
    index = np.arange(np.size(x))
    return rows[j, index] * (1 - w) + rows[j + 1, index] * w


def leak_charge(p, side, vin, vtop, n, t0, t1, terms):
    """Off-current into the plate over [t0, t1] after the hold, input at the midpoint."""
    if "leakage" not in terms or t1 <= t0:
        return 0.0
    current = bilinear(vin(n, 0.5 * (t0 + t1)), vtop, p["leak_vin"], p["leak_vtop"],
                       p["leak"][side])
    return current * (t1 - t0)


# COMPARATOR

def threshold(p, vcm, draw, previous_overdrive, terms):
    lsb = 2 * p["vref"] / 2 ** BITS
    level = np.zeros(vcm.size)
    if "offset" in terms:
        level = level + np.interp(vcm, p["offset_vcm"], p["offset"])
    if "noise" in terms:
        level = level + p["noise"] * draw
    # Memory pulls the threshold toward the last decision, in proportion to its overdrive up to
    # the bench's 600 mV; a shift within 1/8 LSB is taken as none.
    if "memory" in terms and abs(p["memory"]) > lsb / 8 and previous_overdrive is not None:
        weight = np.minimum(np.abs(previous_overdrive) / MEMORY_OVERDRIVE_V, 1.0)
        level = level - p["memory"] * np.sign(previous_overdrive) * weight
    return level


def settling_residual(steps, t, tau_of):
    """What is left of each earlier step at time t: the plate lags behind its final value."""
    residual = 0.0
    for size, t_step, group in steps:
        tau = tau_of[group]
        if tau > 0:
            residual = residual + size * np.exp(-(t - t_step) / tau)
    return residual


# CONVERSION

def convert(p, stimulus, terms=TERMS, seen=None):
    """Codes of every conversion of the stimulus, with the chosen terms on.

    seen, if given, collects the range of comparator common mode that the decisions met.
    """
    terms = set(terms)
    unknown = terms - set(TERMS)
    if unknown:
        raise ValueError(f"unknown terms {sorted(unknown)}")
    count = stimulus.count
    n = np.arange(count)
    period = 1.0 / p["clock_hz"]
    vref, g4 = p["vref"], p["tracking"]
    tau_of = p["tau"] if "settling" in terms else np.zeros(p["tau"].size)

    rng = np.random.default_rng(p["seed"])
    ktc_draw = {s: rng.standard_normal(count) for s in SIDES}
    noise_draw = rng.standard_normal((BITS, count))

    sign = {"p": 0.5, "n": -0.5}
    vin = {s: (lambda n, t, k=sign[s]: p["vcm_in"] + k * stimulus.diff(n, t)) for s in SIDES}
    slope = {s: (lambda n, t, k=sign[s]: k * stimulus.slope(n, t)) for s in SIDES}
    caps = {s: group_caps(p, s, terms) for s in SIDES}
    plates = Plates(caps, ComparatorInput.from_parameters(p, caps, terms))
    lag = {s: tracking_lag(p, s, plates, vin, slope, n, terms) for s in SIDES}

    # The track starts from the last conversion's plate, which the tracking almost forgets, so
    # the record is solved as a loop: guess, convert, correct the start, until it stays put.
    start_error = {s: np.zeros(count) for s in SIDES}
    for _ in range(20):
        codes, end_plate = _conversions(p, vin, plates, lag, start_error, ktc_draw, noise_draw,
                                        tau_of, terms, n, period, seen)
        change = 0.0
        t_track = -p["track_cycles"] * period
        for s in SIDES:
            vin_start = vin[s](n, t_track)
            c_start = plates.c_total(s, vin["p"](n, t_track), vin["n"](n, t_track))
            c4_share = plates.caps[s][g4] / c_start
            plate_start = np.roll(end_plate[s], 1) + c4_share * (vin_start - vref)
            new = vin_start - plate_start
            change = max(change, float(np.max(np.abs(lag[s][0] * (new - start_error[s])))))
            start_error[s] = new
        if change < 1e-12:
            break
    return codes


def _conversions(p, vin, plates, lag, start_error, ktc_draw, noise_draw, tau_of, terms, n, period,
                 seen_range=None):
    count = n.size
    vref, g4, t_decide = p["vref"], p["tracking"], p["t_decide"]
    charge, bottoms, steps, v = {}, {}, {}, {}

    # hold, then B4 from the input to VREF
    tracked, held = {}, {}
    for s in SIDES:
        phi, lag_s = lag[s]
        tracked[s] = vin[s](n, 0.0) - (phi * start_error[s] + lag_s)
    for s in SIDES:
        c_hold = plates.c_total(s, tracked["p"], tracked["n"])
        held[s] = (tracked[s] + injection(p, s, vin[s](n, 0.0), terms)
                   + ktc(p, c_hold, ktc_draw[s], terms))
        bottoms[s] = np.full((count, len(GROUP_NAMES)), vref)
        bottoms[s][:, g4] = vin[s](n, 0.0)
    charge = plates.charges(held, bottoms)
    for s in SIDES:
        bottoms[s][:, g4] = vref
    v = plates.voltages(charge, bottoms)
    for s in SIDES:
        steps[s] = [(v[s] - held[s], 0.0, g4)]

    codes = np.zeros(count, dtype=int)
    overdrive = None
    for i in range(BITS):
        edge = i * period
        t = edge + t_decide

        # leakage from this cycle's edge to the decision
        for s in SIDES:
            charge[s] = charge[s] + leak_charge(p, s, vin[s], v[s], n, edge, t, terms)
        v = plates.voltages(charge, bottoms)

        seen = {s: v[s] - settling_residual(steps[s], t, tau_of) for s in SIDES}
        difference = seen["p"] - seen["n"]
        common = 0.5 * (seen["p"] + seen["n"])
        if seen_range is not None:
            seen_range[i] = (float(common.min()), float(common.max()))
        level = threshold(p, common, noise_draw[i], overdrive, terms)
        decision = difference > level
        overdrive = difference - level
        codes += decision.astype(int) << (BITS - 1 - i)
        if i == BITS - 1:
            break

        # leakage to the next edge, then the higher side's group to VSS; the other plate
        # follows a little through the comparator's mutual capacitance
        for s in SIDES:
            charge[s] = charge[s] + leak_charge(p, s, vin[s], v[s], n, t, edge + period, terms)
        v = plates.voltages(charge, bottoms)
        bottoms["p"][decision, i] = 0.0
        bottoms["n"][~decision, i] = 0.0
        before = v
        v = plates.voltages(charge, bottoms)
        for s in SIDES:
            steps[s].append((v[s] - before[s], edge + period, i))

    # all bottoms back to VREF for the next track
    for s in SIDES:
        bottoms[s][:] = vref
    end_plate = plates.voltages(charge, bottoms)
    return codes, end_plate


# SPECTRUM

def spectrum(codes, signal_bin):
    """One-sided power of each bin, codes squared."""
    count = codes.size
    two_sided = np.abs(np.fft.fft(codes)) ** 2 / count ** 2
    one_sided = two_sided[: count // 2 + 1].copy()
    one_sided[1: count // 2] *= 2
    return one_sided


def figures(codes, signal_bin, vref):
    """SNDR over every bin but DC; the error is that noise and distortion in volts rms."""
    power = spectrum(codes, signal_bin)
    signal = power[signal_bin]
    rest = np.delete(power[1:], signal_bin - 1)
    noise = rest.sum()
    sndr = 10 * math.log10(signal / noise)
    lsb = 2 * vref / 2 ** BITS
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / rest.max()),
        "enob": (sndr - 1.76) / 6.02,
        "error_mv": math.sqrt(noise) * lsb * 1e3,
    }


def sine_record(p, count, signal_bin, dbfs):
    if math.gcd(count, signal_bin) != 1 or not 0 < signal_bin < count // 2:
        raise ValueError(f"bin {signal_bin} is not coherent in a record of {count}")
    amplitude = p["vref"] * 10 ** (dbfs / 20)
    return Sine(count, signal_bin, amplitude, p["clock_hz"] / p["cycles"])


def shares(p, stimulus, signal_bin):
    """Each term's share, in mV rms at the input: sqrt(err_term^2 - err_ideal^2).

    err is the record's noise and distortion (every bin but DC and the signal) with only that
    term on; err_ideal, the quantisation alone. They add in quadrature, so
    share_rss_mv ~ error_excess_mv = sqrt(err_all^2 - err_ideal^2). A term that lowers the error
    below the quantisation's gets a negative share.
    """
    ideal = figures(convert(p, stimulus, ()), signal_bin, p["vref"])["error_mv"]
    result = {"error_ideal_mv": ideal}
    rss = 0.0
    for term in TERMS:
        error = figures(convert(p, stimulus, (term,)), signal_bin, p["vref"])["error_mv"]
        excess = error ** 2 - ideal ** 2
        result[f"share_{term}_mv"] = math.copysign(math.sqrt(abs(excess)), excess)
        rss += excess
    result["share_rss_mv"] = math.copysign(math.sqrt(abs(rss)), rss)
    return result


# LINEARITY

OVERRANGE = 1.05            # the ramp's ends, against VREF, beyond full scale (about 1.02 VREF)
RAMP_CONVERSIONS = 2 ** 16


def ramp_codes(p, conversions=RAMP_CONVERSIONS, terms=TERMS):
    values = np.linspace(-OVERRANGE, OVERRANGE, conversions) * p["vref"]
    return convert(p, Steps(values), terms)


def histogram_linearity(codes):
    """DNL and INL (LSB) of codes 1..1022 from their histogram, end-point fit; missing codes."""
    counts = np.bincount(codes, minlength=2 ** BITS)[1:-1].astype(float)
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl = inl - np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl, int(np.sum(counts == 0))


# DC INPUTS

def read_inputs(path):
    """Differential inputs in volts: '.param vdK = X' lines, or one number a line."""
    text = read_text(path, "inputs")
    params = re.findall(r"^\.param\s+vd(\d+)\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if params:
        found = {}
        for index, value in params:
            found[int(index)] = value
        if sorted(found) != list(range(1, len(found) + 1)):
            raise ParameterError(f"{path}: inputs vd1..vdN expected, found {sorted(found)}")
        items = [found[k] for k in range(1, len(found) + 1)]
    else:
        items = [line.split("#")[0].strip() for line in text.splitlines()]
        items = [item for item in items if item and not item.startswith("*")]
    values = []
    for item in items:
        try:
            values.append(float(item))
        except ValueError:
            raise ParameterError(f"{path}: input {item!r} is not a number")
    if not values or not all(math.isfinite(x) for x in values):
        raise ParameterError(f"{path}: no finite inputs")
    return values


# COMMAND LINE

def parse_terms(text):
    if text == "all":
        return TERMS
    if text == "none":
        return ()
    terms = tuple(t for t in text.split(",") if t)
    bad = [t for t in terms if t not in TERMS]
    if bad:
        raise argparse.ArgumentTypeError(f"unknown terms {bad}; known: {', '.join(TERMS)}")
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="sar_model.py",
        description="Behavioural model of the zanrailsar converter. Prints 'name = number' lines.")
    parser.add_argument("params", help="parameter file (JSON) from the model bench")
    parser.add_argument("--record", type=int, default=4096, help="conversions in the record")
    parser.add_argument("--bin", type=int, default=2007, help="signal bin, coherent")
    parser.add_argument("--dbfs", type=float, default=-0.5, help="amplitude against +-VREF")
    parser.add_argument("--codes-in", metavar="INPUTS",
                        help="convert these DC differential inputs and print code_K lines")
    parser.add_argument("--terms", type=parse_terms, default=TERMS,
                        help=f"comma list of terms, all or none (default all): {','.join(TERMS)}")
    parser.add_argument("--no-shares", action="store_true", help="skip the per-term shares")
    parser.add_argument("--ramp", type=int, default=RAMP_CONVERSIONS,
                        help="conversions of the ramp for DNL and INL, 0 for none")
    args = parser.parse_args(argv)

    try:
        p = load_parameters(args.params)
        if args.codes_in:
            values = read_inputs(args.codes_in)
            codes = convert(p, Steps(values), args.terms)
            for k, code in enumerate(codes, 1):
                print(f"code_{k} = {code}")
            return 0
        stimulus = sine_record(p, args.record, args.bin, args.dbfs)
        common = {}
        result = figures(convert(p, stimulus, args.terms, common), args.bin, p["vref"])
        if args.ramp:
            dnl, inl, missing = histogram_linearity(ramp_codes(p, args.ramp, args.terms))
    except (ParameterError, ValueError) as error:
        print(f"sar_model.py: error: {error}", file=sys.stderr)
        return 2

    for name in ("sndr_db", "sfdr_db", "enob"):
        print(f"{name} = {result[name]:.3f}")
    low = min(v[0] for v in common.values())
    high = max(v[1] for v in common.values())
    print(f"vcm_decision_min_v = {low:.4f}")
    print(f"vcm_decision_max_v = {high:.4f}")
    if "offset" in args.terms and (low < p["offset_vcm"][0] or high > p["offset_vcm"][-1]):
        print(f"sar_model.py: note: decisions met a common mode of {low:.3f} to {high:.3f} V; "
              f"the offset table covers {p['offset_vcm'][0]:g} to {p['offset_vcm'][-1]:g} V "
              f"and is held at its end values beyond", file=sys.stderr)
    print(f"error_total_mv = {result['error_mv']:.4f}")
    if args.ramp:
        print(f"dnl_max_lsb = {np.abs(dnl).max():.4f}")
        print(f"inl_max_lsb = {np.abs(inl).max():.4f}")
        print(f"missing_codes = {missing}")
    if not args.no_shares:
        parts = shares(p, stimulus, args.bin)
        excess = result["error_mv"] ** 2 - parts["error_ideal_mv"] ** 2
        print(f"error_excess_mv = {math.copysign(math.sqrt(abs(excess)), excess):.4f}")
        for name, value in parts.items():
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
