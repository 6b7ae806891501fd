#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=$(realpath "${1:-$root/rtl/correction.sv}")
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs

fail() {
  echo "correction_flow: $*" >&2
  exit 1
}

flow() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$orfs" NUM_CORES=2 "$@")
}

test -f "$rtl" || fail "no RTL at $rtl"
command -v openroad >/dev/null || fail "openroad is not on the path"

# stock flow
rm -rf "$orfs"
mkdir -p "$orfs"
export TMPDIR=/tmp
export CORRECTION_RTL=$rtl
if ! flow finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

results=$orfs/results/sky130hd/correction/base
logs=$orfs/logs/sky130hd/correction/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
  test -s "$results/$file" || fail "the flow wrote no $file"
done

# route violations
# The count is read from the route step's metrics, which hold it as a number even when it is 0.
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
EOF
) || fail "no violation count in $logs/5_2_route.json"

# liberty views
views=$(flow -s print-SLOW_LIB_FILES print-FAST_LIB_FILES print-TYPICAL_LIB_FILES)
declare -A libs
for corner in slow fast typical; do
  libs[$corner]=$(sed -n "s/^${corner^^}_LIB_FILES: //p" <<<"$views")
  test -n "${libs[$corner]}" || fail "the configuration names no $corner Liberty"
done

# slack, power, size
# The typical Liberty is a third corner of the same session and only gives the power.
cat >"$work/figures.tcl" <<EOF
define_corners slow fast typical
foreach lib {${libs[slow]}} { read_liberty -corner slow \$lib }
foreach lib {${libs[fast]}} { read_liberty -corner fast \$lib }
foreach lib {${libs[typical]}} { read_liberty -corner typical \$lib }
read_db $results/6_final.odb
read_sdc $root/flow/correction.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set setup {}
set hold {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack -max -corner \$corner]
  lappend hold [sta::worst_slack -min -corner \$corner]
}
# Slacks are rounded down, so that a small negative one never prints as 0.
puts [format "setup_slack_ns = %.3f" [expr {floor([tcl::mathfunc::min {*}\$setup] * 1e3) / 1e3}]]
puts [format "hold_slack_ns = %.3f" [expr {floor([tcl::mathfunc::min {*}\$hold] * 1e3) / 1e3}]]

# Every digit is taken as a comparator that decides 1 half the time and returns to its reset
# level each cycle, so one transition a clock cycle and high a quarter of the time.
set_power_activity -input_ports [get_ports d*] -activity 1 -duty 0.25
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
set power [lindex [sta::design_power [sta::find_scene typical]] 3]
puts [format "logic_power_mw = %.4f" [expr {\$power * 1e3}]]

set block [ord::get_db_block]
set cells 0
foreach inst [\$block getInsts] {
  if {[[\$inst getMaster] getType] eq "CORE"} {
    incr cells
  }
}
puts "cells = \$cells"
set core [\$block getCoreArea]
set dbu [\$block getDbUnitsPerMicron]
puts [format "area_um2 = %.1f" [expr {double([\$core dx]) * [\$core dy] / \$dbu / \$dbu}]]

# launch and capture edges of an odd and an even digit
file delete $work/digit_paths.rpt
foreach digit {d[0] d[2]} {
  foreach delay {max min} {
    foreach corner {slow fast} {
      report_checks -from [get_ports \$digit] -path_delay \$delay -corner \$corner \
        -format full_clock_expanded >> $work/digit_paths.rpt
    }
  }
}
EOF

(cd "$work" && openroad -no_init -exit -threads 2 figures.tcl) >"$work/figures.log" 2>&1 \
  || { tail -n 20 "$work/figures.log" >&2; fail "the figures session failed, see $work/figures.log"; }

# figures
number='[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
printed=$(grep -E "^[a-z_0-9]+ = $number\$" "$work/figures.log"; echo "violations = $violations")
for name in setup_slack_ns hold_slack_ns violations logic_power_mw cells area_um2; do
  line=$(grep -E "^$name = $number\$" <<<"$printed") || fail "no number for $name"
  value=${line#* = }
  awk -v v="$value" 'BEGIN { exit !(v > -1e20 && v < 1e20) }' || fail "$name is not finite ($value)"
done
grep -E "^(setup_slack_ns|hold_slack_ns|violations|logic_power_mw|cells|area_um2) = " <<<"$printed"
