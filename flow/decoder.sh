#!/usr/bin/env bash
# Decoder through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/decoder_flow"
config="$root/flow/decoder/config.mk"
sdc="$root/flow/decoder/constraint.sdc"
results="$work/results/sky130hd/lagrim_dec/base"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# check the tools and the kit
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "decoder_flow: $tool is missing" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "decoder_flow: no flow at $flow_home" >&2; exit 1; }

# run synthesis to detailed routing from a clean folder
rm -rf "$work"
mkdir -p "$work"
echo "decoder_flow: synthesis to route in $work" >&2
if ! make -C "$flow_home" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 route \
    > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "decoder_flow: the flow failed" >&2
  exit 1
fi

# time the routed design at each corner and count its violations
# Each corner is read in a session of its own, as sign-off reads them, with OpenRCX
# parasitics of the routed wires. report_check_types must come before the violation counts,
# which otherwise crash this OpenROAD after read_spef.
cat > "$work/signoff.tcl" <<TCL
read_db $results/5_route.odb
read_liberty $lib_dir/sky130_fd_sc_hd__\$::env(DECODER_LIB).lib
read_sdc $sdc
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $flow_home/platforms/sky130hd/rcx_patterns.rules
write_spef $work/\$::env(DECODER_CORNER).spef
read_spef $work/\$::env(DECODER_CORNER).spef
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \\
  + [sta::max_fanout_violation_count]}]
set antennas [check_antennas]
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
puts [format "decoder_flow result: %s %.4f %.4f %d %d" \$::env(DECODER_CORNER) \$setup \$hold \$electrical \$antennas]
TCL

declare -A slack
violations=0
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  log="$work/signoff_$name.log"
  if ! DECODER_CORNER=$name DECODER_LIB=${corner#*:} \
      openroad -no_init -no_splash -exit "$work/signoff.tcl" > "$log" 2>&1; then
    tail -20 "$log" >&2
    echo "decoder_flow: timing at $name failed" >&2
    exit 1
  fi
  line=$(grep -E "^decoder_flow result: $name -?[0-9.]+ -?[0-9.]+ [0-9]+ [0-9]+\$" "$log" || true)
  [ -n "$line" ] || { echo "decoder_flow: no result in $log" >&2; exit 1; }
  read -r _ _ _ setup hold electrical antennas <<< "$line"
  echo "decoder_flow: $name setup slack $setup ns, hold slack $hold ns, $electrical slew, capacitance or fanout violations, $antennas antenna violations" >&2
  slack[$name]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { printf "%.4f", (a < b ? a : b) }')
  violations=$((violations + electrical + antennas))
done

# add the detailed router's own count
route_log="$work/logs/sky130hd/lagrim_dec/base/5_2_route.log"
drc=$(grep -E 'Number of violations = [0-9]+\.' "$route_log" | tail -1 | sed -E 's/.*= ([0-9]+)\..*/\1/' || true)
[ -n "$drc" ] || { echo "decoder_flow: no violation count in $route_log" >&2; exit 1; }
echo "decoder_flow: $drc routing violations" >&2
violations=$((violations + drc))

# report the time, children included
times > "$work/times.txt"
cpu=$(tail -n 1 "$work/times.txt" | awk '{
  total = 0
  for (field = 1; field <= 2; field++) {
    split($field, part, /[ms]/)
    total += part[1] * 60 + part[2]
  }
  printf "%.0f", total
}')
echo "decoder_flow: CPU time $cpu s" >&2

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $violations"
