#!/usr/bin/env python3
import os
import sys

import numpy as np

COLUMNS = ("clk", "en", "gclk", "run", "sample")
RELEASE_EDGES = 2
NO_RELEASE = 99


class BadInput(Exception):
    pass


def load(path):
    """Dictionary of time and the five waveforms."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BadInput(f"{path}: {err}")
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 10:
        raise BadInput(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected "
                       f"{2 * len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: a value is not finite")
    # ngspice repeats the time point of a breakpoint: keep the last row of each
    keep = np.append(np.diff(data[:, 0]) != 0, True)
    data = data[keep]
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise BadInput(f"{path}: time does not rise")
    waves = {"time": time}
    for k, name in enumerate(COLUMNS):
        waves[name] = data[:, 2 * k + 1]
    return waves


def crossings(time, wave, level, rising):
    """Times at which wave crosses level, rising or falling, by linear interpolation."""
    above = wave > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    t0, t1 = time[idx], time[idx + 1]
    v0, v1 = wave[idx], wave[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_intervals(time, wave, level):
    """(start, end) pairs of the intervals in which wave is above level."""
    up = crossings(time, wave, level, True)
    down = crossings(time, wave, level, False)
    if wave[0] > level:
        up = np.concatenate(([time[0]], up))
    if wave[-1] > level:
        down = np.concatenate((down, [time[-1]]))
    return list(zip(up, down))


def analyse(waves):
    time = waves["time"]
    vdd = float(np.max(waves["clk"]))
    half = vdd / 2

    clk_high = [b - a for a, b in high_intervals(time, waves["clk"], half)[1:-1]]
    if not clk_high:
        raise BadInput("CLK has no whole high half")
    nominal = float(np.median(clk_high))

    # runts: every excursion above 10 % must reach 90 % and last 80 % of a high half
    runts = 0
    for start, end in high_intervals(time, waves["gclk"], 0.1 * vdd):
        inside = (time >= start) & (time <= end)
        peak = float(np.max(waves["gclk"][inside])) if np.any(inside) else 0.0
        widths = [b - a for a, b in high_intervals(time, waves["gclk"], half) if a >= start and b <= end]
        if peak < 0.9 * vdd or not widths or max(widths) < 0.8 * nominal:
            runts += 1

    # edges through a closed gate
    gated = 0
    for t in crossings(time, waves["gclk"], half, True):
        if np.interp(t, time, waves["en"]) < half:
            gated += 1

    # reset release after each EN rise
    clk_up = crossings(time, waves["clk"], half, True)
    run_up = crossings(time, waves["run"], half, True)
    en_up = crossings(time, waves["en"], half, True)
    en_down = crossings(time, waves["en"], half, False)
    releases = []
    for t_en in en_up:
        later = en_down[en_down > t_en]
        t_off = later[0] if len(later) else time[-1]
        run = run_up[(run_up > t_en) & (run_up < t_off)]
        if len(run) == 0:
            releases.append((t_en, None))
        else:
            releases.append((t_en, int(np.sum((clk_up > t_en) & (clk_up < run[0])))))
    if not releases:
        raise BadInput("EN never rises")
    off = max(NO_RELEASE if n is None else abs(n - RELEASE_EDGES) for _, n in releases)
    return {"runt_pulses": runts, "gated_edges": gated, "release_edges_off": off}, releases


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                      "gate_waves.txt")
    try:
        figures, releases = analyse(load(path))
    except BadInput as err:
        print(f"clock_gate.py: {err}", file=sys.stderr)
        return 1
    for t_en, n in releases:
        said = "run did not rise" if n is None else f"run after {n} CLK rising edges"
        print(f"EN rose at {t_en * 1e9:.2f} ns: {said}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
