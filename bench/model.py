import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.M)
TROUBLE = re.compile(r"^\s*(error|fatal)\b|error:|failed!|aborted|timestep too small|unable to open|unknown subckt|"
                     r"no such command|undefined parameter", re.I | re.M)

# Names that bench/model_ota.inc prints, with the model's parameter and the scale to SI units
PARAMETERS = {
    "gm1_us": ("GM1", 1e-6), "gm2_us": ("GM2", 1e-6), "go1_us": ("GO1", 1e-6), "go2_us": ("GO2", 1e-6),
    "lag1_ns": ("LAG1", 1e-9), "lag2_ns": ("LAG2", 1e-9), "itail1_ua": ("ITAIL1", 1e-6), "itail2_ua": ("ITAIL2", 1e-6),
    "c1_pf": ("C1", 1e-12), "c2_pf": ("C2", 1e-12), "cf_ff": ("CF", 1e-15), "t_bias_us": ("T_BIAS", 1e-6),
}
POSITIVE = {"gm1_us", "gm2_us", "itail1_ua", "itail2_ua", "c1_pf", "c2_pf", "t_bias_us"}


def fail(message):
    sys.exit(f"model bench: {message}")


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


def defparams(values, path):
    """A module of defparams that sets the model instance at path, by parameter name; reals in SI units."""
    lines = [f"  defparam {path}.{name} = {value:.6e};" if isinstance(value, float) else f"  defparam {path}.{name} = {value};"
             for name, value in values.items()]
    return "\n".join(["module model_parameters;", *lines, "endmodule", ""])


def overrides(measured, code, path):
    """A module of defparams that sets the model instance at path to the measured figures and internal code."""
    values = {PARAMETERS[name][0]: value * PARAMETERS[name][1] for name, value in measured.items()}
    return defparams({**values, "CODE_REFERENCE": code}, path)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = f".include {os.environ['SIGNOFF_HEADER']}"
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}"
    vdd = float(os.environ["SIGNOFF_VDD"])

    def ngspice(name, title, includes):
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join([title, *includes, ".end", ""]))
        return run(["ngspice", "-b", deck.name], folder, f"{name}.log", f"ngspice deck {deck}")

    # INTERNAL CODE AND CUTOFF ON TRANSISTORS
    # The trim search prints the pin code and the internal code of the bias that it selects; the
    # model steps per internal code, so the internal code is the one read.
    text = ngspice("cutoff", "gurbq cutoff on transistors", [
        header, netlist, f".include {ROOT}/spice/gurbq_top.spice", f".include {ROOT}/bench/model_ac.inc"])
    found = figures(text, ["internal_code", "response_3db_hz"], "the cutoff deck")
    code, transistor_hz = int(found["internal_code"]), found["response_3db_hz"]
    if code != found["internal_code"] or not 0 <= code <= 18:
        fail(f"trim search gave internal code {found['internal_code']}")

    # OTAS IN PLACE
    # A copy of gurbq_top with VX as a port lets the deck hold the first integrator's node.
    top = (ROOT / "spice/gurbq_top.spice").read_text()
    probe, opened = re.subn(r"(?m)^\.subckt gurbq_top (.*)$", r".subckt gurbq_top_probe \1 VX", top)
    probe, closed = re.subn(r"(?m)^\.ends\b.*$", ".ends gurbq_top_probe", probe)
    if (opened, closed) != (1, 1):
        fail("spice/gurbq_top.spice does not hold exactly one gurbq_top subcircuit")
    (folder / "gurbq_top_probe.spice").write_text(probe)

    # The code's .param comes after the deck's, which sets the default, so that it overrides it.
    text = ngspice("ota", f"gurbq OTAs in place at internal code {code}", [
        header, netlist, f".include {folder}/gurbq_top_probe.spice", f".include {ROOT}/bench/model_ota.inc",
        f".param code = {code}"])
    measured = figures(text, list(PARAMETERS), "the OTA deck")
    if bad := [name for name in POSITIVE if measured[name] <= 0]:
        fail(f"the OTA deck gave no positive {', '.join(bad)}")

    # MODEL IN ICARUS
    (folder / "model_parameters.sv").write_text(overrides(measured, code, "model_tb.model"))
    run(["iverilog", "-g2012", "-o", "model.vvp", f"-Pmodel_tb.VDD={vdd}", f"{ROOT}/bench/model_tb.sv",
         "model_parameters.sv", f"{ROOT}/model/gurbq_model.sv", f"{ROOT}/rtl/gurbq_seq.sv"], folder, "iverilog.log", "iverilog")
    text = run(["vvp", "-n", "model.vvp"], folder, "vvp.log", "the model in vvp")
    model_hz = figures(text, ["model_cutoff_hz"], "the model")["model_cutoff_hz"]

    # FIGURES
    print(f"internal_code = {code}")
    for name, value in measured.items():
        print(f"{name} = {value:.4g}")
    print(f"transistor_cutoff_mhz = {transistor_hz / 1e6:.4f}")
    print(f"model_cutoff_mhz = {model_hz / 1e6:.4f}")
    print(f"cutoff_err_pct = {100 * (model_hz - transistor_hz) / transistor_hz:.3f}")


if __name__ == "__main__":
    main()
