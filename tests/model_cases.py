#!/usr/bin/env python3
"""Known-answer cases for the model bench: the searches of bench/model_tb.sv, bench/model_wakeup_tb.sv at one pin code, and the readers and arithmetic of bench/model.py."""
import math
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import commands  # noqa: E402
import model  # noqa: E402

# Ideal Butterworth at 1 MHz: gm1 = gm2 = g and C2 = C1/2 give Q = 0.707 and a cutoff of sqrt(2) g / C1.
C1 = 6e-12
GM = 2 * math.pi * 1e6 * C1 / math.sqrt(2)
IDEAL = {"GM1": GM, "GM2": GM, "GO1": 0.0, "GO2": 0.0, "LAG1": 0.0, "LAG2": 0.0, "ITAIL1": 1e-3, "ITAIL2": 1e-3,
         "C1": C1, "C2": C1 / 2, "CF": 0.0, "T_BIAS": 0.1e-6, "THRESHOLD_FRACTION": 0.7}

# The ideal step response reaches 0.7 of its step 300 ns after it at a cutoff of 1.0274 MHz, so the trim
# search with that threshold picks code 10 at 1 MHz. Scaling both capacitors by 0.78 and 1.27 puts that boundary halfway
# between codes 5 and 6 and between 15 and 16 on the 5% ladder.
FAST = {**IDEAL, "C1": 0.78 * C1, "C2": 0.78 * C1 / 2}
SLOW = {**IDEAL, "C1": 1.27 * C1, "C2": 1.27 * C1 / 2}

# The comparator's decision reaches CMP inverted. Icarus evaluates a forced expression only once, so the
# force is made again at every change of the decision.
SWAPPED = """module swapped_sense;
  initial forever begin
    force model_tb.model.CMP = !model_tb.model.decision;
    @(model_tb.model.decision);
  end
endmodule
"""


def model_run(parameters, extra=""):
    """Figures of the model bench, each printed once, or None if it did not build."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "parameters.sv").write_text(model.defparams(parameters, "model_tb.model") + extra)
        build = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", str(ROOT / "bench/model_tb.sv"), "parameters.sv",
                                str(ROOT / "model/gurbq_model.sv"), str(ROOT / "rtl/gurbq_seq.sv")],
                               cwd=folder, capture_output=True, text=True)
        if build.returncode:
            return None
        done = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True, timeout=600)
        found = commands.FIGURE.findall(done.stdout)
        names = [name for name, _ in found]
        return {name: float(value) for name, value in found if names.count(name) == 1}


def wakeup_run(parameters, trim_code):
    """Wake-up times by pin code and the figures of the model's wake-up bench at one pin code, or all eight
    for -1, and whether it failed."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "parameters.sv").write_text(model.defparams(parameters, "model_wakeup_tb.model"))
        build = subprocess.run(["iverilog", "-g2012", "-o", "wakeup.vvp", f"-Pmodel_wakeup_tb.TRIM_CODE={trim_code}",
                                str(ROOT / "bench/model_wakeup_tb.sv"), "parameters.sv", str(ROOT / "model/gurbq_model.sv"),
                                str(ROOT / "rtl/gurbq_seq.sv")], cwd=folder, capture_output=True, text=True)
        if build.returncode:
            return None, None, True
        done = subprocess.run(["vvp", "-n", "wakeup.vvp"], cwd=folder, capture_output=True, text=True, timeout=600)
        rows = [line.strip("| ").split(" | ") for line in done.stdout.splitlines() if line.startswith("|")]
        figures = {name: float(value) for name, value in commands.FIGURE.findall(done.stdout)}
        return {int(row[0]): float(row[2]) for row in rows}, figures, done.returncode != 0 or "FATAL" in done.stdout


def cutoff_mhz(figures, name="model_cutoff_hz"):
    return figures[name] / 1e6 if figures and name in figures else None


def search_code(figures):
    return int(figures["model_search_code"]) if figures and "model_search_code" in figures else None


def refuses(function, *arguments):
    try:
        function(*arguments)
    except SystemExit:
        return True
    return False


def rejects(text, names):
    return refuses(model.figures, text, names, "a case")


# A top with its ports on a continuation line, as spice/gurbq_top.spice
TOP = """.subckt gurbq_top VDDA VSSA VIN
+ SEARCH CMP
XCORE VDDA VSSA VIN VX gurbq_core
.ends gurbq_top
"""


