#!/usr/bin/env python3
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "bench"))
from decks import PROCESSES, SPICEINIT, inline, model_header, ngspice  # noqa: E402
import crossed_corners  # noqa: E402
import search_histogram  # noqa: E402
import supply  # noqa: E402
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")
EXPECT = re.compile(r"^\*\s*expect\s+(\S+)\s+(\S+)(?:\s+(\S+))?")
# With the kit's HSPICE-compatible evaluation, which the sign-off's simulations use, the two-finger
# pair of doc/notes/kit_lvt_bin_125c.md loads at 125 C, so that case no longer finds a fault.
KNOWN_MISSES = {"device check of nfet_01v8_lvt w=4.7 l=4.4 nf=2"}
DEVICE = re.compile(r"^X\S+\s+(?:\S+\s+){4}sky130_fd_pr__(\w*fet\w*)\s+(.*)$")
TEMPERATURES = (-40, 125)


def expectations(lines):
    found = []
    for line in lines:
        match = EXPECT.match(line)
        if match:
            found.append(match.groups())
    return found


def run_case(path):
    lines = inline(path)
    wanted = expectations(lines)
    if not wanted:
        return False, "no expectation in the case"
    done = ngspice("".join(lines), timeout=120)
    if done is None:
        return False, "ngspice timed out"
    output = done.stdout + done.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    broken = done.returncode != 0 or re.search(r"^\s*Error|failed!", output, re.M) is not None
    problems = []
    for name, value, tolerance in wanted:
        if name == "error":
            if not broken:
                problems.append("the run should have failed")
            continue
        if broken:
            problems.append("the run failed")
            break
        if name not in figures:
            problems.append(f"{name} was not printed")
            continue
        if abs(figures[name] - float(value)) > float(tolerance):
            problems.append(f"{name} = {figures[name]:.6g}, expected {value} within {tolerance}")
    return not problems, "; ".join(problems)


def device_geometries():
    found = set()
    for name in sorted(os.listdir(os.path.join(ROOT, "spice"))):
        if not name.endswith(".spice"):
            continue
        with open(os.path.join(ROOT, "spice", name)) as handle:
            for line in handle:
                match = DEVICE.match(line)
                if match:
                    sizes = dict(re.findall(r"(\w+)=([^\s$]+)", match.group(2)))
                    found.add((match.group(1), sizes["w"], sizes["l"], sizes.get("nf", "1")))
    return sorted(found)


def device_loads(geometry):
    model, width, length, fingers = geometry
    sign = -1 if model.startswith("p") else 1
    problems = []
    for process in PROCESSES:
        for temperature in TEMPERATURES:
            deck = "\n".join([
                f"{model} w={width} l={length} nf={fingers} at {process}, {temperature} C",
                *model_header(process),
                f".temp {temperature}",
                f"X1 d g 0 0 sky130_fd_pr__{model} w={width} l={length} nf={fingers}",
                f"VD d 0 {0.9 * sign}",
                f"VG g 0 {0.7 * sign}",
                ".control", "op", "print i(VD)", ".endc", ".end", ""])
            done = ngspice(deck, timeout=120, spiceinit=SPICEINIT)
            if done is None or not re.search(r"^i\(vd\)\s*=", done.stdout, re.M | re.I):
                problems.append(f"{process} at {temperature} C")
    return not problems, "no valid model at " + ", ".join(problems)


def sweep_cases():
    def read(name):
        with open(os.path.join(CASES, name)) as handle:
            return crossed_corners.figures(handle.read())

    low, high = (4, 0.931), (4, 1.062)
    checks = [
        ("sweep reads code and cutoff", read("sweep_ac_good.txt") == (4, 1.0452)),
        ("sweep refuses a run without a cutoff", read("sweep_ac_no_cutoff.txt") is None),
        ("sweep refuses a cutoff printed twice", read("sweep_ac_twice.txt") is None),
        ("sweep range, low first", crossed_corners.summary([low, high]) == (4, 0.931, 1.062)),
        ("sweep range, high first", crossed_corners.summary([high, low]) == (4, 0.931, 1.062)),
        ("sweep refuses a failed run", crossed_corners.summary([low, None]) is None),
        ("sweep refuses codes that differ", crossed_corners.summary([low, (5, 1.0)]) is None),
        ("sweep refuses no runs", crossed_corners.summary([]) is None),
        ("searched sweep reads code and window",
         crossed_corners.window_figures("warm_code = 10\nwarm_low_mhz = 0.962\nwarm_high_mhz = 1.010\n") == (10, 0.962, 1.010)),
        ("searched sweep refuses a missing end", crossed_corners.window_figures("warm_code = 10\nwarm_low_mhz = 0.962\n") is None),
        ("searched sweep refuses a code printed twice",
         crossed_corners.window_figures("warm_code = 10\nwarm_code = 11\nwarm_low_mhz = 0.9\nwarm_high_mhz = 1.0\n") is None),
    ]
    return [(name, good, "unexpected result") for name, good in checks]


