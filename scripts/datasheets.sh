#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/doc/datasheet
work=$root/build/cace
jobs=2

usage() {
  echo "usage: $0 [-o DOC_DIR] [-w WORK_DIR] [-j JOBS] [DATASHEET.yaml ...]" >&2
  exit 2
}

while getopts "o:w:j:" option; do
  case $option in
    o) out=$OPTARG ;;
    w) work=$OPTARG ;;
    j) jobs=$OPTARG ;;
    *) usage ;;
  esac
done
shift $((OPTIND - 1))

# DATASHEETS OF THE CELL LIST
if [ $# -eq 0 ]; then
  if ! listed=$(cd "$root" && python3 -m tincup.catalog datasheet) || [ -z "$listed" ]; then
    echo "datasheets.sh: tincup/catalog.py gave no datasheet list" >&2
    exit 1
  fi
  for cell in $listed; do
    set -- "$@" "$root/cace/$cell.yaml"
  done
fi

if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "datasheets.sh: PDK_ROOT must point at a folder that holds ihp-sg13g2" >&2
  exit 1
fi

for tool in cace xschem ngspice python3; do
  if ! command -v $tool > /dev/null; then
    echo "datasheets.sh: $tool not found" >&2
    exit 1
  fi
done

mkdir -p "$out" "$work"
out=$(cd "$out" && pwd)
work=$(cd "$work" && pwd)
version=$(cace --version 2>&1 | awk '{print $NF}')

# PRIVATE HOME
# CACE netlists every testbench with xschem, which fails with HOME unset and otherwise keeps
# its state there. xschem also names its scratch folders from the clock, and two that start in
# the same second collide, so the parameters run one at a time (--parallel-parameters 1) and
# only the ngspice runs inside a parameter overlap.
home=$work/home
rm -rf "$home"
mkdir -p "$home/.xschem" "$home/tmp"

status=0
for datasheet in "$@"; do
  cell=$(basename "$datasheet" .yaml)
  if [ ! -f "$datasheet" ]; then
    echo "datasheets.sh: no datasheet $datasheet" >&2
    status=1
    continue
  fi
  datasheet=$(realpath "$datasheet")

  runs=$work/runs/$cell
  log=$work/$cell.log
  rm -rf "$runs"
  mkdir -p "$runs"

  # NETLIST AND LOADS
  # CACE simulates the netlist in its netlist folder's pex/ when that is newer than the layout,
  # so the KLayout-PEX netlist is copied there just before the run. A datasheet that asks for
  # the extraction never falls back to the schematic.
  if ! source=$(python3 - "$root" "$datasheet" << 'PREPARE'
import shutil
import sys
from pathlib import Path

import yaml

sys.path.insert(0, sys.argv[1])
from tincup.spice import NetlistError, cell_with_ports  # noqa: E402

path = Path(sys.argv[2])
datasheet = yaml.safe_load(path.read_text())
name, paths = datasheet["name"], datasheet["paths"]
root = (path.parent / paths["root"]).resolve()
extracted = root / "build" / "pex"


def pins(symbol):
    if not symbol.is_file():
        sys.exit(f"datasheets.sh: no symbol {symbol}")
    return [line.split("name=", 1)[1].split()[0].rstrip("}") for line in symbol.read_text().splitlines()
            if line.startswith("B 5 ")]


def read(cell, symbol):
    netlist = extracted / f"{cell}.spice"
    if not netlist.is_file():
        sys.exit(f"datasheets.sh: {name} needs the extracted netlist {netlist}, which does not exist (make pex)")
    try:
        cell_with_ports(netlist.read_text(), cell, pins(symbol))
    except NetlistError as error:
        sys.exit(f"datasheets.sh: {netlist}: {error}")
    return netlist


source = datasheet.get("source")
if source == "pex":
    netlist = read(name, root / paths["schematic"] / f"{name}.sym")
    layout = root / paths.get("layout", "") / f"{name}.gds"
    if "layout" not in paths or not layout.is_file():
        sys.exit(f"datasheets.sh: {name} names no layout, which CACE needs with --source pex")
    target = root / paths["netlist"] / "pex"
    target.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, target / f"{name}.spice")
elif source != "schematic":
    sys.exit(f"datasheets.sh: {name} sets source to {source!r}, not pex or schematic")

# Loads are extracted cells that a testbench includes beside the one under test.
for cell in datasheet.get("loads", []):
    read(cell, root / paths["templates"] / f"{cell}.sym")
print(source)
PREPARE
  ); then
    status=1
    continue
  fi

  # CACE runs Magic in its working folder for the layout netlist that it makes beside pex/.
  command="cace $(realpath --relative-to="$root" "$datasheet") --source $source -j $jobs"
  echo "datasheets.sh: $command"
  start=$SECONDS
  (cd "$work" && HOME=$home TMPDIR=$home/tmp COLUMNS=160 \
    cace "$datasheet" --source "$source" -j "$jobs" --parallel-parameters 1 \
    --run-path "$runs" --no-plot --no-progress-bar < /dev/null > "$log" 2>&1)
  code=$?
  echo "datasheets.sh: $cell took $((SECONDS - start)) s, log in $log"

  if [ $code -ne 0 ]; then
    echo "datasheets.sh: CACE exited with $code on $cell" >&2
    status=1
  fi

  # CACE exits 0 when it cannot read the datasheet, so the summary must exist.
  summaries=("$runs"/RUN_*/summary.md)
  if [ ${#summaries[@]} -ne 1 ] || [ ! -f "${summaries[0]}" ]; then
    echo "datasheets.sh: CACE wrote no summary for $cell" >&2
    status=1
    continue
  fi

  if ! python3 - "$datasheet" "$(dirname "${summaries[0]}")" "$out/$cell.md" \
      "$command" "$version" << 'REPORT'
import csv
import math
import sys
from pathlib import Path

import yaml
from cace.common.spiceunits import spice_unit_unconvert

datasheet_path, run, target, command, version = sys.argv[1:]
datasheet = yaml.safe_load(Path(datasheet_path).read_text())
run = Path(run)
name = datasheet["name"]


def cells(line):
    return [cell.replace("\u200b", "").strip() for cell in line.strip().strip("|").split("|")]


def title(key, spec, unit):
    return spec.get("display", key) + (f" ({unit})" if unit else "")


def limitless(parameter, key):
    spec = parameter["spec"][key]
    return all(spec.get(side, {}).get("value", "any") == "any" for side in ("minimum", "maximum"))


# CACE VERDICT
# CACE leaves a failing result of exactly zero out of its exit code, so every row's status is read.
rows = []
for line in (run / "summary.md").read_text().splitlines():
    if line.startswith("|") and not line.startswith("| :"):
        rows.append(cells(line))
header, rows = rows[0], rows[1:]
column = {heading: index for index, heading in enumerate(header)}
failed = [row for row in rows if row[column["Status"]].split()[0] != "Pass"]
unlimited = {key for parameter in datasheet["parameters"].values() for key in parameter["spec"]
             if limitless(parameter, key)}

# NETLIST
if datasheet["source"] == "pex":
    netlist = (f"the KLayout-PEX extraction of the layout (`build/pex/{name}.spice` from `make pex`, "
               "with the nets named as in the schematic)")
else:
    netlist = f"the schematic netlist (`xschem/{name}.sch`)"
    if datasheet.get("source_reason"):
        netlist += ", because " + datasheet["source_reason"].rstrip(".")

# SUMMARY TABLE
text = [f"Generated by `bash scripts/datasheets.sh`, which ran `{command}` (CACE {version}).", "",
        f"# {name}", "",
        datasheet["description"].rstrip(".") + ".", ""]
conditions = datasheet.get("default_conditions", {})
text += [f"Every parameter is simulated on {netlist}, at each combination of these conditions.", "",
         "| Condition | Values |", "|---|---|"]
text += [f"| {title(key, spec, spec.get('unit'))} | {', '.join(map(str, spec['enumerate']))} |"
         for key, spec in conditions.items() if "enumerate" in spec]
text += ["", "## Summary", "", "The table gives the least and the greatest value over all conditions "
         "and CACE's verdict against the limits. A figure without a limit is marked as measured.", ""]
text += ["| Parameter | Result | Min limit | Min value | Max limit | Max value | Status |",
         "|---|---|---:|---:|---:|---:|---|"]
for row in rows:
    picked = [row[column[heading]] for heading in
              ("Parameter", "Result", "Min Limit", "Min Value", "Max Limit", "Max Value")]
    verdict = row[column["Status"]].split()[0]
    if verdict == "Pass" and row[column["Result"]] in unlimited:
        verdict = "measured"
    text.append("| " + " | ".join(picked + [verdict]) + " |")

# RESULTS BY CONDITION
# CACE passes a NaN against any limit, so a result that is not a finite number fails here.
unreadable = []
for key, parameter in datasheet["parameters"].items():
    text += ["", f"## {parameter.get('display', key)}", ""]
    if parameter.get("description"):
        text += [parameter["description"].rstrip(".") + ".", ""]
    stand_ins = parameter.get("stand_ins", [])
    if stand_ins:
        text += ["| Stand-in | Value | Reason |", "|---|---|---|"]
        text += [f"| {entry['element']} | {entry['value']} | {entry['reason'].rstrip('.')} |" for entry in stand_ins]
        text.append("")
    table = run / "parameters" / key / "simulation_summary.csv"
    if not table.is_file():
        text.append("CACE wrote no results.")
        continue
    with table.open() as handle:
        records = list(csv.DictReader(handle))
    results = {result: spec.get("unit", parameter.get("unit", "")) for result, spec in parameter["spec"].items()}
    swept = [field for field in (records[0] if records else {}) if field not in results and field != "run"]
    titles = [title(field, conditions.get(field, {}), conditions.get(field, {}).get("unit")) for field in swept]
    titles += [title(result, parameter["spec"][result], unit) for result, unit in results.items()]
    text += ["| " + " | ".join(titles) + " |", "|" + "---|" * len(swept) + "---:|" * len(results)]
    for record in records:
        unreadable += [f"{key} {result} = {record[result]}" for result in results
                       if not math.isfinite(float(record[result]))]
        values = [f"{spice_unit_unconvert((unit, float(record[result]))):.4g}" if unit
                  else f"{float(record[result]):g}" for result, unit in results.items()]
        text.append("| " + " | ".join([record[field] for field in swept] + values) + " |")

Path(target).write_text("\n".join(text) + "\n")

for row in failed:
    print(f"datasheets.sh: {name} {row[column['Result']]} is "
          f"{row[column['Status']]} in CACE's summary", file=sys.stderr)
if not rows:
    print(f"datasheets.sh: CACE's summary of {name} has no result", file=sys.stderr)
for entry in unreadable:
    print(f"datasheets.sh: {name} {entry} is not a finite number", file=sys.stderr)
sys.exit(1 if failed or unreadable or not rows else 0)
REPORT
  then
    status=1
  fi
done

exit $status
