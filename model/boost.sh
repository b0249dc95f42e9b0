#!/usr/bin/env bash
# The boost loop on the real-number model: model/boost_tb.sv around rtl/empas_seq.sv and
# model/empas_model.sv in Icarus, with ISLOPE in the summing node (COMP = 1) and without
# (COMP = 0). Prints the bench's lines, then
#     p2_comp_pct = X     period-two component of IL with the compensation, % of its mean
#     p2_nocomp_pct = Y   the same without
# The optional argument is a file of the model's parameters, one `NAME = value` a line (K VOFF
# R0 SQ A0 T_RST TAU_EN; blank lines and # comments allowed); any other line, an unknown or a
# repeated name fails. Exits non-zero if a tool is missing, compilation or simulation fails, or
# a run ends without its figure. Works in $SIGNOFF_DIR, or build/model, and leaves there the
# last 20 cycles of each run (boost_comp.dat, boost_nocomp.dat: time_us il_a vout_v islope_ua).
#
#     model/boost.sh [PARAMETER_FILE]
set -euo pipefail

die() { echo "boost: $*" >&2; exit 1; }

# the parameter file, read before leaving the caller's folder
names=" K VOFF R0 SQ A0 T_RST TAU_EN "
params=()
seen=" "
if [ $# -gt 1 ]; then die "usage: model/boost.sh [PARAMETER_FILE]"; fi
if [ $# -eq 1 ]; then
  [ -f "$1" ] && [ -r "$1" ] || die "cannot read the parameter file '$1'"
  num='[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?'
  n=0
  while IFS= read -r line || [ -n "$line" ]; do
    n=$((n + 1))
    line=${line%$'\r'}
    [[ $line =~ ^[[:space:]]*(#.*)?$ ]] && continue
    if [[ $line =~ ^[[:space:]]*([A-Za-z_][A-Za-z0-9_]*)[[:space:]]*=[[:space:]]*($num)[[:space:]]*$ ]]; then
      name=${BASH_REMATCH[1]}
      value=${BASH_REMATCH[2]}
    else
      die "$1 line $n: not 'NAME = number': $line"
    fi
    [[ $names == *" $name "* ]] || die "$1 line $n: unknown parameter '$name' (known:$names)"
    if [[ $seen == *" $name "* ]]; then die "$1 line $n: '$name' given twice"; fi
    seen="$seen$name "
    params+=(-P "boost_tb.$name=$value")
  done < "$1"
fi

cd "$(dirname "$0")/.."
dir=${SIGNOFF_DIR:-build/model}
mkdir -p "$dir"

for t in iverilog vvp; do
  command -v "$t" >/dev/null || die "required tool '$t' is not on PATH"
done

declare -A fig
for comp in 1 0; do
  case $comp in 1) tag=comp; what="with compensation";; 0) tag=nocomp; what="without compensation";; esac
  vvp_file="$dir/boost_$tag.vvp"
  log="$dir/boost_$tag.log"
  # a parameter value that iverilog cannot read is an error that leaves its status at 0
  if ! iverilog -g2012 -Wall -s boost_tb "${params[@]}" -P boost_tb.COMP=$comp -o "$vvp_file" \
      rtl/empas_seq.sv model/empas_model.sv model/boost_tb.sv > "$log" 2>&1 \
      || grep -qi 'error' "$log"; then
    cat "$log" >&2
    die "compilation failed ($what)"
  fi
  cat "$log" >&2
  vvp -n "$vvp_file" +dump="$dir/boost_$tag.dat" > "$log" 2>&1 \
    || { cat "$log" >&2; die "simulation failed ($what)"; }
  grep -vE '^p2_pct = |\$finish' "$log" | sed "s/^/$what: /" || true
  f=$(sed -nE 's/^p2_pct = ([0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?)$/\1/p' "$log")
  [ -n "$f" ] || die "the bench printed no figure ($what)"
  fig[$tag]=$f
done
echo "p2_comp_pct = ${fig[comp]}"
echo "p2_nocomp_pct = ${fig[nocomp]}"
