#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ["en", "sample", "drdy", "topp", "topn", "ibias"]


def read_waves(path):
    """wrdata columns: time and value of each vector in turn."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 100:
        raise ValueError(f"{path}: expected {2 * len(COLUMNS)} columns of a transient")
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    waves["time"] = data[:, 0]
    return waves


def main(source, target):
    waves = read_waves(source)
    t = waves["time"] * 1e6
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6.0, 3.6), sharex=True)
    logic.plot(t, waves["en"], label="EN")
    logic.plot(t, waves["sample"] + 2.2, label="SAMPLE")
    logic.plot(t, waves["drdy"] + 4.4, label="DRDY")
    logic.set_yticks([])
    logic.legend(loc="upper right", fontsize=7, ncol=3)
    logic.set_title("Wake from power-down, transistors, tt", fontsize=9)
    analog.plot(t, waves["topp"], label="TOPP")
    analog.plot(t, waves["topn"], label="TOPN")
    analog.plot(t, waves["ibias"], label="IBIAS node")
    analog.set_ylabel("V", fontsize=8)
    analog.set_xlabel("time (us)", fontsize=8)
    analog.legend(loc="upper right", fontsize=7, ncol=3)
    for axis in (logic, analog):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: wake_plot.py WAVES.txt OUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"wake_plot.py: {error}")
