import math
import os
import re
from pathlib import Path

from commands import ROOT, fail, figures, ngspice, run, sequencer_rtl

# Names that bench/model_ota.inc prints, with the model's parameter and the scale to SI units
PARAMETERS = {
    "gm1_us": ("GM1", 1e-6), "gm2_us": ("GM2", 1e-6), "go1_us": ("GO1", 1e-6), "go2_us": ("GO2", 1e-6),
    "lag1_ns": ("LAG1", 1e-9), "lag2_ns": ("LAG2", 1e-9), "itail1_ua": ("ITAIL1", 1e-6), "itail2_ua": ("ITAIL2", 1e-6),
    "c1_pf": ("C1", 1e-12), "c2_pf": ("C2", 1e-12), "cf_ff": ("CF", 1e-15), "t_bias_us": ("T_BIAS", 1e-6),
}
POSITIVE = {"gm1_us", "gm2_us", "itail1_ua", "itail2_ua", "c1_pf", "c2_pf", "t_bias_us"}

# Steps per internal code, taken across the bias's whole range
LADDER = {"gm_step": ("GM_STEP", 1.0), "current_step": ("CURRENT_STEP", 1.0)}
TOP_CODE = 18


def defparams(values, path):
    """A module of defparams that sets the model instance at path, by parameter name; reals in SI units."""
    lines = [f"  defparam {path}.{name} = {value:.6e};" if isinstance(value, float) else f"  defparam {path}.{name} = {value};"
             for name, value in values.items()]
    return "\n".join(["module model_parameters;", *lines, "endmodule", ""])


def overrides(measured, code, path):
    """A module of defparams that sets the model instance at path to the measured figures and internal code."""
    names = {**PARAMETERS, **LADDER}
    values = {names[name][0]: value * names[name][1] for name, value in measured.items()}
    return defparams({**values, "CODE_REFERENCE": code}, path)


def probe(top):
    """gurbq_top with VX appended to its ports, as gurbq_top_probe."""
    copy, opened = re.subn(r"(?m)^\.subckt gurbq_top\b(.*(?:\n\+.*)*)$", r".subckt gurbq_top_probe\1 VX", top)
    copy, closed = re.subn(r"(?m)^\.ends\b.*$", ".ends gurbq_top_probe", copy)
    if (opened, closed) != (1, 1):
        fail("spice/gurbq_top.spice does not hold exactly one gurbq_top subcircuit")
    return copy


def ladder_step(low, high, codes=TOP_CODE):
    """The factor per code that takes low at code 0 to high at the top code."""
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        fail(f"the ladder does not rise from code 0 to code {codes} ({low:.4g} to {high:.4g})")
    return (high / low) ** (1 / codes)


def pin_code(internal):
    """The trim pin code that the sequencer maps to an internal code."""
    pin = (internal - 2) / 2
    if pin != int(pin) or not 0 <= pin <= 7:
        fail(f"no trim pin code gives internal code {internal}")
    return int(pin)


