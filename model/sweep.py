#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sar_model  # noqa: E402
from report import record_arguments, table, write_section  # noqa: E402

RECORD = 4096
BINS = [3, 101, 501, 1001, 1501, 2007, 2047]
LEVELS_DBFS = [-60, -40, -20, -10, -6, -3, -1, -0.5]
MAIN_BIN = 2007
SNDR_MIN_DB = 56.0          # the specification's SNDR row, at -0.5 dBFS near 490 kHz
DOC = "doc/model-sweep.md"
INTRO = f"""
We sweep the behavioural model (`model/sar_model.py`, every term on) in frequency at -0.5 dBFS
and in amplitude at bin {MAIN_BIN}, each point a coherent record of {RECORD} conversions at 1 MS/s
without a window. SNDR counts every bin but DC. The specification's SNDR row (at least
{SNDR_MIN_DB:.0f} dB at -0.5 dBFS near 490 kHz) applies to the -0.5 dBFS point at bin {MAIN_BIN}.
"""


def point(p, signal_bin, dbfs):
    stimulus = sar_model.sine_record(p, RECORD, signal_bin, dbfs)
    return sar_model.figures(sar_model.convert(p, stimulus), signal_bin, p["vref"])


def main():
    args, stamp = record_arguments("SNDR of the model against frequency and level", "model/sweep.py", DOC)
    try:
        p = sar_model.load_parameters(args.params)
    except sar_model.ParameterError as error:
        write_section(args.doc, "Model SNDR sweep", INTRO, args.params,
                      f"{stamp}\n\nThe run failed: {error}")
        print(f"sweep.py: error: {error}", file=sys.stderr)
        return 1

    rate = p["clock_hz"] / p["cycles"]
    failed = []
    frequency_rows, level_rows = [], []
    for signal_bin in BINS:
        result = point(p, signal_bin, -0.5)
        frequency_rows.append([signal_bin, f"{signal_bin / RECORD * rate / 1e3:.1f}",
                               f"{result['sndr_db']:.2f}", f"{result['sfdr_db']:.2f}",
                               f"{result['enob']:.2f}"])
    for level in LEVELS_DBFS:
        result = point(p, MAIN_BIN, level)
        verdict = ""
        if level == -0.5:
            verdict = "met" if result["sndr_db"] >= SNDR_MIN_DB else "missed"
            if verdict == "missed":
                failed.append(f"SNDR {result['sndr_db']:.2f} dB at -0.5 dBFS")
        level_rows.append([level, f"{result['sndr_db']:.2f}", f"{result['sfdr_db']:.2f}",
                           f"{result['enob']:.2f}", verdict])

    body = (f"Parameters of corner {p['corner']}, sample {p['sample']}, seed {p['seed']}. "
            f"{stamp}\n\n"
            + table(["bin", "kHz", "SNDR dB", "SFDR dB", "ENOB"], frequency_rows)
            + "\n\n"
            + table(["dBFS", "SNDR dB", "SFDR dB", "ENOB", "SNDR row"], level_rows))
    if failed:
        body += "\n\nMissed: " + "; ".join(failed) + "."
    write_section(args.doc, "Model SNDR sweep", INTRO, args.params, body)
    print(body)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
