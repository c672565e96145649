#!/usr/bin/env bash
# Usage: scripts/xschem_netlist.sh CELL OUTDIR
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 CELL OUTDIR" >&2
  exit 2
fi
cell=$1
outdir=$2

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
schematic=$root/xschem/$cell.sch
rcfile=$root/xschem/xschemrc

if ! command -v xschem >/dev/null; then
  echo "error: xschem not found" >&2
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
  echo "error: PDK_ROOT is not set" >&2
  exit 1
fi
export PDK=ihp-sg13g2
if [ ! -d "$PDK_ROOT/$PDK" ]; then
  echo "error: no $PDK under $PDK_ROOT" >&2
  exit 1
fi
if [ ! -f "$schematic" ]; then
  echo "error: no schematic $schematic" >&2
  exit 1
fi

mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
netlist=$outdir/$cell.spice
log=$outdir/$cell.xschem.log
rm -f "$netlist"

# Netlist
# Undo is kept in memory because xschem runs started ten or more in one
# second can collide on their undo folders. Without -r (no tclreadline)
# xschem prints nothing when it has no terminal, and we need its log below.
status=0
(cd "$outdir" && xschem -n -s -q -x -r \
  --rcfile "$rcfile" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -o "$outdir" -N "$cell.spice" \
  "$schematic" </dev/null) >"$log" 2>&1 || status=$?

# Verdict
# xschem exits 0 after an rc file that fails, a missing symbol or a
# malformed schematic, so its log is read as well.
if [ "$status" -ne 0 ]; then
  cat "$log" >&2
  echo "error: xschem exited with status $status" >&2
  exit 1
fi
if grep -qiE 'error|not found|malformed' "$log"; then
  cat "$log" >&2
  echo "error: xschem reported a problem, see $log" >&2
  exit 1
fi
if ! grep -qiE "^\.subckt $cell( |\$)" "$netlist" 2>/dev/null; then
  cat "$log" >&2
  echo "error: $netlist holds no .subckt $cell" >&2
  exit 1
fi
echo "$netlist"
