#!/usr/bin/env python3
"""Histogram of the searched cutoff of mismatched dies, from the run folders of the searched_die bench.

Reads die_code and die_f3db_mhz from every tt_sample_N/run.log under the folder given (a
`signoff sim signoff/gurbq.toml searched_die --corner tt --samples 30 --out DIR` run, or the
sign-off's own build/signoff/gurbq/spec), writes doc/searched_cutoff.png and prints the figures.
A sample that printed no figure, or printed one twice, stops the script.
"""
import argparse
import math
import re
import sys
from pathlib import Path

from decks import printed_once

FIGURE = re.compile(r"^\s*(die_code|die_f3db_mhz)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def sample_figures(text):
    """Code and cutoff of one sample's log, or None if either is missing or printed twice."""
    found = printed_once(text, FIGURE, ("die_code", "die_f3db_mhz"))
    if found is None or not all(math.isfinite(value) for value in found.values()):
        return None
    return int(found["die_code"]), found["die_f3db_mhz"]


def spread(cutoffs):
    """Mean and sample standard deviation."""
    if len(cutoffs) < 2:
        return None
    mean = sum(cutoffs) / len(cutoffs)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in cutoffs) / (len(cutoffs) - 1))
    return mean, sigma


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("--output", type=Path, default=Path(__file__).resolve().parents[1] / "doc" / "searched_cutoff.png")
    arguments = parser.parse_args()

    logs = sorted((arguments.folder / "searched_die").glob("tt_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        sys.exit(f"no tt_sample_*/run.log under {arguments.folder / 'searched_die'}")
    results = []
    for log in logs:
        figures = sample_figures(log.read_text())
        if figures is None:
            sys.exit(f"{log} holds no single die_code and die_f3db_mhz")
        results.append(figures)
    cutoffs = [cutoff for _, cutoff in results]
    mean, sigma = spread(cutoffs)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.hist(cutoffs, bins=[0.94 + 0.005 * index for index in range(25)], color="#4a7ab0", edgecolor="white")
    for limit in (0.94, 1.06):
        axes.axvline(limit, color="#b04a4a", linestyle="--", linewidth=1)
    axes.set_xlabel("cutoff on the searched code (MHz)")
    axes.set_ylabel("dies")
    axes.set_title(f"{len(cutoffs)} mismatched dies at tt, 27 C, 1.8 V: mean {mean:.3f}, 3σ {3 * sigma:.3f} MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=110)

    codes = sorted({code for code, _ in results})
    print(f"samples = {len(cutoffs)}")
    print(f"codes = {' '.join(str(code) for code in codes)}")
    print(f"mean_mhz = {mean:.4f}")
    print(f"sigma_mhz = {sigma:.4f}")
    print(f"low_3sigma_mhz = {mean - 3 * sigma:.4f}")
    print(f"high_3sigma_mhz = {mean + 3 * sigma:.4f}")
    print(f"lowest_mhz = {min(cutoffs):.4f}")
    print(f"highest_mhz = {max(cutoffs):.4f}")


if __name__ == "__main__":
    main()
