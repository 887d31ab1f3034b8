#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sar_model  # noqa: E402  (first: it holds numpy to one thread)
import numpy as np  # noqa: E402
from report import record_arguments, table, write_section  # noqa: E402

CONVERSIONS = 2 ** 18
DOC = "doc/model-linearity.md"
INTRO = """
We take INL and DNL of the behavioural model (`model/sar_model.py`, every term on) from a code
histogram of a slow ramp: 2^18 conversions, each of a DC input, evenly spread from -1.05 VREF to
+1.05 VREF differential, beyond the full scale of about 1.02 VREF that the parasitic leaves. DNL
is each code's count over the mean count of codes 1 to 1022, less one. INL is the running sum of
DNL, with its end points joined by a straight line (end-point fit). Codes 0 and 1023 collect the
over-range and are left out. A code holds about 244 conversions, so DNL is resolved to about
0.004 LSB.
"""


def main():
    args, stamp = record_arguments("INL and DNL of the model from a ramp histogram", "model/linearity.py", DOC)
    try:
        p = sar_model.load_parameters(args.params)
        dnl, inl, missing = sar_model.histogram_linearity(sar_model.ramp_codes(p, CONVERSIONS))
    except (sar_model.ParameterError, ValueError) as error:
        write_section(args.doc, "Model linearity", INTRO, args.params,
                      f"{stamp}\n\nThe run failed: {error}")
        print(f"linearity.py: error: {error}", file=sys.stderr)
        return 1

    rows = [
        ["DNL, largest", f"{dnl.max():+.3f}", 1 + int(np.argmax(dnl))],
        ["DNL, smallest", f"{dnl.min():+.3f}", 1 + int(np.argmin(dnl))],
        ["INL, largest", f"{inl.max():+.3f}", 1 + int(np.argmax(inl))],
        ["INL, smallest", f"{inl.min():+.3f}", 1 + int(np.argmin(inl))],
        ["missing codes (1-1022)", missing, ""],
    ]
    body = (f"Parameters of corner {p['corner']}, sample {p['sample']}, seed {p['seed']}. "
            f"{stamp}\n\n" + table(["figure", "LSB", "at code"], rows))
    write_section(args.doc, "Model linearity", INTRO, args.params, body)
    print(f"dnl_max_lsb = {np.abs(dnl).max():.4f}")
    print(f"inl_max_lsb = {np.abs(inl).max():.4f}")
    print(f"missing_codes = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
