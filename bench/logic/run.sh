set -euo pipefail
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

# A figure is printed only from a bench that compiled, ran to its end and printed it once.
figure() {
  local name=$1 log=$2 lines
  grep -E '^(FAIL|RUN unknown|READY unknown|CODE unknown)' "$log" >&2 || true
  lines=$(grep -E "^$name = [0-9]+$" "$log") || { echo "logic bench: no $name in $log" >&2; exit 1; }
  [ "$(wc -l <<< "$lines")" -eq 1 ] || { echo "logic bench: $name printed twice in $log" >&2; exit 1; }
  echo "$lines"
}

# SELF-CHECKING BENCH AROUND THE MODEL
iverilog -g2012 -o "$folder/model_tb.vvp" bench/logic/model_tb.sv model/gurbq_model.sv rtl/gurbq_seq.sv \
  > "$folder/model_tb.build.log" 2>&1
vvp -n "$folder/model_tb.vvp" > "$folder/model_tb.log" 2>&1

# RESET TEST
iverilog -g2012 -o "$folder/reset_tb.vvp" bench/logic/reset_tb.sv rtl/gurbq_seq.sv > "$folder/reset_tb.build.log" 2>&1
vvp -n "$folder/reset_tb.vvp" > "$folder/reset_tb.log" 2>&1

figure failures "$folder/model_tb.log"
figure reset_unknown "$folder/reset_tb.log"
