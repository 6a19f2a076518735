#!/bin/sh
# Figures of the controller's OpenROAD flow for the sign-off tool (a command bench with no corners).
# Usage: flow/bench.sh [WORK [SDC]]: without WORK it runs `make flow` and reads build/flow.
set -u
work=${1:-build/flow}
sdc=${2:-flow/constraint.sdc}
results=$work/results/ihp-sg13g2/boost_ctrl/base
reports=$work/reports/ihp-sg13g2/boost_ctrl/base
logs=$work/logs/ihp-sg13g2/boost_ctrl/base
scratch=$work/bench

fail() {
  echo "flow bench: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"

# ---- FLOW ----
# make reruns the whole flow only when the RTL or the flow's files changed.
if [ $# -eq 0 ]; then
  make -s -f mk/flow.mk flow >&2 || fail "make flow failed"
fi
[ -f "$sdc" ] || fail "missing $sdc"
for file in $results/6_final.odb $results/6_final.spef $results/6_final.gds \
            $logs/5_2_route.log $work/drc_block.lyrdb $reports/6_drc_count.rpt \
            $work/lvs.log $work/flow_time.txt; do
  [ -s "$file" ] || fail "missing $file"
done
# the router's report is empty when it found nothing
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"
rm -rf "$scratch"
mkdir -p "$scratch"

# ---- ROUTING AND DRC ----
route_drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt")
antenna=$(grep -E 'ANT-0002\] Found [0-9]+ net violations' "$logs/5_2_route.log" | tail -n 1 |
          sed -E 's/.*Found ([0-9]+) net.*/\1/')
[ -n "$antenna" ] || fail "no antenna count in $logs/5_2_route.log"
grep -q '</report-database>' "$work/drc_block.lyrdb" || fail "unfinished DRC report $work/drc_block.lyrdb"
drc=$(grep -c '<item>' "$work/drc_block.lyrdb")
density=$(cat "$reports/6_drc_count.rpt")
case "$density" in ''|*[!0-9]*) fail "unreadable $reports/6_drc_count.rpt";; esac
if grep -q 'Congratulations! Netlists match' "$work/lvs.log"; then
  lvs=0
elif grep -q "Netlists don't match" "$work/lvs.log"; then
  lvs=1
else
  fail "no LVS verdict in $work/lvs.log"
fi

echo "route_drc_violations = $route_drc"
echo "antenna_violations = $antenna"
echo "drc_violations = $drc"
echo "drc_density_items = $density"
echo "lvs_mismatch = $lvs"
cat "$work/flow_time.txt"

# The flow's `make lvs` does not run as installed: without KLAYOUT_LVS_FILE it
# only writes "LVS not supported on this platform", and with the platform's
# lvs/sg13g2.lvs named the deck stops with "No layout loaded", because it
# expects other variables than the Makefile passes. lvs_mismatch comes from the
# platform's run_lvs.py instead (flow/run.sh).
echo "note: the flow's make lvs does not run on ihp-sg13g2 as installed; LVS is the platform's run_lvs.py on the same GDS and CDL"
echo "note: drc_density_items counts the global density rules, met at chip level with fill, and is not judged"

# ---- TIMING, AREA AND POWER ----
for corner in slow fast typical; do
  out=$scratch/report_$corner.log
  FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_SCRATCH=$scratch FLOW_SDC=$sdc \
    PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
    openroad -exit -no_init flow/report.tcl > "$out" 2>&1 || { tail -n 20 "$out" >&2; fail "report at $corner failed"; }
  if grep -q -E '^(\[ERROR|Error)' "$out"; then
    grep -E '^(\[ERROR|Error)' "$out" >&2
    fail "report at $corner failed"
  fi
  case $corner in
    typical) names="logic_area_um2 logic_cells logic_flops block_area_um2 logic_power_uw logic_leakage_nw";;
    *) names="setup_slack_${corner}_ns hold_slack_${corner}_ns setup_violations_$corner hold_violations_$corner
              electrical_violations_$corner logic_power_${corner}_uw";;
  esac
  for name in $names; do
    grep -q -E "^$name = -?[0-9.]+$" "$out" || fail "no $name at $corner"
  done
  grep -E '^[a-z_0-9]+ = -?[0-9.]+$' "$out"

  # check_setup's warnings, and the timer's own (an SDC name that matches nothing)
  if [ "$corner" != typical ]; then
    [ -f "$scratch/check_setup_$corner.rpt" ] || fail "no check_setup report at $corner"
    setup=$(grep -c '^Warning' "$scratch/check_setup_$corner.rpt")
    timer=$(grep -c '^\[WARNING' "$out")
    echo "constraint_warnings_$corner = $((setup + timer))"
  fi
done
