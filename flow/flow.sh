#!/usr/bin/env bash
# erdwin_logic through the kit's stock ORFS flow (asap7), then each Liberty corner timed alone.
#   flow/flow.sh RUN_FOLDER        (make flow: build/run/flow)
# ORFS runs from RUN_FOLDER with WORK_HOME there, two threads (NUM_CORES=2), up to its
# final report: synthesis at the slow corner, floorplan, placement, clock tree, routing,
# extraction into 6_final.spef. No GDS is written. The flow's `make lvs` fails as
# installed and is not called. Settings: flow/config.mk; clocks, port delays and the 5 %
# derate: flow/erdwin_logic.sdc. Then one OpenROAD session a corner, with that corner's
# Liberty alone, times the routed design on its extracted parasitics and writes
# RUN_FOLDER/timing_slow.rpt and timing_fast.rpt (benches/bench.py flow reads them).
set -euo pipefail
: "${FLOW_HOME:?flow: FLOW_HOME, the folder of the kit ORFS flow, is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:?usage: flow/flow.sh RUN_FOLDER}
mkdir -p "$run"
run=$(cd "$run" && pwd)
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" NUM_CORES=2)
results=$run/orfs/results/asap7/erdwin_logic/base
# ORFS leaves scratch files in its working folder
cd "$run"
# every run starts from nothing: no result of an earlier run is reused
rm -rf orfs timing_slow.rpt timing_fast.rpt
if ! "${orfs[@]}" "$run/orfs/logs/asap7/erdwin_logic/base/6_report.log" "$results/6_final.sdc" > flow.log 2>&1; then
  tail -20 flow.log >&2
  echo "flow: ORFS failed; see $run/flow.log" >&2
  exit 1
fi

# one corner a session: the derate as the SDC states it, worst slacks, worst paths
cat > timing.tcl <<'EOF'
foreach lib $::env(CORNER_LIBS) { read_liberty $lib }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set report $::env(REPORT)
set f [open $report w]
puts $f "corner = $::env(CORNER_NAME)"
puts $f "liberty = $::env(CORNER_LIBS)"
set sdc [open $::env(RESULTS)/6_final.sdc]
foreach line [split [read $sdc] \n] {
  if {[string match set_timing_derate* $line]} { puts $f "sdc: $line" }
}
close $sdc
close $f
sta::redirect_file_append_begin $report
report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_check_types -max_slew -max_capacitance -violators
report_checks -path_delay max -group_path_count 4 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 4 -fields {slew cap fanout} -digits 2
sta::redirect_file_end
EOF
for corner in slow fast; do
  var=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$("${orfs[@]}" "print-$var" | sed -n "s/^$var: //p")
  [[ -n "$libs" ]] || { echo "flow: no $var from the ORFS configuration" >&2; exit 1; }
  if ! CORNER_NAME=$corner CORNER_LIBS="$libs" RESULTS=$results REPORT=$run/timing_$corner.rpt \
       openroad -no_init -no_splash -threads 2 -exit timing.tcl > "timing_$corner.log" 2>&1; then
    tail -20 "timing_$corner.log" >&2
    echo "flow: timing at $corner failed; see $run/timing_$corner.log" >&2
    exit 1
  fi
done
