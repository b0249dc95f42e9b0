#!/usr/bin/env bash
# The wake-up sequencer through the stock OpenROAD flow (ORFS at $FLOW_HOME, flow/config.mk),
# into build/flow (WORK_HOME); then its figures, from the flow's reports and from OpenSTA:
#     violations = N   detailed routing's DRC violations plus antenna violations
#     slack_ns = X     worst setup or hold slack, slow and fast corner each in its own OpenROAD process
# Exits non-zero if the flow fails or a report is missing or unread.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
for t in make yosys openroad python3; do
  command -v "$t" >/dev/null || { echo "flow: required tool '$t' is not on PATH" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no ORFS under FLOW_HOME ('${FLOW_HOME:-}')" >&2; exit 1; }

rm -rf "$work"; mkdir -p "$work"
export SEQ_FLOW_DIR=$root/flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/make.log" 2>&1; then
  tail -30 "$work/make.log"; echo "flow: ORFS failed (build/flow/make.log)" >&2; exit 1
fi

res=$work/results/ihp-sg13g2/empas_seq/base
rep=$work/reports/ihp-sg13g2/empas_seq/base
logs=$work/logs/ihp-sg13g2/empas_seq/base
for f in "$res/6_final.odb" "$res/6_final.sdc" "$rep/5_route_drc.rpt" "$logs/5_2_route.log" "$logs/5_2_route.json"; do
  [ -f "$f" ] || { echo "flow: $f not written" >&2; exit 1; }
done

# Routing DRC: one 'violation type' line per marker in the report; the route's metrics must agree.
drc_rpt=$(grep -c 'violation type' "$rep/5_route_drc.rpt" || true)
read -r drc_json ant_json < <(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
print(m["detailedroute__route__drc_errors"], m["detailedroute__antenna__violating__nets"])
PY
) || { echo "flow: route metrics unread" >&2; exit 1; }
[ "$drc_rpt" -eq "$drc_json" ] || { echo "flow: DRC report ($drc_rpt) and metrics ($drc_json) differ" >&2; exit 1; }
# Antennas: the last check_antennas of the route's log (ANT-0002) counts the violating nets.
ant_log=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$ant_log" ] || { echo "flow: no antenna count in 5_2_route.log" >&2; exit 1; }
[ "$ant_log" -eq "$ant_json" ] || { echo "flow: antenna log ($ant_log) and metrics ($ant_json) differ" >&2; exit 1; }
echo "routing drc = $drc_json, antenna nets = $ant_json"

# Timing at each corner on its own, 5% derate, parasitics extracted from the routed design
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
worst=""
for c in slow:sg13g2_stdcell_slow_1p08V_125C.lib fast:sg13g2_stdcell_fast_1p32V_m40C.lib; do
  name=${c%%:*}
  SEQ_LIB=$lib/${c#*:} SEQ_ODB=$res/6_final.odb SEQ_SDC=$root/flow/constraint.sdc \
  SEQ_RCX=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
    openroad -no_init -no_splash -exit flow/sta.tcl > "$work/sta_$name.log" 2>&1 \
    || { tail -20 "$work/sta_$name.log"; echo "flow: STA failed at $name" >&2; exit 1; }
  grep -q 'ERROR' "$work/sta_$name.log" && { grep ERROR "$work/sta_$name.log"; exit 1; }
  s=$(sed -nE 's/^setup_slack_ns = ([-0-9.eE+]+)$/\1/p' "$work/sta_$name.log")
  h=$(sed -nE 's/^hold_slack_ns = ([-0-9.eE+]+)$/\1/p' "$work/sta_$name.log")
  [ -n "$s" ] && [ -n "$h" ] || { echo "flow: no slack printed at $name" >&2; exit 1; }
  echo "$name corner: setup slack $s ns, hold slack $h ns"
  worst=$(python3 -c "import sys; print(min(float(x) for x in sys.argv[1:] if x))" $s $h $worst)
done
echo "violations = $((drc_json + ant_json))"
echo "slack_ns = $worst"
