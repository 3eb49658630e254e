#!/bin/sh
# tatsi_vccsel through the kit's stock OpenROAD flow (signoff bench "flow"), from the
# project's root: sh flow/run.sh [WORK_HOME], default build/flow (emptied first).
# The netlist of kit cells stays at
#   WORK_HOME/results/sky130hd/tatsi_vccsel/base/1_2_yosys.v   (after synthesis)
#   WORK_HOME/results/sky130hd/tatsi_vccsel/base/6_final.v     (routed, with hold buffers)
set -u
root=$(pwd)
work=${1:-build/flow}
case $work in /*) ;; *) work=$root/$work ;; esac

fail() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS at FLOW_HOME=${FLOW_HOME:-}"
[ -f "$root/flow/config.mk" ] || fail "run from the project's root"
rm -rf "$work" && mkdir -p "$work" || fail "cannot make $work"

start=$(date +%s)
TATSI_ROOT=$root make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  TATSI_ROOT="$root" finish >"$work/make.log" 2>&1 || { tail -30 "$work/make.log" >&2; fail "ORFS make failed (see $work/make.log)"; }

# the flow's KLayout DRC of 6_final.gds, with the kit deck's threads(4) made threads(1)
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
sed 's/^threads(4)$/threads(1)/' "$deck" >"$work/sky130hd.lydrc" && grep -qx 'threads(1)' "$work/sky130hd.lydrc" \
  || fail "cannot make a one-thread copy of $deck"
TATSI_ROOT=$root make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  TATSI_ROOT="$root" KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" drc >"$work/drc.log" 2>&1 \
  || { tail -30 "$work/drc.log" >&2; fail "ORFS make drc failed (see $work/drc.log)"; }
echo "flow: ORFS finish and drc in $(( $(date +%s) - start )) s wall, work folder $work"

python3 "$root/flow/flow_report.py" "$work" || fail "no figures from the flow's reports"

# the routed netlist (kit cells, hold buffers) in the logic bench: gate_failures, gate_unknown_outputs
sh tb/run.sh -g "$work/results/sky130hd/tatsi_vccsel/base/6_final.v" "$work/gates" \
  || fail "the logic bench on the routed netlist did not run"
