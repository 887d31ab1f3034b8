#!/usr/bin/env python3
import os
import re
import sys

VREF = 1.2
N_INPUTS = 8
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_INPUTS = os.path.join(ROOT, "tests", "cases", "dc8", "inputs.spice")


class BadInput(Exception):
    pass


def read_inputs(text):
    """vd1..vd8 from .param lines, in order."""
    found = {}
    for m in re.finditer(r"^\.param\s+vd(\d+)\s*=\s*(\S+)\s*$", text, re.M | re.I):
        k = int(m.group(1))
        try:
            value = float(m.group(2))
        except ValueError:
            raise BadInput(f"vd{k} is not a number: {m.group(2)!r}")
        if k in found:
            raise BadInput(f"vd{k} given twice")
        found[k] = value
    if sorted(found) != list(range(1, N_INPUTS + 1)):
        raise BadInput(f"inputs vd1..vd{N_INPUTS} expected, found {sorted(found)}")
    return [found[k] for k in range(1, N_INPUTS + 1)]


def read_codes(text):
    """code_1..code_8 from the run log's 'code_k = N' lines."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*code_(\d+)\s*=\s*(.*?)\s*$", line)
        if not m:
            continue
        k = int(m.group(1))
        try:
            value = float(m.group(2))
        except ValueError:
            raise BadInput(f"code_{k} is not a number: {m.group(2)!r}")
        if value != int(value) or not 0 <= value <= 1023:
            raise BadInput(f"code_{k} = {m.group(2)} is not a 10-bit code")
        if k in found and found[k] != int(value):
            raise BadInput(f"code_{k} given twice with different values")
        found[k] = int(value)
    if sorted(found) != list(range(1, N_INPUTS + 1)):
        raise BadInput(f"codes code_1..code_{N_INPUTS} expected, found {sorted(found)}")
    return [found[k] for k in range(1, N_INPUTS + 1)]


def ideal(vd):
    return 512 + 512 * vd / VREF


def figures(vds, codes):
    if len(vds) != len(codes) or len(vds) < 3:
        raise BadInput("need as many codes as inputs, at least three")
    ys = [c + 0.5 for c in codes]
    tue = max(abs(y - ideal(v)) for v, y in zip(vds, ys))
    n = len(vds)
    mx = sum(vds) / n
    my = sum(ys) / n
    sxx = sum((v - mx) ** 2 for v in vds)
    if sxx == 0:
        raise BadInput("the inputs are all equal: no line can be fitted")
    slope = sum((v - mx) * (y - my) for v, y in zip(vds, ys)) / sxx
    icept = my - slope * mx
    fit = max(abs(y - (icept + slope * v)) for v, y in zip(vds, ys))
    ideal_slope = 512 / VREF
    return {
        "fit_err_lsb": fit,
        "tue_lsb": tue,
        "gain_err_pct": (slope / ideal_slope - 1) * 100,
        "offset_lsb": icept - 512,
    }


def words(vds, codes, result):
    """The codes and figures in plain sentences, for `make dc8`."""
    lines = []
    for vd, code in zip(vds, codes):
        error = code + 0.5 - ideal(vd)
        lines.append(f"Input {vd:+.3f} V: code {code}, {ideal(vd) - 0.5:.2f} on the ideal line, "
                     f"error {error:+.2f} LSB.")
    lines.append(f"The largest error from the ideal line is {result['tue_lsb']:.2f} LSB, gain and "
                 "offset included.")
    lines.append(f"The largest error from the best straight line is {result['fit_err_lsb']:.2f} LSB.")
    lines.append(f"The gain error is {result['gain_err_pct']:+.2f} % and the offset "
                 f"{result['offset_lsb']:+.2f} LSB.")
    return lines


def main(argv):
    log = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    inputs = argv[2] if len(argv) > 2 else DEFAULT_INPUTS
    try:
        with open(inputs) as f:
            vds = read_inputs(f.read())
        with open(log) as f:
            codes = read_codes(f.read())
        result = figures(vds, codes)
    except (OSError, BadInput) as e:
        print(f"dc8.py: {e}", file=sys.stderr)
        return 1
    for line in words(vds, codes, result):
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
