#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")
EXPECT = re.compile(r"^\*\s*expect\s+(\S+)\s+(\S+)(?:\s+(\S+))?")
KNOWN_MISSES = set()


def inline(path, seen=()):
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            target = os.path.join(ROOT, match.group(1)) if match else None
            if target and os.path.exists(target) and target not in seen:
                lines += inline(target, seen + (target,))
            else:
                lines.append(line)
    return lines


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
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "case.sp")
        with open(deck, "w") as handle:
            handle.writelines(lines)
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
        except subprocess.TimeoutExpired:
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


def main():
    if shutil.which("ngspice") is None:
        print("ngspice is not installed")
        print("0 passed, 1 failed")
        return 1
    cases = sorted(name for name in os.listdir(CASES) if name.endswith(".sp"))
    passed = failed = missed = 0
    for name in cases:
        good, why = run_case(os.path.join(CASES, name))
        if good:
            passed += 1
            print(f"pass  {name}")
        elif name in KNOWN_MISSES:
            missed += 1
            print(f"miss  {name}: {why} (listed)")
        else:
            failed += 1
            print(f"FAIL  {name}: {why}")
    if not cases:
        failed += 1
        print("FAIL  no test case found")
    if missed:
        print(f"{missed} listed misses")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