def main():
    runs = [(IDEAL, ""), ({**IDEAL, "C1": 2 * C1, "C2": C1}, ""), ({**IDEAL, "LAG1": 10e-9}, ""),
            ({**IDEAL, "CODE_REFERENCE": 11}, ""), (FAST, ""), (SLOW, ""), (IDEAL, SWAPPED)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        ideal, doubled, lagged, odd, fast, slow, swapped = pool.map(lambda run: model_run(*run), runs)
        (every, _, _), (alone, alone_figures, _), (_, _, beyond_failed) = pool.map(lambda code: wakeup_run(IDEAL, code), [-1, 4, 8])

    results = []
    cutoff = cutoff_mhz(ideal)
    results.append(("ideal Butterworth at 1 MHz", cutoff is not None and abs(cutoff - 1.0) < 0.005, cutoff))
    cutoff = cutoff_mhz(doubled)
    results.append(("both capacitors doubled, 0.5 MHz", cutoff is not None and abs(cutoff - 0.5) < 0.0025, cutoff))
    # A lag of 10 ns on the first OTA raises the cutoff of this loop to 1.0419 MHz (transfer function).
    cutoff = cutoff_mhz(lagged)
    results.append(("10 ns lag on the first OTA, 1.0419 MHz", cutoff is not None and abs(cutoff - 1.0419) < 0.005, cutoff))
    # The pins reach only the even internal codes 2 to 16, so an odd reference code stops the search.
    cutoff = cutoff_mhz(odd)
    results.append(("reference code 11, which no pin code reaches, gives no cutoff", cutoff is None, cutoff))

    # TRIM SEARCH
    # Five trials of 36 and 26 clocks, the clamp hold and the settle come to 16.6 us after the two
    # to three clocks that CAL takes to start the search.
    code = search_code(ideal)
    results.append(("search on the ideal 1 MHz filter picks code 10", code == 10, code))
    taken = ideal.get("model_search_us") if ideal else None
    results.append(("search on the ideal filter takes 16.7 to 17.0 us", taken is not None and 16.7 <= taken <= 17.0, taken))
    code = search_code(fast)
    results.append(("search on a filter 28% fast picks code 5", code == 5, code))
    code = search_code(slow)
    results.append(("search on a filter 21% slow picks code 15", code == 15, code))
    code = search_code(doubled)
    results.append(("search on the 0.5 MHz filter picks the top code 18", code == 18, code))
    code = search_code(swapped)
    results.append(("search with CMP inverted moves off code 10 to 18", code == 18, code))

    # SEARCHED CODE
    # With AUTO high the model runs on its searched code. The fast filter's code 5 lies five 5% steps
    # below the reference, so its cutoff is 1.0045 MHz rather than the 1.2821 MHz of code 10.
    cutoff = cutoff_mhz(ideal, "model_searched_cutoff_hz")
    results.append(("cutoff on the searched code 10 of the ideal filter, 1.0 MHz", cutoff is not None and abs(cutoff - 1.0) < 0.005, cutoff))
    cutoff = cutoff_mhz(fast, "model_searched_cutoff_hz")
    results.append(("cutoff on the searched code 5 of the fast filter, 1.0045 MHz", cutoff is not None and abs(cutoff - 1.0045) < 0.005, cutoff))

    # WAKE-UP AT ONE PIN CODE
    taken = alone_figures.get("model_wakeup_us") if alone_figures else None
    same = taken is not None and every and 4 in every and abs(taken - every[4]) < 0.006 and list(alone) == [4]
    results.append(("wake-up at pin code 4 alone matches its row of all eight", same, taken))
    results.append(("wake-up at pin code 4 runs below pin code 0", bool(every) and len(every) == 8 and every[4] < every[0], None))
    results.append(("wake-up refuses pin code 8", beyond_failed, None))

    # LADDER, CODES AND ERRORS
    step = model.ladder_step(2.0, 2.0 * 1.075 ** 18)
    results.append(("ladder from 2 to 2 x 1.075^18 steps 1.075", abs(step - 1.075) < 1e-9, step))
    results.append(("ladder refuses a fall from code 0 to code 18", refuses(model.ladder_step, 2.0 * 1.05 ** 18, 2.0), None))
    results.append(("ladder refuses a zero at code 0", refuses(model.ladder_step, 0.0, 1.0), None))
    results.append(("ladder refuses nan", refuses(model.ladder_step, 1.0, math.nan), None))
    results.append(("internal codes 2, 10 and 16 are pin codes 0, 4 and 7", [model.pin_code(c) for c in (2, 10, 16)] == [0, 4, 7], None))
    results.append(("internal codes 11, 0 and 18 have no pin code", all(refuses(model.pin_code, c) for c in (11, 0, 18)), None))
    error = model.error_pct(0.99, 1.0)
    results.append(("error of 0.99 against 1.0 is -1%", abs(error + 1.0) < 1e-9, error))
    error = model.error_pct(1.0, 0.99)
    results.append(("error of 1.0 against 0.99 is +1.0101%", abs(error - 1.0101) < 1e-4, error))
    results.append(("error refuses a zero or nan reference", refuses(model.error_pct, 1.0, 0.0) and refuses(model.error_pct, 1.0, math.nan), None))
    copy = model.probe(TOP)
    results.append(("probe appends VX after the continued ports", copy.startswith(".subckt gurbq_top_probe VDDA VSSA VIN\n+ SEARCH CMP VX\n")
                    and copy.endswith(".ends gurbq_top_probe\n"), None))
    results.append(("probe refuses a file without gurbq_top", refuses(model.probe, TOP.replace("gurbq_top", "gurbq_other")), None))
    results.append(("probe refuses two gurbq_top subcircuits", refuses(model.probe, TOP + TOP), None))

    results.append(("figure reader takes a printed figure", not rejects("gm1_us = 26.9\n", ["gm1_us"]), None))
    results.append(("figure reader refuses a missing figure", rejects("gm2_us = 26.9\n", ["gm1_us"]), None))
    results.append(("figure reader refuses a garbled figure", rejects("gm1_us = 26.9.3x\n", ["gm1_us"]), None))
    results.append(("figure reader refuses nan", rejects("gm1_us = nan\n", ["gm1_us"]), None))
    for name, passed, value in results:
        shown = "" if value is None else f" (code {value})" if isinstance(value, int) else f" ({value:.4f})"
        print(f"{'pass' if passed else 'FAIL'}  model {name}{shown}")
    failed = sum(not passed for _, passed, _ in results)
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
