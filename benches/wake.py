#!/usr/bin/env python3
"""wake.py: the wake bench's figure from its codes.

The deck prints vin_v (the differential input, V), and code_k with t_drdy_k (us from EN) for
each code k = 1..N, N >= 4. The steady code is the median of the last three codes. t_wake_us is
the t_drdy of the first code within 1 LSB of it, printed only if the steady code lies within
24 LSB of the ideal one: its bin centre (code + 0.5) against 512 + 512 vin / VREF (VREF = 1.2 V).
Also printed then: steady_code and steady_err_lsb.

usage: wake.py [RUN_LOG]   (default: $SIGNOFF_DIR/run.log)
Exits non-zero, printing no figure, when the log is missing or garbled, or the steady code is
not within 24 LSB of ideal (a converter that wakes to a wrong code has no wake-up time).
"""
import os
import re
import sys

VREF = 1.2
SETTLED_LSB = 1
IDEAL_LSB = 24


class BadInput(Exception):
    pass


def parse(text):
    """(vin, [(code, t_us), ...]) from the run log."""
    vin, codes, times = None, {}, {}
    for line in text.splitlines():
        m = re.match(r"^\s*(vin_v|code_(\d+)|t_drdy_(\d+))\s*=\s*(.*?)\s*$", line)
        if not m:
            continue
        try:
            value = float(m.group(4))
        except ValueError:
            raise BadInput(f"{m.group(1)} is not a number: {m.group(4)!r}")
        if m.group(1) == "vin_v":
            vin = value
        elif m.group(2):
            if value != int(value) or not 0 <= value <= 1023:
                raise BadInput(f"{m.group(1)} = {m.group(4)} is not a 10-bit code")
            codes[int(m.group(2))] = int(value)
        else:
            times[int(m.group(3))] = value
    if vin is None:
        raise BadInput("no vin_v line")
    n = len(codes)
    if n < 4 or sorted(codes) != list(range(1, n + 1)) or sorted(times) != sorted(codes):
        raise BadInput(f"code_k and t_drdy_k for k = 1..N (N >= 4) expected; codes {sorted(codes)}, times {sorted(times)}")
    return vin, [(codes[k], times[k]) for k in range(1, n + 1)]


def wake(vin, seq):
    """(t_wake_us, steady_code, steady_err_lsb); raises BadInput when the steady code is wrong."""
    last3 = sorted(c for c, _ in seq[-3:])
    steady = last3[1]
    ideal = 512 + 512 * vin / VREF
    err = steady + 0.5 - ideal
    if abs(err) > IDEAL_LSB:
        raise BadInput(f"steady code {steady} is {err:+.1f} LSB from ideal: no wake-up time")
    for code, t in seq:
        if abs(code - steady) <= SETTLED_LSB:
            return t, steady, err
    raise BadInput("no code within 1 LSB of the steady code")   # cannot happen: steady is one


def main(argv):
    log = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    try:
        with open(log) as f:
            vin, seq = parse(f.read())
        t, steady, err = wake(vin, seq)
    except (OSError, BadInput) as e:
        print(f"wake.py: {e}", file=sys.stderr)
        return 1
    print(f"t_wake_us = {t:.4f}")
    print(f"steady_code = {steady}")
    print(f"steady_err_lsb = {err:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