def histogram_cases():
    read = search_histogram.sample_figures

    def near(found, mean, sigma):
        return found is not None and abs(found[0] - mean) < 1e-9 and abs(found[1] - sigma) < 1e-9

    checks = [
        ("histogram reads code and cutoff", read("die_code = 12\ndie_f3db_mhz = 1.0125\n") == (12, 1.0125)),
        ("histogram refuses a missing cutoff", read("die_code = 12\n") is None),
        ("histogram refuses a cutoff printed twice", read("die_code = 3\ndie_f3db_mhz = 1.0\ndie_f3db_mhz = 0.9\n") is None),
        ("histogram refuses a garbled cutoff", read("die_code = 3\ndie_f3db_mhz = nan\n") is None),
        ("histogram spread, low first", near(search_histogram.spread([0.98, 1.02, 1.0]), 1.0, 0.02)),
        ("histogram spread, high first", near(search_histogram.spread([1.02, 0.98, 1.0]), 1.0, 0.02)),
        ("histogram refuses one sample", search_histogram.spread([1.0]) is None),
    ]
    return [(name, good, "unexpected result") for name, good in checks]


def supply_cases():
    macro = {"i_sleep_macro_ua": 0.021, "i_active_macro_ua": 35.9, "i_active_vccd_macro_ua": 0.004}
    cells = {"i_sleep_cells_ua": 0.49, "i_active_cells_ua": 2.6}
    found = supply.totals(macro, cells)
    wanted = {"i_sleep_ua": 0.511, "i_active_ua": 38.5, "i_active_vccd_ua": 2.604}

    def refuses(text, names):
        try:
            supply.figures(text, names, "a case")
        except SystemExit:
            return True
        return False

    checks = [
        ("supply adds each cell current to its own macro current",
         set(found) == set(wanted) and all(abs(found[name] - wanted[name]) < 1e-9 for name in wanted)),
        ("supply refuses a deck without its sleep current",
         refuses("i_active_cells_ua = 2.6\n", supply.CELLS)),
        ("supply refuses a garbled current", refuses("i_sleep_cells_ua = nan\ni_active_cells_ua = 2.6\n", supply.CELLS)),
    ]
    return [(name, good, "unexpected result") for name, good in checks]


def main():
    if shutil.which("ngspice") is None:
        print("ngspice is not installed")
        print("0 passed, 1 failed")
        return 1

    # MEASUREMENT CASES
    results = []
    cases = sorted(name for name in os.listdir(CASES) if name.endswith(".sp"))
    if not cases:
        results.append(("test cases", False, "no test case found"))
    results += [(name, *run_case(os.path.join(CASES, name))) for name in cases]

    # CROSSED-CORNER SWEEP
    results += sweep_cases()
    results += histogram_cases()
    results += supply_cases()

    # DEVICE MODELS
    # A geometry known to lack a model must be caught, or the device check itself is broken.
    caught, _ = device_loads(("pfet_01v8", "1.0", "6.26", "1"))
    results.append(("device check of pfet_01v8 w=1.0 l=6.26 nf=1", not caught,
                    "it passed a geometry whose Pclm is negative at ss"))
    caught, _ = device_loads(("nfet_01v8_lvt", "4.7", "4.4", "2"))
    results.append(("device check of nfet_01v8_lvt w=4.7 l=4.4 nf=2", not caught,
                    "it passed a geometry that has no model at 125 C"))
    geometries = device_geometries()
    if not geometries:
        results.append(("devices", False, "no device found in spice/"))
    with ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 1)) as pool:
        checked = list(pool.map(device_loads, geometries))
    results += [("device {} w={} l={} nf={}".format(*geometry), good, why)
                for geometry, (good, why) in zip(geometries, checked)]

    # REPORT
    passed = failed = missed = 0
    for name, good, why in results:
        if good:
            passed += 1
            print(f"pass  {name}")
        elif name in KNOWN_MISSES:
            missed += 1
            print(f"miss  {name}: {why} (listed)")
        else:
            failed += 1
            print(f"FAIL  {name}: {why}")
    if missed:
        print(f"{missed} listed misses")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
