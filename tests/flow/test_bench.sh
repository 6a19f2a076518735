#!/bin/sh
# Tests of flow/bench.sh on copies of the routed controller (make flow first), each damaged in one way.
set -u
cd "$(dirname "$0")/../.."
[ -f build/flow/flow_time.txt ] || { echo "test_bench: run make flow first" >&2; exit 1; }

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
passed=0
failed=0

check() {
  if [ "$2" = yes ]; then passed=$((passed + 1)); echo "pass: $1"
  else failed=$((failed + 1)); echo "FAIL: $1"; fi
}

# copy WORK: a fresh copy of the flow's output, without the bench's own folder
copy() {
  rm -rf "$tmp/$1"
  mkdir -p "$tmp/$1"
  cp -a build/flow/. "$tmp/$1"
  rm -rf "$tmp/$1/bench"
}

# figure OUTPUT NAME
figure() {
  sed -n "s/^$2 = //p" "$1"
}

# near A B TOLERANCE
near() {
  awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && b != "" && d <= t) }'
}

rpt=reports/ihp-sg13g2/boost_ctrl/base
res=results/ihp-sg13g2/boost_ctrl/base
logs=logs/ihp-sg13g2/boost_ctrl/base

# ---- CLEAN COPY ----
copy clean
sh flow/bench.sh "$tmp/clean" > "$tmp/clean.out" 2> /dev/null
rc=$?
setup=$(figure "$tmp/clean.out" setup_slack_slow_ns)
hold=$(figure "$tmp/clean.out" hold_slack_fast_ns)
check "clean copy exits 0 with every figure" \
  $([ $rc -eq 0 ] && [ -n "$setup" ] && [ -n "$hold" ] && [ "$(figure "$tmp/clean.out" drc_violations)" = 0 ] &&
    [ "$(figure "$tmp/clean.out" lvs_mismatch)" = 0 ] && echo yes)

# ---- COUNTS ----
copy route
printf 'violation type: Short\n  srcs: net1 net2\nviolation type: Metal2 spacing\n  srcs: net3\n' \
  >> "$tmp/route/$rpt/5_route_drc.rpt"
sh flow/bench.sh "$tmp/route" > "$tmp/route.out" 2> /dev/null
check "two router violations counted as 2" $([ "$(figure "$tmp/route.out" route_drc_violations)" = 2 ] && echo yes)

copy drc
item='<item><category>M2.b</category><cell>boost_ctrl</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>'
sed -i "s#<items>#<items>$item$(printf '\\n')$item$(printf '\\n')$item#" "$tmp/drc/drc_block.lyrdb"
sed -i "s#<item><category>#\n<item><category>#g" "$tmp/drc/drc_block.lyrdb"
sh flow/bench.sh "$tmp/drc" > "$tmp/drc.out" 2> /dev/null
check "three DRC items counted as 3" $([ "$(figure "$tmp/drc.out" drc_violations)" = 3 ] && echo yes)

# ---- MISSING OR GARBLED INPUT ----
copy spef
rm "$tmp/spef/$res/6_final.spef"
sh flow/bench.sh "$tmp/spef" > /dev/null 2>&1
check "missing SPEF fails" $([ $? -ne 0 ] && echo yes)

copy cut
head -c 2000 build/flow/drc_block.lyrdb > "$tmp/cut/drc_block.lyrdb"
sh flow/bench.sh "$tmp/cut" > /dev/null 2>&1
check "cut DRC report fails" $([ $? -ne 0 ] && echo yes)

copy antenna
sed -i '/ANT-0002/d' "$tmp/antenna/$logs/5_2_route.log"
sh flow/bench.sh "$tmp/antenna" > /dev/null 2>&1
check "route log without its antenna count fails" $([ $? -ne 0 ] && echo yes)

copy lvs
sed -i 's/Congratulations! Netlists match./ERROR : Netlists don'"'"'t match/' "$tmp/lvs/lvs.log"
sh flow/bench.sh "$tmp/lvs" > "$tmp/lvs.out" 2> /dev/null
check "LVS mismatch counted as 1" $([ "$(figure "$tmp/lvs.out" lvs_mismatch)" = 1 ] && echo yes)

copy verdict
grep -v 'Netlists' build/flow/lvs.log > "$tmp/verdict/lvs.log"
sh flow/bench.sh "$tmp/verdict" > /dev/null 2>&1
check "LVS log without a verdict fails" $([ $? -ne 0 ] && echo yes)

copy odb
printf 'garbage' > "$tmp/odb/$res/6_final.odb"
sh flow/bench.sh "$tmp/odb" > /dev/null 2>&1
check "garbled database fails" $([ $? -ne 0 ] && echo yes)

# ---- KNOWN ANSWERS FROM THE CONSTRAINTS ----
# sdc_variant NAME SED: the bench on the clean run with flow/constraint.sdc changed by SED,
# its figures in $tmp/NAME.out
sdc_variant() {
  sed "$2" flow/constraint.sdc > "$tmp/$1.sdc"
  sh flow/bench.sh "$tmp/clean" "$tmp/$1.sdc" > "$tmp/$1.out" 2> /dev/null
}

# The worst setup path at slow is a 5 ns crossing bound: at 2 ns its slack
# drops by exactly 3 ns, and at 0.2 ns it is negative and counted.
sdc_variant bound2 's/set_max_delay 5.0/set_max_delay 2.0/'
check "2 ns bound: setup slack 3 ns lower" \
  $(near "$(figure "$tmp/bound2.out" setup_slack_slow_ns)" "$(awk -v s="$setup" 'BEGIN { print s - 3 }')" 0.002 && echo yes)

sdc_variant bound02 's/set_max_delay 5.0/set_max_delay 0.2/'
check "0.2 ns bound: negative setup slack, violations counted" \
  $(near "$(figure "$tmp/bound02.out" setup_slack_slow_ns)" "$(awk -v s="$setup" 'BEGIN { print s - 4.8 }')" 0.002 &&
    [ "$(figure "$tmp/bound02.out" setup_violations_slow)" -gt 0 ] && echo yes)

# A hold uncertainty 0.25 ns larger takes 0.25 ns from the worst hold slack.
sdc_variant hold 's/set_clock_uncertainty -hold 0.05/set_clock_uncertainty -hold 0.30/'
check "hold uncertainty +0.25 ns: hold slack 0.25 ns lower" \
  $(near "$(figure "$tmp/hold.out" hold_slack_fast_ns)" "$(awk -v s="$hold" 'BEGIN { print s - 0.25 }')" 0.002 && echo yes)

sdc_variant noinput '/set_input_delay 0 -clock clk \$async_inputs/d'
check "en and data without input delay: constraint warnings counted" \
  $([ "$(figure "$tmp/noinput.out" constraint_warnings_slow)" -gt 0 ] && echo yes)

sdc_variant typo 's/get_ports {en data}/get_ports {en dta}/'
check "a port name that matches nothing: constraint warnings counted" \
  $([ "$(figure "$tmp/typo.out" constraint_warnings_fast)" -gt 0 ] && echo yes)

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
