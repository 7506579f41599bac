#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tincup.spice import NetlistError, logical_lines, number  # noqa: E402


def couplings(text):
    """Capacitance in fF between each unordered pair of nets, names in upper case."""
    pairs = defaultdict(float)
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor with no value: '{line}'")
        first, second = sorted((words[1].upper(), words[2].upper()))
        if first != second:
            pairs[(first, second)] += number(words[3]) * 1e15
    if not pairs:
        raise NetlistError("the netlist holds no capacitor")
    return dict(pairs)


def totals(pairs):
    net = defaultdict(float)
    for (first, second), value in pairs.items():
        net[first] += value
        net[second] += value
    return dict(net)


def table(klayout, magic, largest):
    """RST tables: total capacitance per net, and the largest couplings, from both extractions."""
    ours, theirs = couplings(klayout), couplings(magic)
    net_ours, net_theirs = totals(ours), totals(theirs)
    rows = [".. csv-table:: Capacitance of each net to all others", '   :header: "Net", "KLayout-PEX (fF)", '
            '"Magic (fF)", "Ratio"', ""]
    for name in sorted(set(net_ours) | set(net_theirs)):
        first, second = net_ours.get(name, 0.0), net_theirs.get(name, 0.0)
        ratio = f"{first / second:.2f}" if second else "-"
        rows.append(f"   {name}, {first:.3f}, {second:.3f}, {ratio}")
    rows += ["", f".. csv-table:: The {largest} largest couplings in Magic's extraction",
             '   :header: "Nets", "KLayout-PEX (fF)", "Magic (fF)", "Ratio"', ""]
    for pair in sorted(theirs, key=lambda key: (-theirs[key], key))[:largest]:
        first, second = ours.get(pair, 0.0), theirs[pair]
        rows.append(f"   {pair[0]} to {pair[1]}, {first:.3f}, {second:.3f}, {first / second:.2f}")
    total_ours, total_theirs = sum(ours.values()), sum(theirs.values())
    rows += ["", f"The total is {total_ours:.2f} fF from KLayout-PEX and {total_theirs:.2f} fF from Magic "
             f"(ratio {total_ours / total_theirs:.2f})."]
    return "\n".join(rows) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Capacitance per net from the KLayout and Magic extractions")
    parser.add_argument("klayout", help="build/pex/CELL.spice")
    parser.add_argument("magic", help="build/extracted/CELL.spice, from 'signoff extract'")
    parser.add_argument("--largest", type=int, default=8)
    options = parser.parse_args(arguments)
    try:
        print(table(Path(options.klayout).read_text(), Path(options.magic).read_text(), options.largest), end="")
    except (OSError, NetlistError) as error:
        print(f"captable: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
