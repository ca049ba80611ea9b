"""Decks that run outside signoff: the kit's model header and the inlining of includes."""
import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
RESCAP = {"low": "low", "typical": "nom", "high": "high"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEAVES = ("gurbq_clamp", "gurbq_drv", "gurbq_good", "gurbq_search")
DRAWN = [os.path.join(ROOT, "build", "extracted", f"{cell}.spice") for cell in ("gurbq_core", "gurbq_bias")]
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


def printed_once(output, pattern, names):
    """Figures matched by pattern (name and value groups), as floats by name; None if one of names is
    missing or any is printed twice."""
    found = {}
    for name, value in pattern.findall(output):
        if name in found:
            return None
        found[name] = float(value)
    return found if set(found) == set(names) else None


def model_header(process, rescap="typical"):
    # The continuous models load in a fraction of the time that the .lib call takes.
    # The kit moves res and cap together: both low, both typical or both high.
    level = RESCAP[rescap]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{level}", f"parameters_cap_{level}", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{name}.spice")
    lines.append(f".include {COMBINED}/corners/{process}.spice")
    lines.append(f".include {COMBINED}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {COMBINED}/rescap/res_{rescap}__cap_{rescap}.spice")
    lines.append(f".include {COMBINED}/rescap/res_{rescap}__cap_{rescap}__lin.spice")
    return lines


def macro_head(title, process, rescap, temp, vdd):
    """First lines of a deck of the whole macro: the kit at one corner, the leaf blocks' schematics, and the extracted core and bias."""
    lines = [title + "\n"] + [line + "\n" for line in model_header(process, rescap)]
    lines += [f".temp {temp}\n", f".param vdd={vdd}\n", f".param vccd={vdd}\n"]
    lines += [f".include {ROOT}/spice/{leaf}.spice\n" for leaf in LEAVES]
    lines += [f".include {path}\n" for path in DRAWN]
    return lines


def inline(path, seen=(), skip=()):
    # Paths in .include lines are relative to the project's root, as signoff runs them. Included
    # files named in skip are left out, for a block that the caller brings in another view.
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if match and match.group(1) in skip:
                continue
            target = os.path.join(ROOT, match.group(1)) if match else None
            if target and os.path.exists(target) and target not in seen:
                lines += inline(target, seen + (target,), skip)
            else:
                lines.append(line)
    return lines


def ngspice(deck, timeout, spiceinit=None):
    """Runs one deck in batch mode in a folder of its own; None on a time-out."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        if spiceinit is not None:
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write(spiceinit)
        try:
            return subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            return None
