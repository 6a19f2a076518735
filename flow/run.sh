#!/bin/sh
# Runs the boost controller through the stock ORFS flow (ihp-sg13g2) into build/flow, from scratch.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
  exit 1
fi

# A caller's make variables (CORNER, BENCH...) must not reach the flow's own make.
unset MAKEFLAGS MAKEOVERRIDES MFLAGS MAKELEVEL

rm -rf "$work"
mkdir -p "$work"
orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" "$@" >> "$work/flow.log" 2>&1
}

# ---- SYNTHESIS TO GDS ----
start=$(date +%s)
if ! orfs finish || ! orfs drc; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the ORFS run failed (log: build/flow/flow.log)" >&2
  exit 1
fi

# ---- BLOCK DRC ----
# The flow's own `make drc` runs the minimal deck with the global density
# rules, which only a whole chip with its fill can meet. The block is judged
# on the full deck without them. One thread: with two, KLayout 0.30.8 now and
# then dies of a segmentation fault while freeing its deep shape store after
# the report is written (twice in five flow runs on 2026-12-21, one of them in
# CI), and a crash is a failed check.
gds=$work/results/ihp-sg13g2/boost_ctrl/base/6_final.gds
if ! klayout -zz -rd in_gds="$gds" -rd report_file="$work/drc_block.lyrdb" \
     -rd densityRules=false -rd threads=1 \
     -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_maximal.lydrc" > "$work/drc_block.log" 2>&1; then
  tail -n 20 "$work/drc_block.log" >&2
  echo "flow: the block DRC failed (log: build/flow/drc_block.log)" >&2
  exit 1
fi

# ---- LVS ----
# The flow's own `make lvs` does not run on this platform as installed (see
# flow/bench.sh): the platform's run_lvs.py compares the GDS with the CDL
# netlist that the flow writes for it. It exits 0 either way, so the bench
# reads its verdict from lvs.log.
cdl=$work/objects/ihp-sg13g2/boost_ctrl/base/6_final_concat.cdl
if ! orfs "$cdl" || ! "${PYTHON_EXE:-python3}" "$FLOW_HOME/platforms/ihp-sg13g2/lvs/run_lvs.py" \
     --layout="$gds" --netlist="$cdl" --run_dir="$work/lvs" --topcell=boost_ctrl > "$work/lvs.log" 2>&1; then
  tail -n 20 "$work/lvs.log" >&2
  echo "flow: LVS failed to run (log: build/flow/lvs.log)" >&2
  exit 1
fi

echo "flow_seconds = $(( $(date +%s) - start ))" > "$work/flow_time.txt"
cat "$work/flow_time.txt"
