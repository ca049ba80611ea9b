#!/usr/bin/env python3
"""Cutoff over crossed process and res/cap corners, with the trim code that each finds at 27 C, 1.8 V.

Runs bench/ac.sp on the extracted core and the schematic of the other blocks, for every transistor corner (tt ss ff sf fs) with res and cap
low, typical and high, at -40, 27 and 125 C and 1.62 and 1.98 V. Each run searches its own code on
its nominal die at 27 C and 1.8 V. With --searched, bench/searched_window.sp runs once for
each corner pair instead: the on-chip search's decisions at 27 C and 1.8 V pick an internal code,
and the deck reads that code's cutoff over the same temperatures and supplies. Prints one line for
each corner pair and exits 1 if a cutoff lies outside the limits or if any run fails.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from decks import PROCESSES, ROOT, SPICEINIT, inline, macro_head, ngspice, printed_once

RESCAPS = ("low", "typical", "high")
POINTS = [(temp, vdd) for temp in (-40, 27, 125) for vdd in (1.62, 1.98)]
FIGURE = re.compile(r"^\s*(trim_code|f3db_mhz)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
WINDOW = re.compile(r"^\s*(warm_code|warm_low_mhz|warm_high_mhz)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def deck(process, rescap, temp, vdd):
    lines = macro_head(f"gurbq ac at {process}, res and cap {rescap}, {temp} C, {vdd} V", process, rescap, temp, vdd)
    lines += inline(os.path.join(ROOT, "bench", "ac.sp"), skip=("spice/gurbq_core.spice",))[1:]
    return "".join(lines)


def searched_deck(process, rescap):
    lines = macro_head(f"gurbq searched window at {process}, res and cap {rescap}", process, rescap, 27, 1.8)
    lines += inline(os.path.join(ROOT, "bench", "searched_window.sp"), skip=("spice/gurbq_core.spice",))[1:]
    return "".join(lines)


def window_figures(output):
    """Searched code and lowest and highest cutoff of one searched_window run; None if any is missing or printed twice."""
    found = printed_once(output, WINDOW, ("warm_code", "warm_low_mhz", "warm_high_mhz"))
    return None if found is None else (int(found["warm_code"]), found["warm_low_mhz"], found["warm_high_mhz"])


def searched(job):
    done = ngspice(searched_deck(*job), timeout=900, spiceinit=SPICEINIT)
    if done is None or done.returncode != 0:
        return None
    return window_figures(done.stdout)


def figures(output):
    """Trim code and cutoff of one ac run; None if either is missing or printed twice."""
    found = printed_once(output, FIGURE, ("trim_code", "f3db_mhz"))
    return None if found is None else (int(found["trim_code"]), found["f3db_mhz"])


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
    parser.add_argument("--searched", action="store_true", help="codes from the on-chip search's decisions")
    args = parser.parse_args()
    pairs = [(process, rescap) for process in PROCESSES for rescap in RESCAPS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        if args.searched:
            found = dict(zip(pairs, pool.map(searched, pairs)))
        else:
            jobs = [(process, rescap, temp, vdd) for process, rescap in pairs for temp, vdd in POINTS]
            results = dict(zip(jobs, pool.map(simulate, jobs)))
            found = {pair: summary([results[(*pair, temp, vdd)] for temp, vdd in POINTS]) for pair in pairs}
    failed = False
    print("process  res/cap  code  lowest MHz  highest MHz")
    for process, rescap in pairs:
        if found[(process, rescap)] is None:
            print(f"{process:7}  {rescap:7}  run failed")
            failed = True
            continue
        code, lowest, highest = found[(process, rescap)]
        miss = lowest < args.min or highest > args.max
        failed |= miss
        print(f"{process:7}  {rescap:7}  {code:4}  {lowest:10.4f}  {highest:11.4f}{'  outside' if miss else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
