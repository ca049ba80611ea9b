#!/usr/bin/env python3
"""Known-answer cases for the model bench: the cutoff search of bench/model_tb.sv and the figure reader of bench/model.py."""
import math
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402

# Ideal Butterworth at 1 MHz: gm1 = gm2 = g and C2 = C1/2 give Q = 0.707 and a cutoff of sqrt(2) g / C1.
C1 = 6e-12
GM = 2 * math.pi * 1e6 * C1 / math.sqrt(2)
IDEAL = {"GM1": GM, "GM2": GM, "GO1": 0.0, "GO2": 0.0, "LAG1": 0.0, "LAG2": 0.0, "ITAIL1": 1e-3, "ITAIL2": 1e-3,
         "C1": C1, "C2": C1 / 2, "CF": 0.0, "T_BIAS": 0.1e-6}


def model_cutoff(parameters):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "parameters.sv").write_text(model.defparams(parameters, "model_tb.model"))
        build = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", str(ROOT / "bench/model_tb.sv"), "parameters.sv",
                                str(ROOT / "model/gurbq_model.sv"), str(ROOT / "rtl/gurbq_seq.sv")],
                               cwd=folder, capture_output=True, text=True)
        if build.returncode:
            return None
        done = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True, timeout=600)
        found = model.FIGURE.findall(done.stdout)
        values = [float(value) for name, value in found if name == "model_cutoff_hz"]
        return values[0] / 1e6 if len(values) == 1 else None


def rejects(text, names):
    try:
        model.figures(text, names, "a case")
    except SystemExit:
        return True
    return False


def main():
    results = []
    cutoff = model_cutoff(IDEAL)
    results.append(("ideal Butterworth at 1 MHz", cutoff is not None and abs(cutoff - 1.0) < 0.005, cutoff))
    cutoff = model_cutoff({**IDEAL, "C1": 2 * C1, "C2": C1})
    results.append(("both capacitors doubled, 0.5 MHz", cutoff is not None and abs(cutoff - 0.5) < 0.0025, cutoff))
    # A lag of 10 ns on the first OTA raises the cutoff of this loop to 1.0419 MHz (transfer function).
    cutoff = model_cutoff({**IDEAL, "LAG1": 10e-9})
    results.append(("10 ns lag on the first OTA, 1.0419 MHz", cutoff is not None and abs(cutoff - 1.0419) < 0.005, cutoff))
    # The pins reach only the even internal codes 2 to 16, so an odd reference code stops the search.
    cutoff = model_cutoff({**IDEAL, "CODE_REFERENCE": 11})
    results.append(("reference code 11, which no pin code reaches, gives no cutoff", cutoff is None, cutoff))
    results.append(("figure reader takes a printed figure", not rejects("gm1_us = 26.9\n", ["gm1_us"]), None))
    results.append(("figure reader refuses a missing figure", rejects("gm2_us = 26.9\n", ["gm1_us"]), None))
    results.append(("figure reader refuses a garbled figure", rejects("gm1_us = 26.9.3x\n", ["gm1_us"]), None))
    results.append(("figure reader refuses nan", rejects("gm1_us = nan\n", ["gm1_us"]), None))
    for name, passed, value in results:
        print(f"{'pass' if passed else 'FAIL'}  model {name}" + (f" ({value:.4f} MHz)" if value is not None else ""))
    failed = sum(not passed for _, passed, _ in results)
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
