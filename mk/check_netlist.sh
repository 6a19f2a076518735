#!/bin/sh
# mk/check_netlist.sh: are the committed leaf-cell netlists spice/<cell>.spice
# what `make netlist` makes from xschem/<cell>.sch today?
#
# Regenerates every netlist into a temporary folder (through mk/netlist.mk,
# so with the same xschem call) and compares each with spice/<cell>.spice.
# Lines that carry a path ("** sch_path: ...") are left out of the comparison;
# any other difference fails. Also fails when a netlist is missing, or when
# spice/ holds a generated netlist ("* Generated from xschem/...") whose
# schematic is gone. Hand-written SPICE files in spice/ are not looked at.
#
# Usage: sh mk/check_netlist.sh        (from anywhere; exit 0 = all match)
# Its last line is 'check_netlist: N passed, M failed'.

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT INT TERM

if ! make -s -C "$root" -f mk/netlist.mk netlist NETLIST_DIR="$tmp/spice" > "$tmp/make.log" 2>&1; then
  cat "$tmp/make.log" >&2
  echo "check_netlist: netlisting failed" >&2
  exit 1
fi

# the only lines that may carry a path
strip() { grep -v '^\*\* sch_path:' "$1"; }

bad=""
nfail=0
npass=0
for sch in "$root"/xschem/*.sch; do
  cell=$(basename "$sch" .sch)
  new="$tmp/spice/$cell.spice"
  old="$root/spice/$cell.spice"
  if [ ! -f "$old" ]; then
    echo "check_netlist: spice/$cell.spice is missing (run make netlist)"
    bad="$bad spice/$cell.spice"
    nfail=$((nfail + 1))
    continue
  fi
  strip "$new" > "$tmp/new"
  strip "$old" > "$tmp/old"
  if ! diff -u --label "spice/$cell.spice (committed)" --label "spice/$cell.spice (from xschem/$cell.sch)" \
       "$tmp/old" "$tmp/new"; then
    bad="$bad spice/$cell.spice"
    nfail=$((nfail + 1))
  else
    npass=$((npass + 1))
  fi
done

# generated netlists left behind by a schematic that was removed or renamed
for old in "$root"/spice/*.spice; do
  [ -f "$old" ] || continue
  cell=$(basename "$old" .spice)
  if head -n 1 "$old" | grep -q '^\* Generated from xschem/' && [ ! -f "$root/xschem/$cell.sch" ]; then
    echo "check_netlist: spice/$cell.spice is generated but xschem/$cell.sch does not exist"
    bad="$bad spice/$cell.spice"
    nfail=$((nfail + 1))
  fi
done

if [ -n "$bad" ]; then
  echo "check_netlist: differ from their schematics:$bad"
  echo "check_netlist: run 'make netlist' and commit the result"
fi
echo "check_netlist: $npass passed, $nfail failed"
[ "$nfail" -eq 0 ]
