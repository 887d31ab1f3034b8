#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT = model_params.ROOT
INPUTS = ROOT / "tests" / "cases" / "dc8" / "inputs.spice"
CODES = 8


def read_codes(text, what):
    """code_1..code_8 from a log or the model's output; all must be there, once each."""
    found = {}
    for index, value in re.findall(r"^code_(\d+) = (\S+)\s*$", text, re.MULTILINE):
        if index in found:
            raise model_params.BlockRunError(f"{what}: code_{index} printed twice")
        try:
            code = float(value)
        except ValueError:
            raise model_params.BlockRunError(f"{what}: code_{index} = {value!r} is not a number")
        if code != int(code) or not 0 <= code <= 1023:
            raise model_params.BlockRunError(f"{what}: code_{index} = {value} is not a code")
        found[index] = int(code)
    missing = [k for k in range(1, CODES + 1) if str(k) not in found]
    if missing or len(found) != CODES:
        raise model_params.BlockRunError(f"{what}: codes {missing} missing")
    return [found[str(k)] for k in range(1, CODES + 1)]


def max_difference(converter, model):
    if len(converter) != len(model) or not converter:
        raise ValueError("code lists of different lengths")
    return max(abs(a - b) for a, b in zip(converter, model))


def converter_codes(workdir, header, netlist):
    text = (ROOT / "benches" / "dc8.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    deck = workdir / "dc8.run.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    log = workdir / "dc8.log"
    with open(log, "w") as handle, open(workdir / "dc8.err", "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=errors)
    if result.returncode != 0:
        raise model_params.BlockRunError(f"dc8: ngspice exited {result.returncode} (see {log})")
    return read_codes(log.read_text(errors="replace"), "the converter")


def model_codes(params_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "sar_model.py"),
                             "--codes-in", str(INPUTS), str(params_path)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise model_params.BlockRunError(f"the model failed: {result.stderr.strip()}")
    return read_codes(result.stdout, "the model")


def main():
    import json
    params, workdir = model_params.from_environment()
    params_path = workdir / "params.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")
    model = model_codes(params_path)
    converter = converter_codes(workdir, os.environ["SIGNOFF_HEADER"],
                                os.environ["SIGNOFF_NETLIST"])
    for k, (a, b) in enumerate(zip(converter, model), 1):
        print(f"code_converter_{k} = {a}")
        print(f"code_model_{k} = {b}")
    print(f"max_code_diff_lsb = {max_difference(converter, model)}")


if __name__ == "__main__":
    try:
        main()
    except (model_params.BlockRunError, OSError, ValueError) as error:
        sys.exit(f"agree: {error}")
