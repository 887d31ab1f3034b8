#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sar_model  # noqa: E402
from sar_model import histogram_linearity, ramp_codes  # noqa: E402

SIZE = (6.0, 3.0)


def spectrum_plot(p, path, label):
    stimulus = sar_model.sine_record(p, 4096, 2007, -0.5)
    codes = sar_model.convert(p, stimulus)
    result = sar_model.figures(codes, 2007, p["vref"])
    power = sar_model.spectrum(codes, 2007)
    full_scale = (2 ** sar_model.BITS / 2) ** 2 / 2          # power of a full-scale sine, codes^2
    rate = p["clock_hz"] / p["cycles"]
    frequency = np.arange(power.size) / 4096 * rate / 1e3
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), lw=0.6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model spectrum, {label}: SNDR {result['sndr_db']:.2f} dB, "
                   f"SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def linearity_plot(p, path, label):
    dnl, inl, _ = histogram_linearity(ramp_codes(p, 2 ** 18))
    code = np.arange(1, 1023)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.0), sharex=True)
    top.plot(code, dnl, lw=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Model linearity, {label}, ramp histogram", fontsize=9)
    bottom.plot(code, inl, lw=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes, values in ((top, dnl), (bottom, inl)):
        span = max(0.25, 1.2 * np.abs(values).max())
        axes.set_ylim(-span, span)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="spectrum and INL/DNL plots of the model")
    parser.add_argument("params")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    try:
        p = sar_model.load_parameters(args.params)
    except sar_model.ParameterError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    label = p["corner"] if not p["sample"] else f"{p['corner']} sample {p['sample']}"
    spectrum_plot(p, os.path.join(args.out, "model_spectrum.png"), label)
    linearity_plot(p, os.path.join(args.out, "model_linearity.png"), label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
