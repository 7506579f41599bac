#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=build/schematic
benches=0

while getopts "o:t" option; do
  case $option in
    o) out=$OPTARG ;;
    t) benches=1 ;;
    *) echo "usage: $0 [-o DIR] [-t] NAME [NAME ...]" >&2; exit 2 ;;
  esac
done
shift $((OPTIND - 1))

if [ $# -eq 0 ]; then
  echo "usage: $0 [-o DIR] [-t] NAME [NAME ...]" >&2
  exit 2
fi

if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "netlist.sh: PDK_ROOT must point at a folder that holds ihp-sg13g2" >&2
  exit 1
fi

if ! command -v xschem > /dev/null; then
  echo "netlist.sh: xschem not found" >&2
  exit 1
fi

mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

# PRIVATE XSCHEM STATE
# Give every run its own HOME and scratch folder inside the output folder. xschem otherwise
# keeps state in HOME/.xschem and scratch folders in /tmp, where runs that start in the same
# second collide and exit with no netlist.
state=$(mktemp -d "$out/.xschem-state.XXXXXX")
trap 'rm -rf "$state"' EXIT
mkdir -p "$state/.xschem" "$state/tmp"

# NETLIST EACH CELL OR TESTBENCH
# With -t each name is a testbench xschem/tb/tb_NAME.sch, the top level of a plain deck that
# instantiates a project cell, and not a subcircuit.
status=0
for cell in "$@"; do
  if [[ ! $cell =~ ^[A-Za-z0-9_]+$ ]]; then
    echo "netlist.sh: bad name '$cell'" >&2
    status=1
    continue
  fi

  if [ $benches -eq 1 ]; then
    schematic=xschem/tb/tb_$cell.sch
    subcircuit=0
  else
    schematic=xschem/$cell.sch
    subcircuit=1
  fi
  netlist=$out/$cell.spice
  rm -f "$netlist"

  if [ ! -f "$schematic" ]; then
    echo "netlist.sh: no schematic $schematic" >&2
    status=1
    continue
  fi

  if ! HOME=$state TMPDIR=$state/tmp xschem -n -s -q -x \
      --rcfile xschem/xschemrc \
      --tcl "set top_is_subckt $subcircuit; set undo_type memory; set XSCHEM_TMP_DIR {$state/tmp}" \
      -o "$out" -N "$cell.spice" "$schematic" < /dev/null; then
    echo "netlist.sh: xschem failed on $schematic" >&2
    status=1
    continue
  fi

  if [ ! -s "$netlist" ]; then
    echo "netlist.sh: xschem wrote no netlist for $schematic" >&2
    status=1
  elif [ $benches -eq 0 ] && ! grep -Eq "^\.subckt $cell( |$)" "$netlist"; then
    echo "netlist.sh: $netlist has no .subckt $cell line" >&2
    status=1
  elif [ $benches -eq 1 ] && ! grep -Eq "^x[A-Za-z0-9_]* .* tincup_[a-z]+$" "$netlist"; then
    echo "netlist.sh: $netlist instantiates no project cell" >&2
    status=1
  elif grep -q "IS MISSING" "$netlist"; then
    echo "netlist.sh: $netlist has unresolved symbols" >&2
    status=1
  else
    echo "$netlist"
  fi
done

exit $status