def error_pct(model, transistor):
    if not (math.isfinite(model) and math.isfinite(transistor) and transistor > 0):
        fail(f"no error of {model:.4g} against {transistor:.4g}")
    return 100 * (model - transistor) / transistor


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = f".include {os.environ['SIGNOFF_HEADER']}"
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}"
    vdd = float(os.environ["SIGNOFF_VDD"])
    top = f".include {ROOT}/spice/gurbq_top.spice"

    def deck(name, title, includes):
        return ngspice(folder, name, title, includes)

    def icarus(name, bench, parameters, options):
        (folder / f"{name}_parameters.sv").write_text(parameters)
        run(["iverilog", "-g2012", "-o", f"{name}.vvp", *options, f"{ROOT}/bench/{bench}.sv", f"{name}_parameters.sv",
             f"{ROOT}/model/gurbq_model.sv", f"{ROOT}/rtl/gurbq_seq.sv"], folder, f"{name}_iverilog.log", f"iverilog on {bench}")
        return run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}_vvp.log", f"the model in {bench}")

    # INTERNAL CODE AND CUTOFF ON TRANSISTORS
    # The trim search prints the pin code and the internal code of the bias that it selects; the
    # model steps per internal code, so the internal code is the one read.
    text = deck("cutoff", "gurbq cutoff on transistors", [header, netlist, top, f".include {ROOT}/bench/model_ac.inc"])
    found = figures(text, ["internal_code", "response_3db_hz"], "the cutoff deck")
    code, transistor_hz = int(found["internal_code"]), found["response_3db_hz"]
    if code != found["internal_code"] or not 0 <= code <= TOP_CODE:
        fail(f"trim search gave internal code {found['internal_code']}")
    pin = pin_code(code)

    # OTAS IN PLACE
    # A copy of gurbq_top with VX as a port lets the deck hold the first integrator's node. The
    # code's .param comes after the deck's, which sets the default, so that it overrides it.
    (folder / "gurbq_top_probe.spice").write_text(probe((ROOT / "spice/gurbq_top.spice").read_text()))

    def otas(internal, names, log):
        text = deck(log, f"gurbq OTAs in place at internal code {internal}", [
            header, netlist, f".include {folder}/gurbq_top_probe.spice", f".include {ROOT}/bench/model_ota.inc",
            f".param code = {internal}"])
        return figures(text, names, f"the OTA deck at internal code {internal}")

    measured = otas(code, list(PARAMETERS), "ota")
    if bad := [name for name in POSITIVE if measured[name] <= 0]:
        fail(f"the OTA deck gave no positive {', '.join(bad)}")

    # LADDER
    ends = ["gm1_us", "gm2_us", "itail1_ua", "itail2_ua"]
    bottom, summit = otas(0, ends, "ota_code0"), otas(TOP_CODE, ends, "ota_code18")
    steps = {
        "gm_step": ladder_step(bottom["gm1_us"] + bottom["gm2_us"], summit["gm1_us"] + summit["gm2_us"]),
        "current_step": ladder_step(bottom["itail1_ua"] + bottom["itail2_ua"], summit["itail1_ua"] + summit["itail2_ua"]),
    }

    # MODEL CUTOFF AND SEARCH
    text = icarus("model", "model_tb", overrides({**measured, **steps}, code, "model_tb.model"), [f"-Pmodel_tb.VDD={vdd}"])
    model = figures(text, ["model_cutoff_hz", "model_search_code", "model_search_us", "model_searched_cutoff_hz"], "the model")
    searched = int(model["model_search_code"])
    if searched != model["model_search_code"] or not 0 <= searched <= TOP_CODE:
        fail(f"the model's search gave code {model['model_search_code']}")

    # TRANSISTOR CUTOFF ON THE SEARCHED CODE
    text = deck("searched", f"gurbq cutoff on transistors at internal code {searched}", [
        header, netlist, top, f".include {ROOT}/bench/awake.inc",
        "VSIG vin_src 0 DC {vdda_run/2} AC 1", "RIN vin_src vin 1k", f".param code = {searched}",
        ".control", "save vout", "set response_node = vout",
        f".include {ROOT}/bench/measure/sweep.inc", "print response_3db_hz", ".endc"])
    transistor_searched_hz = figures(text, ["response_3db_hz"], "the searched-code cutoff deck")["response_3db_hz"]

    # WAKE-UP ON TRANSISTORS
    rtl = sequencer_rtl(folder)
    text = deck("wake", f"gurbq wake-up on transistors at trim pin code {pin}", [
        header, netlist, top, f".include {rtl}", f".include {ROOT}/bench/sequenced.inc",
        f".include {ROOT}/bench/model_wake.inc", f".param trim = {pin}"])
    # An output that never settles reads 1 s (bench/measure/settle.inc), so the agreement row then
    # misses by about -100% rather than losing its figure.
    transistor_wake_us = figures(text, ["t_settle_us"], "the wake-up deck")["t_settle_us"]
    if not transistor_wake_us > 0:
        fail(f"the wake-up deck gave a settling time of {transistor_wake_us:.4g} us")

    # WAKE-UP OF THE MODEL
    text = icarus("wakeup", "model_wakeup_tb", overrides({**measured, **steps}, code, "model_wakeup_tb.model"),
                  [f"-Pmodel_wakeup_tb.VDD={vdd}", f"-Pmodel_wakeup_tb.TRIM_CODE={pin}"])
    model_wake_us = figures(text, ["model_wakeup_us"], "the model's wake-up")["model_wakeup_us"]

    # FIGURES
    print(f"internal_code = {code}")
    for name, value in measured.items():
        print(f"{name} = {value:.4g}")
    for name, value in steps.items():
        print(f"{name} = {value:.5f}")
    print(f"transistor_cutoff_mhz = {transistor_hz / 1e6:.4f}")
    print(f"model_cutoff_mhz = {model['model_cutoff_hz'] / 1e6:.4f}")
    print(f"cutoff_err_pct = {error_pct(model['model_cutoff_hz'], transistor_hz):.3f}")
    print(f"model_search_code = {searched}")
    print(f"model_search_us = {model['model_search_us']:.3f}")
    print(f"transistor_searched_cutoff_mhz = {transistor_searched_hz / 1e6:.4f}")
    print(f"model_searched_cutoff_mhz = {model['model_searched_cutoff_hz'] / 1e6:.4f}")
    print(f"searched_cutoff_err_pct = {error_pct(model['model_searched_cutoff_hz'], transistor_searched_hz):.3f}")
    print(f"transistor_wakeup_us = {transistor_wake_us:.3f}")
    print(f"model_wakeup_us = {model_wake_us:.3f}")
    print(f"wakeup_err_pct = {error_pct(model_wake_us, transistor_wake_us):.3f}")


if __name__ == "__main__":
    main()
