#!/bin/sh
# Figures of the controller's own bench for the sign-off tool (a command bench, no corners):
# builds and runs tests/rtl/tb_boost_ctrl.sv through mk/rtl.mk (yosys synthesis with no latch,
# then the self-checking bench and the reset test in Icarus) and prints their summed counts as
# "name = number".
# Exits non-zero when the bench printed no summary line (it did not run).
set -u
log=$(make -s -f mk/rtl.mk test-rtl 2>&1); rc=$?
line=$(printf '%s\n' "$log" | grep -E '^[0-9]+ passed, [0-9]+ failed$' | tail -n 1)
if [ -z "$line" ]; then
  printf '%s\n' "$log" | tail -n 20 >&2
  echo "rtl: the controller's bench printed no summary (exit $rc)" >&2
  exit 1
fi
passed=${line%% passed*}
failed=$(echo "$line" | sed -E 's/.*, ([0-9]+) failed/\1/')
echo "rtl_checks_passed = $passed"
echo "rtl_checks_failed = $failed"
# the make target fails on a latch or a failed check: count that as one more failure
if [ "$rc" -ne 0 ] && [ "$failed" -eq 0 ]; then echo "rtl_target_failed = 1"; else echo "rtl_target_failed = 0"; fi
