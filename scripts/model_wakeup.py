import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from model import LADDER, PARAMETERS, ROOT, figures, overrides, run  # noqa: E402

# The model bench's run at one corner: its figures and the corner's supply
source = Path(sys.argv[1])
measured = figures((source / "command.log").read_text(), [*PARAMETERS, *LADDER, "internal_code"], f"{source}/command.log")
code = int(measured.pop("internal_code"))
vdd = re.search(r"(?m)^\.param vdd=(\S+)$", (source / "header.spice").read_text())[1]

folder = ROOT / "build/model_wakeup"
folder.mkdir(parents=True, exist_ok=True)
(folder / "model_parameters.sv").write_text(overrides(measured, code, "model_wakeup_tb.model"))
run(["iverilog", "-g2012", "-o", "wakeup.vvp", f"-Pmodel_wakeup_tb.VDD={vdd}", f"{ROOT}/bench/model_wakeup_tb.sv",
     "model_parameters.sv", f"{ROOT}/model/gurbq_model.sv", f"{ROOT}/rtl/gurbq_seq.sv"], folder, "iverilog.log", "iverilog")
text = run(["vvp", "-n", "wakeup.vvp"], folder, "vvp.log", "the model in vvp")

print(f"Model with the figures of {source} (internal code {code} measured), EN to VOUT within 2 mV and EN to READY")
print("| Trim code | Internal code | Wake-up (µs) | READY (µs) |\n|---|---|---|---|")
print("\n".join(line for line in text.split("\n") if line.startswith("|")))
