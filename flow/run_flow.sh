#!/usr/bin/env bash
# Decoder flow bench

set -euo pipefail

fail() {
  echo "run_flow: FAILED: $*" >&2
  exit 1
}

[ $# -eq 1 ] || fail "usage: flow/run_flow.sh RUN_FOLDER"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$(realpath -m "$1")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
openroad=${OPENROAD_EXE:-openroad}
lib_dir=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
sdc=$root/flow/nictri_decoder.sdc

# Keep runs out of the sources
case "$run/" in
  "$root/build/"*) ;;
  "$root/"*) fail "run folder $run is inside the source tree; use one under build/ or elsewhere" ;;
esac

# Start from an empty run
mkdir -p "$run"
rm -rf "$run"/logs "$run"/objects "$run"/reports "$run"/results "$run"/timing
: > "$run/flow.log"
results=$run/results/ihp-sg13g2/nictri_decoder/base
logs=$run/logs/ihp-sg13g2/nictri_decoder/base

# Run the stock flow one stage at a time
# make runs inside the run folder, because some steps write beside their working directory.
for stage in synth floorplan place cts route finish; do
  echo "run_flow: $stage"
  if ! make -C "$run" -f "$flow_home/Makefile" --no-print-directory \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" FLOW_VARIANT=base \
      NUM_CORES=1 PDK_ROOT="$pdk_root" "$stage" >> "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    fail "stage $stage of the flow failed, see $run/flow.log"
  fi
done

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow left no $results/$file"
done

# Count routing violations
route_metrics=$logs/5_2_route.json
[ -s "$route_metrics" ] || fail "no detailed-routing metrics at $route_metrics"
route_violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$route_metrics")
[ -n "$route_violations" ] || fail "no violation count in $route_metrics"

# Write the slack session
mkdir -p "$run/timing"
cat > "$run/timing/slack.tcl" <<'EOF'
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
read_spef $::env(FINAL_SPEF)

set report_args {-format full_clock_expanded -fields {slew cap input_pins fanout} -digits 3}
foreach {name delay group} {setup max clk hold min clk recovery max asynchronous removal min asynchronous} {
  sta::redirect_file_begin $::env(REPORT_DIR)/$name.rpt
  report_checks -path_delay $delay -path_group $group {*}$report_args
  sta::redirect_file_end
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
EOF

# Time each corner alone
slack() {
  sed -n 's/^ *\(-\{0,1\}[0-9][0-9.]*\) *slack (\(MET\|VIOLATED\)).*/\1/p' "$1" | head -n 1
}

declare -A figure
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "run_flow: timing at the $corner corner"
  report_dir=$run/timing/$corner
  mkdir -p "$report_dir"
  if ! FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef CORNER_LIB=$lib SDC=$sdc \
      REPORT_DIR=$report_dir "$openroad" -no_init -no_splash -exit -threads 1 "$run/timing/slack.tcl" \
      > "$report_dir/sta.log" 2>&1; then
    tail -n 20 "$report_dir/sta.log" >&2
    fail "timing session at the $corner corner failed, see $report_dir/sta.log"
  fi
  grep -q '^\[ERROR' "$report_dir/sta.log" && fail "errors in $report_dir/sta.log"
  for check in setup hold recovery removal; do
    report=$report_dir/$check.rpt
    [ -s "$report" ] || fail "no $check report at $report"
    value=$(slack "$report")
    [ -n "$value" ] || fail "no $check slack in $report"
    figure[${check}_$corner]=$value
  done
done

# Print the figures
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
echo "route_violations = $route_violations"
for corner in slow fast; do
  for check in setup hold; do
    echo "${check}_slack_${corner}_ns = ${figure[${check}_$corner]}"
  done
done
for check in recovery removal; do
  for corner in slow fast; do
    echo "${check}_slack_${corner}_ns = ${figure[${check}_$corner]}"
  done
  echo "${check}_slack_ns = $(worst "${figure[${check}_slow]}" "${figure[${check}_fast]}")"
done
