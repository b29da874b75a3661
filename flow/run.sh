#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export TMPDIR=/tmp
# The flow's own make takes its jobs from its config; a parent make's flags (jobs, output sync) break its order.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# place and route
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
  > "$work/orfs.log" 2>&1 || { tail -n 40 "$work/orfs.log"; echo "flow failed" >&2; exit 1; }

results=$work/results/sky130hd/sbpa_seq/base
logs=$work/logs/sky130hd/sbpa_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# sign-off timing on the routed netlist, one session with both corners of config.mk
setting() {
  make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "print-$1" \
    | sed -n "s/^$1: //p"
}
slow_lib=$(setting SLOW_LIB_FILES)
fast_lib=$(setting FAST_LIB_FILES)
[ -s "$slow_lib" ] && [ -s "$fast_lib" ] || { echo "no Liberty for a corner" >&2; exit 1; }
cat > "$work/timing.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $root/flow/sbpa_seq.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  report_checks -corner \$corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner \$corner -path_delay min -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
check_antennas
report_cell_usage
report_design_area
TCL
openroad -no_init -no_splash -exit "$work/timing.tcl" > "$work/timing.log" 2>&1 \
  || { tail -n 20 "$work/timing.log"; echo "timing failed" >&2; exit 1; }

setup=$(sed -n 's/^worst slack max \([-0-9.]*\)$/\1/p' "$work/timing.log")
hold=$(sed -n 's/^worst slack min \([-0-9.]*\)$/\1/p' "$work/timing.log")
antenna=$(sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p' "$work/timing.log")
drc=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
for value in "$setup" "$hold" "$antenna" "$drc"; do
  [ -n "$value" ] || { echo "a report could not be read" >&2; exit 1; }
done

sed -n '/^Cell type report/,/^ *Total/p' "$work/timing.log"
grep '^Design area' "$work/timing.log"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"
