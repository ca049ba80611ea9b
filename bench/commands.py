import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.M)
TROUBLE = re.compile(r"^\s*(error|fatal)\b|error:|failed!|aborted|timestep too small|unable to open|unknown subckt|"
                     r"no such command|undefined parameter", re.I | re.M)


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).stem} bench: {message}")


def figures(text, names, source):
    found = {name.lower(): float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if not math.isfinite(found.get(name, math.nan))]
    if missing:
        fail(f"{source} gave no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run(command, folder, log, source):
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / log).write_text(done.stdout)
    trouble = TROUBLE.search(done.stdout)
    if done.returncode or trouble:
        fail(f"{source} failed ({trouble[0].strip() if trouble else f'exit code {done.returncode}'}); see {folder / log}")
    return done.stdout


def ngspice(folder, name, title, includes):
    """Writes a deck of a title and include lines into folder and runs it in batch."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *includes, ".end", ""]))
    return run(["ngspice", "-b", deck.name], folder, f"{name}.log", f"ngspice deck {deck}")


def sequencer_rtl(folder):
    """The cosimulated sequencer's subcircuit, written into folder with the project's path in place of
    $ROOT, which signoff fills in only in the decks that it writes."""
    cosim = ROOT / "build/seq/cosim/seq_cosim.so"
    if not cosim.is_file():
        fail(f"{cosim} is missing; make all builds it")
    (folder / "seq_rtl.inc").write_text((ROOT / "bench/seq_rtl.inc").read_text().replace("$ROOT", str(ROOT)))
    return folder / "seq_rtl.inc"
