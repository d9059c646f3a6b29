#!/bin/bash
# flow/run.sh OUT: the stock flow into OUT/flow, then OpenSTA at the slow and fast views
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
work=$out/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2

# tools write their caches under HOME, so HOME is a fresh folder in the run
rm -rf "$work"
mkdir -p "$work/home"
export HOME=$work/home TMPDIR=$work/home XDG_CACHE_HOME=$work/home/cache XDG_CONFIG_HOME=$work/home/config

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 > "$out/flow.log" 2>&1
echo "run_time_s = $(( $(date +%s) - start ))"

results=$work/results/ihp-sg13g2/tune/base
for view in slow fast; do
  case $view in
    slow) liberty=sg13g2_stdcell_slow_1p08V_125C ;;
    fast) liberty=sg13g2_stdcell_fast_1p32V_m40C ;;
  esac
  cat > "$out/sta_$view.tcl" <<TCL
read_liberty $platform/lib/$liberty.lib
read_verilog $results/6_final.v
link_design tune
read_spef $results/6_final.spef
read_sdc $root/flow/tune.sdc
set_propagated_clock [all_clocks]
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5
report_checks -path_delay min -group_path_count 5
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
TCL
  sta -no_init -exit "$out/sta_$view.tcl" > "$out/sta_$view.log" 2>&1
  echo "# $view view, $liberty"
  grep -E '^(setup|hold)_slack_ns = ' "$out/sta_$view.log"
done
