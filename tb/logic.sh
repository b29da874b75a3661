#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic/run}
mkdir -p "$work"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=$root/build/rtl/sbpa_seq.v

# a missing source or netlist fails the bench
for file in "$root/model/sbpa_model.sv" "$root/rtl/sbpa_seq.sv" "$netlist" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -s "$file" ] || { echo "missing $file" >&2; exit 1; }
done

run() {
  name=$1
  shift
  iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1 \
    || { cat "$work/$name.compile.log"; echo "$name: compile failed" >&2; exit 1; }
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 \
    || { cat "$work/$name.log"; echo "$name: simulation failed" >&2; exit 1; }
  grep -v 'finish called at' "$work/$name.log" | grep -v ' = ' || true
}

figure() {
  value=$(sed -n "s/^$2 = \([0-9][0-9]*\)$/\1/p" "$work/$1.log")
  [ -n "$value" ] || { echo "$1: no $2 line" >&2; exit 1; }
  echo "$value"
}

# self-checking bench, RTL around the model
run logic_tb -I "$root/model" "$root/tb/logic_tb.sv" "$root/rtl/sbpa_seq.sv" "$root/model/sbpa_model.sv"
failures=$(figure logic_tb failures)

# reset test on the RTL and on the synthesised netlist (kit cells, unit delays)
run reset_rtl "$root/tb/logic_reset_tb.sv" "$root/rtl/sbpa_seq.sv"
run reset_netlist -DFUNCTIONAL -DUNIT_DELAY=#1 "$root/tb/logic_reset_tb.sv" "$netlist" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
unknown_rtl=$(figure reset_rtl unknown_outputs)
unknown_netlist=$(figure reset_netlist unknown_outputs)

echo "reset test: $unknown_rtl unknown on the RTL, $unknown_netlist on the netlist"
echo "failures = $failures"
echo "unknown_outputs = $((unknown_rtl + unknown_netlist))"
