#!/usr/bin/env bash
# The wake-up sequencer's bench: benches/seq_tb.sv around rtl/empas_seq.sv and the model, in
# Icarus, once for the built count (N_HOLD = 2) and once for N_HOLD = 3 (the count's width and
# compare follow the parameter). Prints the bench's lines, then
#     x_outputs = N    reset test: unknown HOLD samples, both runs
#     failures = N     self-checks failed, both runs
# Exits non-zero if a tool is missing, compilation or simulation fails, or a run ends without
# its figures. Works in $SIGNOFF_DIR, or build/seq.
set -euo pipefail
cd "$(dirname "$0")/.."
dir=${SIGNOFF_DIR:-build/seq}
mkdir -p "$dir"

for t in iverilog vvp; do
  command -v "$t" >/dev/null || { echo "seq: required tool '$t' is not on PATH" >&2; exit 1; }
done

fail=0; xout=0
for n in 2 3; do
  vvp_file="$dir/seq_tb_n$n.vvp"
  log="$dir/seq_tb_n$n.log"
  iverilog -g2012 -Wall -s seq_tb -P seq_tb.N_HOLD=$n -o "$vvp_file" \
    rtl/empas_seq.sv model/empas_model.sv benches/seq_tb.sv
  vvp -n "$vvp_file" > "$log" 2>&1 || { cat "$log"; echo "seq: simulation failed (N_HOLD = $n)" >&2; exit 1; }
  grep -vE '^(failures|x_outputs) = |\$finish' "$log" | sed "s/^/N_HOLD $n: /"
  f=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$log")
  x=$(sed -nE 's/^x_outputs = ([0-9]+)$/\1/p' "$log")
  if [ -z "$f" ] || [ -z "$x" ]; then
    echo "seq: the bench printed no figures (N_HOLD = $n)" >&2
    exit 1
  fi
  echo "N_HOLD $n: $f failed, $x unknown"
  fail=$((fail + f)); xout=$((xout + x))
done
echo "x_outputs = $xout"
echo "failures = $fail"
