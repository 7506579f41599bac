#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=build/benches

if [ $# -eq 0 ]; then
  set -- snm write
fi

if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "benches.sh: PDK_ROOT must point at a folder that holds ihp-sg13g2" >&2
  exit 1
fi

cd "$root"
mkdir -p "$out"
out=$(cd "$out" && pwd)

# PRIVATE XSCHEM STATE
# As in netlist.sh: runs that share HOME/.xschem or /tmp collide and leave no netlist.
state=$(mktemp -d "$out/.xschem-state.XXXXXX")
trap 'rm -rf "$state"' EXIT
mkdir -p "$state/.xschem" "$state/tmp"

# NETLIST EACH TESTBENCH
status=0
for bench in "$@"; do
  testbench=xschem/tb/tb_$bench.sch
  deck=$out/$bench.spice
  rm -f "$deck"

  if [ ! -f "$testbench" ]; then
    echo "benches.sh: no testbench $testbench" >&2
    status=1
    continue
  fi

  # The testbench is the top level, so it is netlisted as a plain deck and not as a subcircuit.
  if ! HOME=$state TMPDIR=$state/tmp xschem -n -s -q -x \
      --rcfile xschem/xschemrc \
      --tcl "set top_is_subckt 0; set undo_type memory; set XSCHEM_TMP_DIR {$state/tmp}" \
      -o "$out" -N "$bench.spice" "$testbench" < /dev/null; then
    echo "benches.sh: xschem failed on $testbench" >&2
    status=1
    continue
  fi

  if [ ! -s "$deck" ]; then
    echo "benches.sh: xschem wrote no deck for $testbench" >&2
    status=1
  elif ! grep -Eq "^x[a-z0-9_]* .* tincup_bit$" "$deck"; then
    echo "benches.sh: $deck instantiates no tincup_bit" >&2
    status=1
  elif grep -q "IS MISSING" "$deck"; then
    echo "benches.sh: $deck has unresolved symbols" >&2
    status=1
  else
    echo "$deck"
  fi
done

exit $status
