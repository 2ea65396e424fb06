#!/bin/sh
set -eu

flow_dir=$(cd "$(dirname "$0")" && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
hd_lib_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
run_dir=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
work_dir=$run_dir/orfs
results=$work_dir/results/sky130hd/issel_ctrl/base
reports=$work_dir/reports/sky130hd/issel_ctrl/base
log=$run_dir/flow.log

fail() {
  echo "flow: $*" >&2
  exit 1
}

# every run starts from synthesis
rm -rf "$work_dir"
mkdir -p "$work_dir"

# post-cts hook
# cts leaves the clocks ideal, so the constraints are read again with the
# tree built and setup and hold are repaired on propagated clocks
cat > "$work_dir/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
read_sdc $::env(ISSEL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# place and route
# flags and variables of a calling make must not reach the flow's make
unset MAKEFLAGS MFLAGS MAKELEVEL
export PYTHONDONTWRITEBYTECODE=1
make -C "$work_dir" -f "$flow_home/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_dir" \
  POST_CTS_TCL="$work_dir/post_cts.tcl" NUM_CORES=1 finish \
  > "$log" 2>&1 || fail "place and route failed, see $log"

# timing per corner
for corner in slow fast; do
  case $corner in
    slow) liberty=$hd_lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$hd_lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  report=$run_dir/timing_$corner.rpt
  rm -f "$report"
  LIBERTY_FILE=$liberty ODB_FILE=$results/6_final.odb \
    SPEF_FILE=$results/6_final.spef SDC_FILE=$flow_dir/issel_ctrl.sdc \
    REPORT_FILE=$report \
    openroad -no_init -no_splash -threads 1 -exit "$flow_dir/slack.tcl" \
    > "$run_dir/timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed, see $run_dir/timing_$corner.log"
done

# antennas of the final design
cat > "$work_dir/antennas.tcl" <<TCL
read_db {$results/6_final.odb}
check_antennas -report_file {$run_dir/antennas.rpt}
TCL
openroad -no_init -no_splash -threads 1 -exit "$work_dir/antennas.tcl" \
  > "$run_dir/antennas.log" 2>&1 || fail "antenna check failed, see $run_dir/antennas.log"

# figures
number() {
  value=$(sed -n "s/$2/\\1/p" "$1" | tail -n 1)
  case $value in
    '' | *[!0-9.-]*) fail "no figure found in $1" ;;
  esac
  echo "$value"
}

num='\(-\{0,1\}[0-9][0-9]*\.\{0,1\}[0-9]*\)'
for corner in slow fast; do
  setup=$(number "$run_dir/timing_$corner.rpt" "^worst setup slack: $num ns$")
  hold=$(number "$run_dir/timing_$corner.rpt" "^worst hold slack: $num ns$")
  echo "$setup $hold" | awk -v name="slack_${corner}_ns" \
    '{ printf "%s = %.4f\n", name, ($1 < $2 ? $1 : $2) }'
done

# drc entries must agree with the router's own final count
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "missing $drc_report"
drc=$(grep -c '^violation type:' "$drc_report" || true)
drc_log=$(number "$work_dir/logs/sky130hd/issel_ctrl/base/5_2_route.log" \
  ".*DRT-0199].*Number of violations = $num\.$")
[ "$drc" -eq "$drc_log" ] || fail "$drc_report lists $drc violations, the router reports $drc_log"
antennas=$(number "$run_dir/antennas.log" ".*ANT-0002] Found $num net violations\.$")
echo "violations = $((drc + antennas))"
