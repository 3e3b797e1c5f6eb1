#!/usr/bin/env bash
# Controller block through the kit's stock OpenROAD flow (ORFS, sky130hd), then OpenSTA on
# the routed result at the slow and fast corners with a 5 % derate. Prints, for the command
# bench `flow`: route_violations, slack_slow_ns, slack_fast_ns, derate_pct.
# Work folder: build/flow (or $1). Exits non-zero when a step fails or a figure is missing.
set -euo pipefail
root=$(pwd)
work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export AGALUME_ROOT=$root
log=$work/flow.log
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" > "$log" 2>&1 \
  || { tail -30 "$log" >&2; echo "flow: ORFS failed (see $log)" >&2; exit 1; }
res=$work/results/sky130hd/agalume_ctrl/base
rep=$work/reports/sky130hd/agalume_ctrl/base
odb=$res/6_final.odb
[ -f "$odb" ] || { echo "flow: no $odb" >&2; exit 1; }
# detailed-route violations: the router's final DRC count plus antenna violations (metrics)
viol=$(python3 - "$work/logs/sky130hd/agalume_ctrl/base/5_2_route.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
missing = [k for k in keys if k not in m]
if missing:
    sys.exit("flow: metric missing: " + ", ".join(missing))
print(sum(int(m[k]) for k in keys))
PY
)
echo "route_violations = $viol"
: > "$work/figures.txt"
for corner in slow fast; do
  CORNER=$corner ODB=$odb SPEF=$res/6_final.spef SDC=$res/6_final.sdc \
    openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log" >&2; echo "flow: STA failed at $corner" >&2; exit 1; }
  grep -E "^slack_${corner}_ns = " "$work/sta_$corner.log" >> "$work/figures.txt"
done
grep -E "^derate_pct = " "$work/sta_fast.log" >> "$work/figures.txt"
[ "$(wc -l < "$work/figures.txt")" -eq 3 ] || { echo "flow: STA figures missing" >&2; exit 1; }
cat "$work/figures.txt"
