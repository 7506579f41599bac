#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tincup import ngspice  # noqa: E402
from tincup.leakage import LeakageError, extremes, fit, fitted_ratio, frame, kind, read_raw  # noqa: E402
from tincup.spice import NetlistError, extracted_devices, number  # noqa: E402

CELL = "tincup_bit"
PORTS = ["BL1", "BL1B", "BL2", "BL2B", "WL", "SL", "SLB", "ML", "VDD", "VGND", "VSS"]
STORAGE = ["D1", "D1B", "D2", "D2B"]

# CASES
# Stored value as (D1, D2), bit-line bias as levels of (BL1, BL1B, BL2, BL2B) and search-line bias as
# levels of (SL, SLB), each in units of vdd. The mask bias holds both pairs at the levels that write X.
STATES = {"0": (0, 1), "1": (1, 0), "X": (0, 0)}
BIT_LINES = {"high": (1, 1, 1, 1), "low": (0, 0, 0, 0), "mask": (0, 1, 0, 1)}
SEARCH_LINES = {"off": (0, 0), "key0": (0, 1), "key1": (1, 0)}
LOST = 0.1  # of the swing, for a storage node to count as lost

# SWEEPS
SWEEP_VGS = (-0.3, 0.45, 0.025)
SWEEP_VSB = (0.0, 0.15, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2)
SWEEP_VDS_START = 0.025
SWEEP_VDS_STEPS = 12
QUANTITIES = ("ids", "ige", "ide", "ise", "ibe", "idb", "isb", "vth")
TIMEOUT = 600  # s per ngspice run

TERMS = ("I_SN", "I_SP", "I_GON", "I_GOFF", "I_GONP", "I_GOFFP", "I_J")


class BenchError(Exception):
    pass


def misses(state, search):
    return (state, search) in (("0", "key1"), ("1", "key0"))


def cases():
    return [(state, bias, search) for state in STATES for bias in BIT_LINES for search in SEARCH_LINES]


def case_name(state, bias, search):
    return f"{state}/{bias}/{search}"


# EXTRACTED CELL
def cell_devices(text):
    """(name, model, [d, g, s, b], width um, length um) of every device of the cell."""
    try:
        _, devices, _ = extracted_devices(text, CELL, PORTS)
        devices = [(name, model, nets, number(parameters["w"]) * 1e6, number(parameters["l"]) * 1e6)
                   for name, nets, model, parameters in devices]
    except (NetlistError, KeyError) as error:
        raise BenchError(f"cannot take the netlist: {error}") from None
    if not devices:
        raise BenchError(f"{CELL} holds no device")
    missing = [net for net in STORAGE if not any(net in nets for _, _, nets, _, _ in devices)]
    if missing:
        raise BenchError(f"the storage nodes {', '.join(missing)} are not nets of the cell")
    return devices


def device_types(devices):
    return sorted({kind(model, width, length) for _, model, _, width, length in devices})


def inner(model):
    """The kit subcircuit's own device, whose operating point carries the current split."""
    return f"n{model}"


