#!/usr/bin/env bash
# rufsar_ctrl through the stock ORFS sky130hd flow, then timing, routing and power of the result
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
orfs=$work/orfs
results=$orfs/results/sky130hd/rufsar_ctrl/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rc_dir=$PDK_ROOT/sky130A/libs.tech/openlane
cell_models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Yosys's ABC hangs under a long TMPDIR
export TMPDIR=/tmp

# nproc follows OMP_NUM_THREADS, which is one under the sign-off, so we count the processors
# that this process may run on instead. Two at most, as the machine is shared.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
if ((cores > 2)); then
  cores=2
fi
echo "flow: $cores cores, OMP_NUM_THREADS=${OMP_NUM_THREADS:-unset}"

# Flow up to the final database. Its own make lvs fails as installed, so we stop at finish.
rm -rf "$orfs"
mkdir -p "$orfs"
if ! (cd "$orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$orfs" NUM_CORES="$cores" finish) >"$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  fail "make finish failed, see $work/make.log"
fi
for file in 6_final.odb 6_final.v; do
  [[ -s $results/$file ]] || fail "no $file from the flow"
done

# Activity of the routed netlist over 64 conversions after calibration
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$work/activity.vvp" -s activity_tb \
  "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v" \
  "$results/6_final.v" "$root/flow/activity_tb.sv" >"$work/iverilog.log" 2>&1 ||
  fail "iverilog failed, see $work/iverilog.log"
(cd "$work" && vvp -n activity.vvp) >"$work/activity.log" 2>&1 ||
  fail "activity run failed, see $work/activity.log"
[[ -s $work/activity.vcd ]] || fail "no activity.vcd"

# One session a corner, each with its own library and RC rules
run_corner() {
  local corner=$1 lib=$2 rules=$3
  shift 3
  env FLOW_ODB="$results/6_final.odb" FLOW_LIB="$lib_dir/$lib" FLOW_RC_RULES="$rc_dir/$rules" \
    FLOW_SDC="$root/flow/constraint.sdc" FLOW_SPEF="$work/$corner.spef" "$@" \
    openroad -exit -no_init -no_splash -threads 1 "$root/flow/corner_report.tcl" \
    >"$work/$corner.rpt" 2>&1 || fail "openroad at $corner failed, see $work/$corner.rpt"
}
run_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
run_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre
run_corner typical sky130_fd_sc_hd__tt_025C_1v80.lib rules.openrcx.sky130A.nom.calibre \
  FLOW_VCD="$work/activity.vcd" FLOW_VCD_SCOPE=activity_tb/dut FLOW_DRC="$work/route_drc.rpt"

cd "$root"
python3 -m rufsar.flow_report --slow "$work/slow.rpt" --fast "$work/fast.rpt" \
  --typical "$work/typical.rpt" --drc "$orfs/reports/sky130hd/rufsar_ctrl/base/5_route_drc.rpt" \
  --check-drc "$work/route_drc.rpt" --activity "$work/activity.log"
