#!/bin/bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow=$work/results/sky130hd/counter/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
cores=$(nproc)
(( cores > 4 )) && cores=4

rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=$cores finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

# router's violations and antenna violations
read -r router antenna < <(python3 - "$work/logs/sky130hd/counter/base/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"], metrics["detailedroute__antenna__violating__nets"])
PY
)
[[ -n $antenna ]] || { echo "no route metrics"; exit 1; }

# full rule deck on the merged layout
cp "$flow/6_final.gds" "$work/counter.gds"
(cd "$work" && GDS=counter.gds magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$root/flow/drc.tcl" > drc.log 2>&1) || { tail -20 "$work/drc.log"; exit 1; }
drc=$(sed -n 's/^drc_errors = \([0-9]*\)$/\1/p' "$work/drc.log")
[[ -n $drc ]] || { echo "no rule count in drc.log"; exit 1; }
echo "router $router, antenna $antenna, magic drc $drc"
violations=$((router + antenna + drc))

# setup and hold, one corner at a time
worst=
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    RESULTS_DIR=$flow LIBERTY=$lib/sky130_fd_sc_hd__${corner#*:}.lib SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$name.log" 2>&1 \
        || { tail -20 "$work/sta_$name.log"; exit 1; }
    for check in setup hold; do
        slack=$(sed -n "s/^${check}_slack_ns = \(-\?[0-9.]*\)$/\1/p" "$work/sta_$name.log")
        [[ -n $slack ]] || { echo "no $check slack in sta_$name.log"; exit 1; }
        echo "$name $check slack $slack ns"
        if [[ -z $worst ]] || awk -v a="$slack" -v b="$worst" 'BEGIN { exit !(a < b) }'; then worst=$slack; fi
    done
done

echo "route_violations = $violations"
echo "worst_slack_ns = $worst"