# SWEEP DECK
def sweep_deck(header, types, vdd):
    lines = ["subthreshold sweeps", f".include {header}",
             "VGN gn 0 0", "VDN dn 0 0", "VBN bn 0 0", "VSP sp 0 {vdd}",
             "EGP gp sp gn 0 -1", "EDP dp sp dn 0 -1", "EBP bp sp bn 0 -1"]
    saves = []
    for index, (model, width, length) in enumerate(types):
        if model.endswith("nmos"):
            lines.append(f"XT{index} dn gn 0 bn {model} w={width}u l={length}u ng=1 m=1")
        else:
            lines.append(f"XT{index} dp gp sp bp {model} w={width}u l={length}u ng=1 m=1")
        saves += [f"@n.xt{index}.{inner(model)}[{quantity}]" for quantity in ("ids", "vth")]
    lines.append(".save v(gn) v(dn) v(bn) " + " ".join(saves))
    step = (vdd - SWEEP_VDS_START) / (SWEEP_VDS_STEPS - 1)
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for index, vsb in enumerate(SWEEP_VSB):
        lines += [f"alter vbn = {-vsb:g}",
                  f"dc vgn {SWEEP_VGS[0]:g} {SWEEP_VGS[1]:g} {SWEEP_VGS[2]:g} vdn {SWEEP_VDS_START:g} "
                  f"{vdd + step / 2:.6g} {step:.6g}",
                  f"write sweep{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def named(plot):
    """A plot keyed by bare lower-case vector names, v(x) and i(@m[ids]) as x and @m[ids]."""
    return {(key[2:-1] if key[:2] in ("v(", "i(") and key.endswith(")") else key).lower(): values
            for key, values in plot.items()}


def vector(plot, name):
    try:
        return plot[name.lower()]
    except KeyError:
        raise BenchError(f"the simulation saved no {name}") from None


def sweep_points(plots, types):
    """Sweep points of each device type, as (V_GS, V_DS, V_SB, I_channel, V_th) magnitudes."""
    found = {device_kind: [] for device_kind in types}
    for plot in plots:
        gate, drain, bulk = vector(plot, "gn"), vector(plot, "dn"), vector(plot, "bn")
        for index, device_kind in enumerate(types):
            device = f"@n.xt{index}.{inner(device_kind[0])}"
            currents, thresholds = vector(plot, f"{device}[ids]"), vector(plot, f"{device}[vth]")
            found[device_kind] += [(vgs, vds, -vbn, abs(current), abs(vth))
                            for vgs, vds, vbn, current, vth in zip(gate, drain, bulk, currents, thresholds)]
    return found


# CASE DECK
def case_deck(header, netlist, devices):
    lines = ["leakage cases", f".include {header}", f".include {netlist}"]
    saves = []
    for index, (state, bias, search) in enumerate(cases()):
        d1, d2 = STATES[state]
        levels = dict(zip(["BL1", "BL1B", "BL2", "BL2B"], BIT_LINES[bias]))
        levels.update(zip(["SL", "SLB"], SEARCH_LINES[search]))
        levels.update(WL=0, VDD=1, VGND=0, VSS=0, ML=0 if misses(state, search) else 1)
        nodes = [f"c{index}_{port.lower()}" for port in PORTS]
        lines += [f"* {case_name(state, bias, search)}", f"XC{index} {' '.join(nodes)} {CELL}"]
        lines += [f"V{port}_{index} c{index}_{port.lower()} 0 {{{levels[port]}*vdd}}" for port in PORTS]
        stored = {"D1": d1, "D1B": 1 - d1, "D2": d2, "D2B": 1 - d2}
        lines.append(".nodeset " + " ".join(f"v(xc{index}.{net.lower()})={{{level}*vdd}}"
                                            for net, level in stored.items()))
        saves += [f"i(v{port.lower()}_{index})" for port in PORTS] + [f"v({node})" for node in nodes]
        inner_nets = sorted({net for _, _, nets, _, _ in devices for net in nets if net not in PORTS})
        saves += [f"v(xc{index}.{net.lower()})" for net in inner_nets]
        for name, model, _, _, _ in devices:
            saves += [f"@n.xc{index}.{name.lower()}.{inner(model)}[{quantity}]" for quantity in QUANTITIES]
    lines += [".save " + " ".join(saves[start:start + 16]) for start in range(0, len(saves), 16)]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op", "write cases.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def net_voltage(plot, index, net):
    name = f"c{index}_{net.lower()}" if net in PORTS else f"xc{index}.{net.lower()}"
    return vector(plot, name)[0]


def case_figures(plot, index, devices, fits, vdd):
    """Terms, source currents and the fitted subthreshold current of one case."""
    state, bias, search = cases()[index]
    terms = dict.fromkeys(TERMS, 0.0)
    rows = []
    device_sum = dict.fromkeys(PORTS, 0.0)
    for name, model, nets, width, length in devices:
        device = f"@n.xc{index}.{name.lower()}.{inner(model)}"
        values = {quantity: vector(plot, f"{device}[{quantity}]")[0] for quantity in QUANTITIES}
        volts = [net_voltage(plot, index, net) for net in nets]
        vgs, vds, vsb = frame(model, *volts)
        off = vgs < abs(values["vth"])
        row = {"device": name, "model": model, "width": width, "length": length, "nets": nets, "vgs": vgs,
               "vds": vds, "vsb": vsb, "vth": abs(values["vth"]), "off": off, "channel": abs(values["ids"]),
               "gate": abs(values["ige"]), "junction": abs(values["idb"]) + abs(values["isb"])}
        nmos = model.endswith("nmos")
        if off:
            terms["I_SN" if nmos else "I_SP"] += row["channel"]
            row["fitted"] = fits[kind(model, width, length)].current(vgs, vds, vsb)
        terms[("I_GOFF" if off else "I_GON") + ("" if nmos else "P")] += row["gate"]
        terms["I_J"] += row["junction"]

        # Terminal currents flow into the device, so those on a port's net add up to what its source delivers.
        # PSP gives ide and ise for the terminals that act as drain and source, which are the netlist's
        # swapped where the device conducts backwards, and gives a PMOS's currents with the NMOS's sign.
        backwards = volts[0] < volts[2] if nmos else volts[0] > volts[2]
        sign = 1.0 if nmos else -1.0
        for net, quantity in zip(nets, ("ise", "ige", "ide", "ibe") if backwards else ("ide", "ige", "ise", "ibe")):
            if net in device_sum:
                device_sum[net] += sign * values[quantity]
        rows.append(row)
    simulated, fitted, ratio = fitted_ratio([row for row in rows if row["off"]], fits)
    sources = {port: -vector(plot, f"v{port.lower()}_{index}")[0] for port in PORTS}
    d1, d2 = STATES[state]
    intended = {"D1": d1, "D1B": 1 - d1, "D2": d2, "D2B": 1 - d2}
    lost = sum(abs(net_voltage(plot, index, net) - level * vdd) > LOST * vdd for net, level in intended.items())
    return {"case": case_name(state, bias, search), "state": state, "bit_lines": bias, "search": search,
            "ml": 0.0 if misses(state, search) else vdd, "terms": terms, "sources": sources,
            "device_sum": device_sum, "supply": sum(current for current in sources.values() if current > 0),
            "subthreshold": simulated, "fitted": fitted, "ratio": ratio, "lost": int(lost), "devices": rows}


# RUNS
def simulate(folder, deck):
    try:
        log = ngspice.run(folder, deck, TIMEOUT, Path(deck).stem + ".log")
    except ngspice.SimulationError as error:
        raise BenchError(f"{deck}: {error}") from None

    # ngspice exits 0 after an error inside .control, so the log is searched too
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice failed on {deck}: {errors[:3]}")


def bench(folder, header, netlist, corner, temp, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.copy_spiceinit(folder)
    devices = cell_devices(Path(netlist).read_text())
    types = device_types(devices)

    (folder / "sweep.cir").write_text(sweep_deck(header, types, vdd))
    simulate(folder, "sweep.cir")
    plots = []
    for index in range(len(SWEEP_VSB)):
        raw = folder / f"sweep{index}.raw"
        if not raw.is_file():
            raise BenchError(f"ngspice wrote no {raw.name}")
        plots += [named(plot) for plot in read_raw(raw.read_text())]
    points = sweep_points(plots, types)
    fits = {device_kind: fit(points[device_kind], *device_kind, temp) for device_kind in types}

    (folder / "cases.cir").write_text(case_deck(header, netlist, devices))
    simulate(folder, "cases.cir")
    raw = folder / "cases.raw"
    if not raw.is_file():
        raise BenchError("ngspice wrote no cases.raw")
    (plot,) = [named(plot) for plot in read_raw(raw.read_text())]
    results = [case_figures(plot, index, devices, fits, vdd) for index in range(len(cases()))]
    (largest, least) = extremes({result["case"]: result["ratio"] for result in results})
    report = {"corner": corner, "temp": temp, "vdd": vdd,
              "fits": [{"model": model, "width": width, "length": length, "vto": item.vto,
                        "slope": item.slope, "body": item.body, "dibl": item.dibl, "a": item.a,
                        "points": item.points} for (model, width, length), item in fits.items()],
              "sweeps": {f"{model} {width}/{length}": points[(model, width, length)]
                         for model, width, length in types},
              "cases": results, "largest": largest, "least": least}
    (folder / "leak.json").write_text(json.dumps(report, indent=1))
    return report


# REPORT
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf_cold", "fs_hot", "tt_hot")
TABLE_CORNERS = ("tt", "tt_hot")
MASK_CASE = "X/mask/off"
SIGNIFICANT = 1e-3  # of a case's fitted current, for a device to be plotted
# Devices of equation 4 (two 6T halves with both bit-line pairs at the mask levels), by term
EQUATION_4 = {"I_SN": 2, "I_SP": 2, "I_GON": 2, "I_GOFF": 6, "I_GONP": 2, "I_GOFFP": 2}
GENERATED = ".. Generated by python3 scripts/leakage.py report {source}, from the sign-off leakage bench. Do not edit."


def role(nets):
    """The schematic role of an extracted device, from its nets."""
    drain, gate, source, _ = nets
    ends = {drain, source}
    if gate == "WL":
        return "access " + (ends & set(STORAGE)).pop()
    if gate in ("SL", "SLB"):
        return f"search {gate}"
    if "ML" in ends:
        return f"data {gate}"
    node = (ends & set(STORAGE)).pop()
    return ("pull-up " if "VDD" in ends else "pull-down ") + node


def load(folder):
    reports = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "leak.json"
        if not path.is_file():
            raise BenchError(f"{path} is missing (signoff sim signoff/tincup_cells.toml leak)")
        try:
            reports[corner] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BenchError(f"cannot read {path}: {error}") from None
        if len(reports[corner].get("cases", [])) != len(cases()):
            raise BenchError(f"{path} holds {len(reports[corner].get('cases', []))} cases, not {len(cases())}")
    return reports


def picoamps(value):
    return f"{value * 1e12:.3g}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule, ""])


def section(title, mark="~"):
    return [title, mark * len(title), ""]


def equation_4(case, vdd):
    """Equation 4 from the mean current of each term's devices in the storage halves, beside their sum.

    A storage device counts towards I_SN or I_SP where it is off with more than half the supply
    across it. The counts are returned so the caller can hold them to the equation's."""
    storage = [device for device in case["devices"] if not role(device["nets"]).startswith(("data", "search"))]
    groups = {term: [] for term in EQUATION_4}
    for device in storage:
        suffix = "" if device["model"].endswith("nmos") else "P"
        groups[("I_GOFF" if device["off"] else "I_GON") + suffix].append(device["gate"])
        if device["off"] and device["vds"] > vdd / 2:
            groups["I_SN" if not suffix else "I_SP"].append(device["channel"])
    counts = {term: len(values) for term, values in groups.items()}
    means = {term: sum(values) / len(values) if values else 0.0 for term, values in groups.items()}
    predicted = sum(EQUATION_4[term] * means[term] for term in EQUATION_4)
    simulated = sum(device["channel"] for device in storage if device["off"]) + sum(device["gate"] for device in storage)
    return counts, means, predicted, simulated


def device_terms(device):
    """The terms of the review that a device carries, besides I_J."""
    suffix = "" if device["model"].endswith("nmos") else "P"
    if device["off"]:
        return ("I_SN" if not suffix else "I_SP") + ", I_GOFF" + suffix
    return "I_GON" + suffix


def standby(report):
    """Mean supply current over the stored values of each bit-line bias, search lines low."""
    found = {}
    for bias in BIT_LINES:
        chosen = [case["supply"] for case in report["cases"] if case["bit_lines"] == bias and case["search"] == "off"]
        found[bias] = sum(chosen) / len(chosen)
    return found


def tables(reports, source):
    lines = [GENERATED.format(source=source), ""]
    for corner in TABLE_CORNERS:
        report = reports[corner]
        lines += section(f"Terms at {corner} ({report['vdd']:g} V, {report['temp']:g} C), pA")
        rows = [[case["state"], case["bit_lines"], case["search"], f"{case['ml']:g}", picoamps(case["supply"]),
                 *(picoamps(case["terms"][term]) for term in TERMS), f"{case['ratio']:.3f}"]
                for case in report["cases"]]
        lines.append(rst_table(["Stored", "BL", "SL", "ML V", "Supply", *TERMS, "Ratio"], rows))
        lines += section(f"Current from each source at {corner}, pA")
        rows = [[case["case"], *(picoamps(case["sources"][port]) for port in PORTS)] for case in report["cases"]]
        lines.append(rst_table(["Case", *PORTS], rows))

    lines += section("Fitted parameters")
    rows = []
    for corner in CORNERS:
        for item in reports[corner]["fits"]:
            rows.append([corner, f"{item['model']} {item['width']:g}/{item['length']:g}", f"{item['vto']:.4f}",
                         f"{item['slope']:.4f}", f"{item['body']:.4f}", f"{item['dibl']:.4f}", item["points"]])
    lines.append(rst_table(["Corner", "Device", "V_to V", "n'", "lambda'", "eta", "Points"], rows))

    lines += section("Fit ratio by corner")
    rows = [[corner, f"{reports[corner]['largest'][1]:.3f}", reports[corner]["largest"][0],
             f"{reports[corner]['least'][1]:.3f}", reports[corner]["least"][0]] for corner in CORNERS]
    lines.append(rst_table(["Corner", "Largest", "Case", "Least", "Case"], rows))

    for corner in TABLE_CORNERS:
        report = reports[corner]
        (case,) = [case for case in report["cases"] if case["case"] == MASK_CASE]
        counts, means, predicted, simulated = equation_4(case, report["vdd"])
        lines += section(f"Equation 4 for the mask state at {corner}")
        rows = [[term, EQUATION_4[term], counts[term], picoamps(means[term])] for term in EQUATION_4]
        lines.append(rst_table(["Term", "In equation 4", "Devices found", "Mean per device pA"], rows))
        lines += [f"Equation 4 gives {picoamps(predicted)} pA. The storage devices' channel and gate currents "
                  f"sum to {picoamps(simulated)} pA, and the whole bit draws {picoamps(case['supply'])} pA.", ""]

    report = reports["tt_hot"]
    (case,) = [case for case in report["cases"] if case["case"] == MASK_CASE]
    lines += section(f"Devices of {MASK_CASE} at tt_hot")
    rows = [[device["device"], role(device["nets"]), device_terms(device), f"{device['vgs']:.3f}",
             f"{device['vds']:.3f}", f"{device['vsb']:.3f}", picoamps(device["channel"]),
             picoamps(device["fitted"]) if device["off"] else "", picoamps(device["gate"]),
             picoamps(device["junction"])] for device in case["devices"]]
    lines.append(rst_table(["Device", "Role", "Terms", "V_GS", "V_DS", "V_SB", "Channel", "Fitted", "Gate",
                            "Junction"], rows))

    lines += section("Standby bit-line bias, search lines low, mean over stored values, pA")
    rows = [[bias, *(picoamps(standby(reports[corner])[bias]) for corner in TABLE_CORNERS)] for bias in BIT_LINES]
    lines.append(rst_table(["Bit lines", *TABLE_CORNERS], rows))
    return "\n".join(lines)


def scatter(reports):
    """Simulated against fitted channel current of the off devices, on log axes, as SVG.

    A device enters where its fitted current is at least SIGNIFICANT of its case's, because the
    devices with no voltage across them lie decades below and carry nothing of the sum."""
    points = [(device["fitted"], device["channel"], device["model"].endswith("nmos"))
              for report in reports.values() for case in report["cases"] for device in case["devices"]
              if device["off"] and device["fitted"] >= SIGNIFICANT * case["fitted"] and device["channel"] > 0]
    low = math.floor(math.log10(min(min(fitted, channel) for fitted, channel, _ in points)))
    high = math.ceil(math.log10(max(max(fitted, channel) for fitted, channel, _ in points)))
    size, margin = 480, 60

    def place(value, vertical):
        share = (math.log10(value) - low) / (high - low)
        return margin + (size * (1 - share) if vertical else size * share)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{size + 2 * margin}" height="{size + 2 * margin}" '
             'font-family="sans-serif" font-size="12">',
             f'<rect x="{margin}" y="{margin}" width="{size}" height="{size}" fill="none" stroke="black"/>']
    for decade in range(low, high + 1):
        x, y = place(10.0 ** decade, False), place(10.0 ** decade, True)
        parts += [f'<line x1="{x:.1f}" y1="{margin + size}" x2="{x:.1f}" y2="{margin + size + 5}" stroke="black"/>',
                  f'<text x="{x:.1f}" y="{margin + size + 18}" text-anchor="middle">1e{decade}</text>',
                  f'<line x1="{margin - 5}" y1="{y:.1f}" x2="{margin}" y2="{y:.1f}" stroke="black"/>',
                  f'<text x="{margin - 8}" y="{y + 4:.1f}" text-anchor="end">1e{decade}</text>']
    for factor, dash in ((1.0, ""), (2.0, ' stroke-dasharray="4 3"'), (0.5, ' stroke-dasharray="4 3"')):
        start, stop = 10.0 ** low, 10.0 ** high
        ends = [(value, value * factor) for value in (start, stop)]
        ends = [(fitted, min(max(channel, start), stop)) for fitted, channel in ends]
        parts.append(f'<line x1="{place(ends[0][0], False):.1f}" y1="{place(ends[0][1], True):.1f}" '
                     f'x2="{place(ends[1][0], False):.1f}" y2="{place(ends[1][1], True):.1f}" stroke="grey"{dash}/>')
    for fitted, channel, nmos in points:
        colour = "#1f5fa8" if nmos else "#c0392b"
        parts.append(f'<circle cx="{place(fitted, False):.1f}" cy="{place(channel, True):.1f}" r="2" '
                     f'fill="none" stroke="{colour}"/>')
    parts += [f'<text x="{margin + size / 2}" y="{size + 2 * margin - 12}" text-anchor="middle">'
              'fitted subthreshold current (A)</text>',
              f'<text x="16" y="{margin + size / 2}" text-anchor="middle" '
              f'transform="rotate(-90 16 {margin + size / 2})">simulated channel current (A)</text>',
              f'<text x="{margin + 10}" y="{margin + 18}" fill="#1f5fa8">sg13_lv_nmos</text>',
              f'<text x="{margin + 10}" y="{margin + 34}" fill="#c0392b">sg13_lv_pmos</text>',
              f'<text x="{margin + 10}" y="{margin + 50}" fill="grey">equal, and 2 and 0.5 times</text>',
              "</svg>"]
    return "\n".join(parts) + "\n"


def run_report(args):
    try:
        reports = load(args.source)
        text = tables(reports, args.source)
        picture = scatter(reports)
    except (BenchError, KeyError, ValueError) as error:
        sys.exit(f"leakage report: {error}")
    Path(args.tables).write_text(text)
    Path(args.plot).write_text("<!-- " + GENERATED.format(source=args.source)[3:] + " -->\n" + picture)
    print(f"wrote {args.tables} and {args.plot}")

def run_bench(_args):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                 "SIGNOFF_TEMP", "SIGNOFF_VDD", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        sys.exit(f"leakage bench: {', '.join(missing)} not set")
    try:
        report = bench(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except (BenchError, LeakageError, NetlistError) as error:
        sys.exit(f"leakage bench: {error}")
    (largest_case, largest), (least_case, least) = report["largest"], report["least"]
    print(f"largest ratio in {largest_case}, least in {least_case}")
    print(f"fit_ratio_max = {largest:.6g}")
    print(f"fit_ratio_min = {least:.6g}")
    print(f"lost_states = {sum(case['lost'] for case in report['cases'])}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the sign-off bench, run by signoff at each corner").set_defaults(run=run_bench)
    report = commands.add_parser("report", help="tables and plot for doc/leakage.rst from every corner's leak.json")
    report.add_argument("source", help="folder with a leak.json for each corner (CORNER/leak.json)")
    report.add_argument("--tables", default=str(ROOT / "doc" / "leakage_tables.rst"))
    report.add_argument("--plot", default=str(ROOT / "doc" / "leakage_fit.svg"))
    report.set_defaults(run=run_report)
    args = parser.parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    main()
