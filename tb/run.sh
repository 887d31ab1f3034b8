#!/bin/sh
set -u
out="${1:-${SIGNOFF_DIR:-build/tb}}"   # logs and compiled benches
mkdir -p "$out" || exit 1
rtl=rtl/sar_ctrl.sv
model=tb/sar_analog.sv
# the kit's functional models stand for its clock gate
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
cells="-DFUNCTIONAL -DUNIT_DELAY= -l $kit/primitives.v -l $kit/sky130_fd_sc_hd.v"

# Prints the count that a log ends with, or fails.
final_count() {
  n=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1")
  if [ -z "$n" ]; then
    echo "$1: no final $2 line" >&2
    tail -5 "$1" >&2
    exit 1
  fi
  echo "$n"
}

# SELF-CHECKING BENCH
# WAKE_CYCLES of 6 (the least that the RTL is written for), 8 (the product) and 13
failures=0
for wake in 6 8 13; do
  name="$out/bench_wake$wake"
  iverilog -g2012 -Wall -P sar_ctrl_tb.WAKE_CYCLES=$wake -o "$name.vvp" \
    tb/sar_ctrl_tb.sv $model $rtl $cells || exit 1
  vvp -n "$name.vvp" > "$name.log" 2>&1 || { tail -5 "$name.log" >&2; exit 1; }
  grep -E "^FAIL" "$name.log" | head -10
  grep -E "^(WAKE_CYCLES|failed checks)" "$name.log"
  n=$(final_count "$name.log" failures) || exit 1
  failures=$((failures + n))
done

# RESET TEST
name="$out/reset"
iverilog -g2012 -Wall -o "$name.vvp" tb/sar_ctrl_reset_tb.sv $model $rtl $cells || exit 1
vvp -n "$name.vvp" > "$name.log" 2>&1 || { tail -5 "$name.log" >&2; exit 1; }
grep -E '^(UNKNOWN|ERROR|[0-9]+ (checks|unknown))' "$name.log" | head -20
unknown=$(final_count "$name.log" unknown_outputs) || exit 1

echo "failures = $failures"
echo "unknown_outputs = $unknown"
