#!/usr/bin/env python3
"""Datasheet curves of gurbq from the extracted core and the schematic of the other blocks.

Writes doc/response.png (the response at the three locked corners), doc/wakeup.png (VOUT, RUN and
READY after EN at tt) and doc/cutoff_temperature.png (the cutoff against temperature at 1.8 V for
tt, ss with res and cap high and ff with res and cap low), and prints the figures behind them.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from crossed_corners import figures  # noqa: E402
from decks import ROOT, SPICEINIT, inline, macro_head, ngspice  # noqa: E402

CORNERS = {
    "tt": ("tt", "typical", 27, 1.8),
    "ss_cold": ("ss", "high", -40, 1.62),
    "ff_hot": ("ff", "low", 125, 1.98),
}
PROCESSES = {"tt": ("tt", "typical"), "ss, res and cap high": ("ss", "high"), "ff, res and cap low": ("ff", "low")}
TEMPERATURES = (-40, -15, 0, 27, 50, 75, 100, 125)


def deck(bench, process, rescap, temp, vdd, data=None, vectors=""):
    lines = macro_head(f"gurbq {bench} at {process}, res and cap {rescap}, {temp} C, {vdd} V", process, rescap, temp, vdd)
    lines += [".option reltol=1e-4\n"]  # as in signoff/gurbq.toml, or the sequencer's registers lose their state
    body = inline(os.path.join(ROOT, "bench", f"{bench}.sp"), skip=("spice/gurbq_core.spice",))[1:]
    body = [line.replace("$ROOT", ROOT) for line in body]
    if data:
        end = max(index for index, line in enumerate(body) if line.strip().lower() == ".endc")
        body[end:end] = ["set wr_singlescale\n", f"wrdata {data} {vectors}\n"]
    return "".join(lines + body)


def run(job):
    text, data = job
    done = ngspice(text, timeout=1800, spiceinit=SPICEINIT)
    if done is None or done.returncode != 0:
        return None
    if data and not os.path.exists(data):
        return None
    return done.stdout


def table(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            rows.append([float(value) for value in line.split()])
    return list(zip(*rows))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--data", default=os.path.join(ROOT, "build", "plots"))
    args = parser.parse_args()
    os.makedirs(args.data, exist_ok=True)

    # JOBS
    jobs = {}
    for name, (process, rescap, temp, vdd) in CORNERS.items():
        data = os.path.join(args.data, f"response_{name}.txt")
        jobs[("response", name)] = (deck("ac", process, rescap, temp, vdd, data, "vdb(vout)"), data)
    data = os.path.join(args.data, "wakeup_tt.txt")
    jobs[("wakeup", "tt")] = (deck("wakeup", "tt", "typical", 27, 1.8, data, "v(en) v(run) v(ready) v(vout)"), data)
    for label, (process, rescap) in PROCESSES.items():
        for temp in TEMPERATURES:
            jobs[("cutoff", label, temp)] = (deck("ac", process, rescap, temp, 1.8), None)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outputs = dict(zip(jobs, pool.map(run, jobs.values())))
    failed = [key for key, output in outputs.items() if output is None]
    if failed:
        print("runs failed:", ", ".join(" ".join(str(part) for part in key) for key in failed))
        return 1

    # RESPONSE
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name in CORNERS:
        frequency, gain = table(os.path.join(args.data, f"response_{name}.txt"))
        axis.semilogx(frequency, gain, label=name)
    axis.set(xlabel="Frequency (Hz)", ylabel="Gain (dB)", ylim=(-40, 3), xlim=(1e4, 2e7))
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "response.png"))

    # WAKE-UP
    time, enable, run_line, ready, output = table(os.path.join(args.data, "wakeup_tt.txt"))
    microseconds = [value * 1e6 for value in time]
    figure, (logic, analog) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100,
                                           gridspec_kw={"height_ratios": [1, 2]})
    logic.plot(microseconds, [value + 4 for value in enable], label="EN")
    logic.plot(microseconds, [value + 2 for value in run_line], label="RUN")
    logic.plot(microseconds, ready, label="READY")
    logic.set(yticks=[], ylabel="Logic")
    logic.legend(loc="lower right", fontsize="small")
    analog.plot(microseconds, output, color="black")
    analog.set(xlabel="Time (µs)", ylabel="VOUT (V)", xlim=(0, 6))
    analog.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "wakeup.png"))

    # CUTOFF AGAINST TEMPERATURE
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label in PROCESSES:
        points = [figures(outputs[("cutoff", label, temp)]) for temp in TEMPERATURES]
        if any(point is None for point in points):
            print(f"cutoff of {label} not read")
            return 1
        print(label, "code", points[0][0], " ".join(f"{temp} C {cutoff:.4f} MHz" for temp, (_, cutoff) in zip(TEMPERATURES, points)))
        axis.plot(TEMPERATURES, [cutoff for _, cutoff in points], marker="o", label=f"{label}, code {points[0][0]}")
    axis.axhspan(0.92, 1.08, color="green", alpha=0.08)
    axis.set(xlabel="Temperature (C)", ylabel="Cutoff (MHz)", ylim=(0.9, 1.1))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "cutoff_temperature.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
