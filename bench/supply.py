import os
import sys
from pathlib import Path

from commands import ROOT, figures, ngspice, sequencer_rtl

# The macro's deck runs the sequencer's RTL and prints the macro's own currents. The cells' deck
# runs the sequencer alone as the kit's standard cells through the same states and prints its VCCD
# current.
MACRO = ["i_sleep_macro_ua", "i_active_macro_ua", "i_active_vccd_macro_ua"]
CELLS = ["i_sleep_cells_ua", "i_active_cells_ua"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def totals(macro, cells):
    """Supply currents of the macro with its sequencer as cells, VDDA and VCCD together."""
    return {
        "i_sleep_ua": macro["i_sleep_macro_ua"] + cells["i_sleep_cells_ua"],
        "i_active_ua": macro["i_active_macro_ua"] + cells["i_active_cells_ua"],
        "i_active_vccd_ua": macro["i_active_vccd_macro_ua"] + cells["i_active_cells_ua"],
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = f".include {os.environ['SIGNOFF_HEADER']}"
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}"

    text = ngspice(folder, "macro", "gurbq supply current of the macro, sequencer as RTL", [
        header, netlist, f".include {ROOT}/spice/gurbq_top.spice", f".include {sequencer_rtl(folder)}",
        f".include {ROOT}/bench/supply_macro.inc"])
    macro = figures(text, MACRO, "the macro's deck")

    text = ngspice(folder, "cells", "gurbq sequencer as standard cells, VCCD current", [
        header, f".include {KIT_CELLS}", f".include {ROOT}/build/seq/gurbq_seq.spice",
        f".include {ROOT}/bench/supply_cells.inc"])
    cells = figures(text, CELLS, "the cells' deck")

    for name, value in {**macro, **cells, **totals(macro, cells)}.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
