#!/usr/bin/env python3
"""Cutoff over crossed process and res/cap corners, with the trim code that each finds at 27 C, 1.8 V.

Runs bench/ac.sp on the extracted core and the schematic of the other blocks, for every transistor corner (tt ss ff sf fs) with res and cap
low, typical and high, at -40, 27 and 125 C and 1.62 and 1.98 V. Each run searches its own code on
the nominal search copy at 27 C and 1.8 V. Prints one line for each corner pair and exits 1 if a
cutoff lies outside the limits or if any run fails.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from decks import PROCESSES, ROOT, SPICEINIT, inline, macro_head, ngspice

RESCAPS = ("low", "typical", "high")
POINTS = [(temp, vdd) for temp in (-40, 27, 125) for vdd in (1.62, 1.98)]
FIGURE = re.compile(r"^\s*(trim_code|f3db_mhz)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def deck(process, rescap, temp, vdd):
    lines = macro_head(f"gurbq ac at {process}, res and cap {rescap}, {temp} C, {vdd} V", process, rescap, temp, vdd)
    lines += inline(os.path.join(ROOT, "bench", "ac.sp"), skip=("spice/gurbq_core.spice",))[1:]
    return "".join(lines)


def figures(output):
    """Trim code and cutoff of one ac run; None if either is missing or printed twice."""
    found = {}
    for name, value in FIGURE.findall(output):
        if name in found:
            return None
        found[name] = float(value)
    if set(found) != {"trim_code", "f3db_mhz"}:
        return None
    return int(found["trim_code"]), found["f3db_mhz"]


def summary(results):
    """One corner pair's runs, as (code, lowest cutoff, highest cutoff); None if any run failed or codes differ."""
    if not results or any(result is None for result in results):
        return None
    codes = {code for code, _ in results}
    if len(codes) != 1:
        return None
    cutoffs = [cutoff for _, cutoff in results]
    return codes.pop(), min(cutoffs), max(cutoffs)


def simulate(job):
    done = ngspice(deck(*job), timeout=600, spiceinit=SPICEINIT)
    if done is None or done.returncode != 0:
        return None
    return figures(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--min", type=float, default=0.92)
    parser.add_argument("--max", type=float, default=1.08)
    args = parser.parse_args()
    jobs = [(process, rescap, temp, vdd) for process in PROCESSES for rescap in RESCAPS for temp, vdd in POINTS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(jobs, pool.map(simulate, jobs)))
    failed = False
    print("process  res/cap  code  lowest MHz  highest MHz")
    for process in PROCESSES:
        for rescap in RESCAPS:
            found = summary([results[(process, rescap, temp, vdd)] for temp, vdd in POINTS])
            if found is None:
                print(f"{process:7}  {rescap:7}  run failed")
                failed = True
                continue
            code, lowest, highest = found
            miss = lowest < args.min or highest > args.max
            failed |= miss
            print(f"{process:7}  {rescap:7}  {code:4}  {lowest:10.4f}  {highest:11.4f}{'  outside' if miss else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
