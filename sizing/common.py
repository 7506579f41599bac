import math
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tincup import floorplan, ngspice
from tincup.spice import NetlistError, cell_with_ports, extracted_devices, number, split_instance
from tincup.studycells import study_cells

SIZING = Path(__file__).resolve().parent
ROOT = SIZING.parent
BUILD = ROOT / "build" / "sizing"
PEX = ROOT / "build" / "pex"

CORNERS = {
    "tt": ("mos_tt", 1.20, 27),
    "ss_hot": ("mos_ss", 1.08, 125),
    "ss_cold": ("mos_ss", 1.08, -40),
    "ff_hot": ("mos_ff", 1.32, 125),
    "ff_cold": ("mos_ff", 1.32, -40),
    "sf_cold": ("mos_sf", 1.08, -40),
    "fs_hot": ("mos_fs", 1.08, 125),
    "tt_hot": ("mos_tt", 1.20, 125),
}

# CHOSEN SIZES (um)
COMPARE_WIDTH = 0.15
STORE = {"wax": 0.15, "lax": 0.13, "wpd": 0.2, "lpd": 0.13, "wpu": 0.15, "lpu": 0.13}
PERIPHERY = {"wpre": 0.5, "wsp": 0.15, "lsp": 0.13, "wsn": 0.15, "lsn": 0.5}
MIN_WIDTH = 0.15

# SHARED SETTINGS
SEED = 11
SAMPLES = 20
SNM_LIMIT = 60.0
END_GAP_MV = 5.0  # butterfly ends apart by more than this cannot be read
TIMEOUT = 600  # s per ngspice run

# OUTPUT PARSING
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*\.[\w.]+)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE_LIKE = re.compile(r"^\s*([A-Za-z_]\w*\.[\w.]*\s*=|(segment|cap|snm|write|retention|column|periphery|footer)\.)")
NOT_FINITE = {"nan", "inf", "infinity"}
ERROR = re.compile(r"^\s*error|error:", re.IGNORECASE)


class MeasurementError(Exception):
    pass


def parse(log):
    figures = {}
    for line in log.splitlines():
        if ERROR.search(line):
            raise MeasurementError(f"ngspice reported {line.strip()!r}")
        if not FIGURE_LIKE.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasurementError(f"cannot read the figure line {line.strip()!r}")
        name, text = match.groups()
        if text.lower().lstrip("+-") in NOT_FINITE:
            raise MeasurementError(f"{name} is not finite ({text})")
        if not NUMBER.fullmatch(text):
            raise MeasurementError(f"cannot read {text!r} as a number in {line.strip()!r}")
        value = float(text)
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({text})")
        if name in figures:
            raise MeasurementError(f"{name} is printed twice")
        figures[name] = value
    return figures


def simulate(folder, top, timeout=TIMEOUT):
    try:
        return ngspice.run(folder, top, timeout, "ngspice.log")
    except ngspice.SimulationError as error:
        raise MeasurementError(str(error)) from None


def um(value):
    return f"{value:.3f}u"


class Job:
    def __init__(self, name, deck, corner, params, seed=None, overrides=None, includes=None, files=None):
        self.name = name
        self.deck = deck
        self.corner = corner
        self.params = params
        self.seed = seed
        self.overrides = overrides or {}
        self.includes = [BUILD / "cells.spice", SIZING / "benchcells.spice"] if includes is None else includes
        self.files = files or {}
        self.figures = {}
        self.error = None

    def write(self):
        folder = BUILD / "runs" / self.name
        folder.mkdir(parents=True, exist_ok=True)
        ngspice.copy_spiceinit(folder)
        for name, text in self.files.items():
            (folder / name).write_text(text)
        section, vdd, temp = CORNERS[self.corner]
        if self.seed is not None:
            section += "_mismatch"
        here = Path(os.path.relpath(SIZING, folder))
        lines = [f"sizing {self.name}",
                 f".lib cornerMOSlv.lib {section}",
                 f".temp {temp}",
                 f".param vdd={vdd}"]
        lines += [f".param {key}={value}" for key, value in self.params.items()]
        lines += [f".include {os.path.relpath(path, folder)}" for path in self.includes]
        lines += [f".include {here / self.deck}"]
        # ngspice keeps the last definition of a parameter, so these replace
        # the bench's own defaults.
        lines += [f".param {key}={value}" for key, value in self.overrides.items()]
        lines += [".end"]
        (folder / "top.cir").write_text("\n".join(lines) + "\n")
        top = "top.cir"
        if self.seed is not None:
            # The seed must be set before the netlist is read, because the
            # kit draws its agauss deviations while parsing.
            driver = ["mismatch driver", ".control", f"setseed {self.seed}",
                      "source top.cir", ".endc", ".end"]
            (folder / "driver.cir").write_text("\n".join(driver) + "\n")
            top = "driver.cir"
        return folder, top

    def read(self, log):
        return parse(log)

    def run(self):
        folder, top = self.write()
        try:
            self.figures = self.read(simulate(folder, top))
            if not self.figures:
                raise MeasurementError("no figure printed")
            lost = {key: value for key, value in self.figures.items() if key.endswith("lost_states") and value != 0}
            if lost:
                raise MeasurementError(f"storage nodes left their rail: {lost}")
        except MeasurementError as error:
            self.error = f"{error}, see {folder / 'ngspice.log'}"
        return self

    def get(self, key):
        if key not in self.figures:
            raise MeasurementError(f"{self.name} printed no {key}")
        return self.figures[key]


def run_all(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(Job.run, jobs))
    failed = [job for job in done if job.error]
    for job in failed:
        print(f"{job.name}: {job.error}", file=sys.stderr)
    if failed:
        raise MeasurementError(f"{len(failed)} of {len(done)} runs failed")
    return done


def chosen_sizes():
    return {**STORE, "wcd": COMPARE_WIDTH, "wcs": COMPARE_WIDTH, "lcmp": 0.13}


def cells_text():
    """The bit, store and compare stack from their xschem netlist, with sizes as parameters."""
    schematic = ROOT / "build" / "schematic" / "tincup_bit.spice"
    if not schematic.is_file():
        raise MeasurementError(f"{schematic} is missing (make schematic)")
    try:
        return study_cells(schematic.read_text(), chosen_sizes())
    except NetlistError as error:
        raise MeasurementError(f"{schematic}: {error}") from None


def write_cells():
    text = cells_text()
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "cells.spice").write_text(text)


def store_params(store):
    return {key: um(value) for key, value in store.items()}


def compare_params(data_width, search_width):
    return {"wcd": um(data_width), "wcs": um(search_width), "lcmp": "0.13u"}


def segment_jobs(widths, corners, tag="w", data_scale=1.0, search_scale=1.0):
    jobs = []
    for width in widths:
        compare = compare_params(width * data_scale, width * search_scale)
        for corner in corners:
            base = {**compare, **store_params(STORE)}
            for key in (0, 1):
                params = {**base, **{k: um(v) for k, v in PERIPHERY.items()}, "key0": key}
                jobs.append(Job(f"segment_{tag}{width:.3f}_{corner}_key{key}",
                                "segment6.spice", corner, params))
            if tag == "w":
                for state, d1 in (("one", 1), ("x", 0)):
                    params = {**base, "d1": d1, "d2": 0}
                    jobs.append(Job(f"cap_{width:.3f}_{corner}_{state}",
                                    "segment6_cap.spice", corner, params))
    return jobs


def write_results(name, rows, open_ended=()):
    bad = [key for key, value in rows if not math.isfinite(value) and key not in open_ended]
    if bad:
        raise MeasurementError(f"{name}: {', '.join(bad)} not finite")
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"{name}.txt"
    path.write_text("".join(f"{key} = {value:.4g}\n" for key, value in rows))
    print(f"wrote {path.relative_to(ROOT)}")


def figure(jobs, name, key):
    for job in jobs:
        if job.name == name:
            return job.get(key)
    raise MeasurementError(f"no run named {name}")


def worse_key(jobs, stem, suffix="", key="segment.delay_ns"):
    return max(figure(jobs, f"{stem}_key{sense}{suffix}", key) for sense in (0, 1))


def cell_jobs(prefix, store, corners):
    jobs = []
    params = {**compare_params(COMPARE_WIDTH, COMPARE_WIDTH), **store_params(store)}
    for corner in corners:
        for deck in ("snm", "writetrip", "writetime"):
            jobs.append(Job(f"{prefix}_{deck}_{corner}", f"{deck}.spice", corner, params))
    return jobs


CELL_FIGURES = [("snm.hold_mv", "hold mV"), ("snm.read_mv", "read mV"),
                ("write.trip_mv", "trip mV"), ("write.time_ns", "write ns")]


def cell_table(done, prefix, corners, label):
    rows = []
    print(f"{label:>8} {'corner':>8} " + " ".join(f"{title:>9}" for _, title in CELL_FIGURES))
    for corner in corners:
        values = []
        for key, _ in CELL_FIGURES:
            deck = {"snm": "snm", "write": "writetrip" if "trip" in key else "writetime"}[key.split(".")[0]]
            value = figure(done, f"{prefix}_{deck}_{corner}", key)
            values.append(value)
            rows.append((f"{prefix}.{corner}.{key}", value))
        print(f"{label:>8} {corner:>8} " + " ".join(f"{value:9.3f}" for value in values))
    return rows


def spread(samples, order=("n", "min", "mean", "sigma", "max"), count=SAMPLES):
    if len(samples) != count:
        raise MeasurementError(f"{len(samples)} samples instead of {count}")
    stats = {"n": len(samples), "min": min(samples), "mean": statistics.mean(samples),
             "sigma": statistics.stdev(samples), "max": max(samples)}
    return [(key, stats[key]) for key in order]


# EXTRACTED COLUMN
WORDS = range(2)
BITS = range(6)
TILE_BITS = len(WORDS) * len(BITS)
TILE_PORTS = ([f"{line}_{bit}" for bit in BITS for line in ("BL1", "BL1B", "BL2", "BL2B")]
              + [f"SL{bit}" for bit in BITS] + [f"SLB{bit}" for bit in BITS]
              + ["WL0", "WL1", "ML0", "ML1", "VGND0", "VGND1", "VDD", "VSS"])
BIT_PORTS = ["BL1", "BL1B", "BL2", "BL2B", "WL", "SL", "SLB", "ML", "VDD", "VGND", "VSS"]
STORAGE_NODES = ("D1", "D1B", "D2", "D2B")
MIDDLE_NODES = ("xcompare_NA", "xcompare_NB")
ENERGY_CORNER = "tt"
DELAY_KEYS = (1, 0, 1, 0, 1)  # bits 1 to 5
DELAY_WINDOW_NS = 2.0
AGREEMENT = 0.20


def spice_value(text):
    try:
        return number(text)
    except NetlistError as error:
        raise MeasurementError(str(error)) from None


def key_bits(key):
    """Key bits by bit number from a key written bit 5 first."""
    if not re.fullmatch(r"[01]{6}", key):
        raise MeasurementError(f"a key is six bits of 0 and 1, not {key!r}")
    return [int(key[-1 - bit]) for bit in BITS]


def read_cell(text, name, ports):
    try:
        return cell_with_ports(text, name, ports)
    except NetlistError as error:
        raise MeasurementError(str(error)) from None


def read_extracted(text, name, ports):
    """Kit devices as (name, nets, model, parameters) and capacitors as (name, net, net, farads)."""
    try:
        return extracted_devices(text, name, ports)
    except NetlistError as error:
        raise MeasurementError(str(error)) from None


class Tile:
    def __init__(self, text):
        cell, self.devices, self.capacitors = read_extracted(text, "tincup_tile", TILE_PORTS)
        self.ports = cell.ports
        nets = {net for _, terminals, _, _ in self.devices for net in terminals}
        nets |= {net for _, first, second, _ in self.capacitors for net in (first, second)}
        probed = [f"XW{word}B{bit}_{node}".upper() for word in WORDS for bit in BITS
                  for node in STORAGE_NODES + MIDDLE_NODES]
        missing = [net for net in probed + ["ML0", "ML1"] if net not in nets]
        if missing:
            raise MeasurementError(f"the tile has no net {', '.join(missing[:4])}"
                                   + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))

    def wire(self, net):
        """Sum of the extracted capacitors on a net, in F."""
        net = net.upper()
        values = [value for _, first, second, value in self.capacitors
                  if net in (first, second) and first != second]
        if not values:
            raise MeasurementError(f"the tile has no capacitor on {net}")
        return sum(values)

    def coupling(self, nets):
        """Sum of the capacitors between any two of the given nets, in F."""
        nets = {net.upper() for net in nets}
        return sum(value for _, first, second, value in self.capacitors
                   if first in nets and second in nets and first != second)

    def compare_devices(self):
        middle = tuple(f"_{node}".upper() for node in MIDDLE_NODES)
        found = [name for name, (drain, _, source, _), _, _ in self.devices
                 if drain.endswith(middle) or source.endswith(middle)]
        expected = 4 * len(WORDS) * len(BITS)
        if len(found) != expected:
            raise MeasurementError(f"the tile has {len(found)} compare devices, not {expected}")
        return set(found)

    def compare_size(self):
        compare = self.compare_devices()
        sizes = {(round(spice_value(params["w"]) * 1e6, 4), int(spice_value(params.get("ng", "1"))))
                 for name, _, _, params in self.devices if name in compare}
        if len(sizes) != 1:
            raise MeasurementError(f"the compare devices are not alike: {sorted(sizes)}")
        return sizes.pop()

    def text(self, capacitors=True, compare=None):
        """The tile as a netlist, without its capacitors or with other compare devices."""
        changed = self.compare_devices() if compare else set()
        lines = [f".subckt tincup_tile {' '.join(self.ports)}"]
        for name, nets, model, params in self.devices:
            if name in changed:
                width, fingers = compare
                params = {**params, "w": f"{width * 1e-6:.4g}", "ng": str(fingers)}
            lines.append(" ".join([name, *nets, model, *(f"{key}={value}" for key, value in params.items())]))
        if capacitors:
            lines += [f"{name} {first} {second} {value:.6g}" for name, first, second, value in self.capacitors]
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def standin_tile(bit_text):
    """Twelve extracted bits, flattened into a tincup_tile with the real tile's ports and net names."""
    bit = read_cell(bit_text, "tincup_bit", BIT_PORTS)
    lines = [f".subckt tincup_tile {' '.join(TILE_PORTS)}"]
    for word in WORDS:
        for position in BITS:
            instance = f"xw{word}b{position}"
            ports = dict(zip((port.upper() for port in bit.ports),
                             [f"BL1_{position}", f"BL1B_{position}", f"BL2_{position}", f"BL2B_{position}",
                              f"WL{word}", f"SL{position}", f"SLB{position}", f"ML{word}", "VDD",
                              f"VGND{word}", "VSS"]))

            def net(name):
                return ports.get(name.upper(), f"{instance}_{name}")

            for line in bit.lines:
                words = line.split()
                kind = words[0][0].upper()
                if kind == "X":
                    nets, model, _ = split_instance(words[1:])
                    rest = words[1 + len(nets) + 1:]
                    lines.append(" ".join([f"{words[0]}_{instance}", *map(net, nets), model, *rest]))
                elif kind == "C" and len(words) == 4:
                    lines.append(f"{words[0]}_{instance} {net(words[1])} {net(words[2])} {words[3]}")
                else:
                    raise MeasurementError(f"cannot place '{line}' of the extracted bit")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def column_netlist():
    """The extracted tile, or a stand-in built from the extracted bit while the tile does not exist."""
    tile = PEX / "tincup_tile.spice"
    if tile.is_file():
        return tile, False
    bit = PEX / "tincup_bit.spice"
    if not bit.is_file():
        raise MeasurementError(f"neither {tile} nor {bit} exists, so the column cannot be simulated (make pex)")
    standin = BUILD / "column" / "tincup_tile.standin.spice"
    standin.parent.mkdir(parents=True, exist_ok=True)
    standin.write_text(standin_tile(bit.read_text()))
    return standin, True


def stored_params(stored):
    levels = {0: (0, 1), 1: (1, 0), "X": (0, 0)}
    params = {}
    for word in WORDS:
        for bit in BITS:
            params[f"d1_w{word}b{bit}"], params[f"d2_w{word}b{bit}"] = levels[stored[word][bit]]
    return params


def delay_pattern(sense):
    """Word 0 misses in bit 0 only, and word 1 matches. Bits 1 to 4 have a data device on, bit 5 holds X."""
    keys = [sense, *DELAY_KEYS]
    matching = [*DELAY_KEYS[:4], "X"]
    return keys, [[1 - sense, *matching], [sense, *matching]]


def energy_pattern(key):
    keys = key_bits(key)
    missing = [1 - value for value in keys]
    return keys, [missing, missing]


def agreement(simulated, hand):
    if hand <= 0:
        raise MeasurementError(f"the hand figure is {hand:.4g}, not a capacitance")
    return simulated / hand


def worst(values):
    """Name and value of the largest entry."""
    if not values:
        raise MeasurementError("nothing to take the worst of")
    name = max(values, key=values.get)
    return name, values[name]


def require(job, key, expected):
    value = job.get(key)
    if value != expected:
        raise MeasurementError(f"{job.name} printed {key} = {value:g}, not {expected:g}")
    return value


# MATCH-LINE PERIPHERY AND SEARCH-LINE DRIVER
ROLES = ("precharge", "keeper", "sense_p", "sense_n", "driver_n", "driver_p", "nand_n", "nand_p",
         "inverter_n", "inverter_p")
PERIPHERY_CELLS = {
    "tincup_precharge": (["ML", "PREB", "MISS", "VDD", "VSS"], "periphery_precharge.spice"),
    "tincup_sldriver": (["EVAL", "SK", "SM", "SL", "SLB", "VDD", "VSS"], "periphery_sldriver.spice"),
}
CELL_ROLES = {"tincup_precharge": ROLES[:4], "tincup_sldriver": ROLES[4:]}
# Devices of each driver role by model, each of the role's size in SIZES
DRIVER_GROUPS = {"sg13_lv_pmos": {"inverter_p": 2, "nand_p": 6, "driver_p": 2},
                 "sg13_lv_nmos": {"inverter_n": 2, "nand_n": 6, "driver_n": 2}}
MISS_LOAD_F = 1e-15  # match-gate input and MISS wire
SIZE_MATCH = 0.01

# LEAKAGE AND RETENTION
LEAKAGE_CORNER = "tt_hot"
LEAKAGE_STATES = ["0", "1", "X"]
HOLD_GAIN = "1m"
HOLDING_LIMIT_PA = 1.0
RETENTION_LIMIT_PCT = 50.0

# PERIPHERY AND FOOTER RUNS
NOT_RUN = re.compile(r"no such variable|is not available|cannot evaluate", re.IGNORECASE)


def read_counted(log, count):
    """Figures of a log that holds no warning of a vector that was never made, and prints count."""
    for line in log.splitlines():
        if NOT_RUN.search(line):
            raise MeasurementError(f"ngspice could not evaluate: {line.strip()!r}")
    figures = parse(log)
    if count not in figures:
        raise MeasurementError(f"printed no {count}")
    return figures


def role_sizes(roles, overrides=None):
    """Width and length in um of each role, from tincup.floorplan.SIZES and any overrides in nm."""
    table = {**floorplan.SIZES, **(overrides or {})}
    missing = [role for role in roles if role not in table]
    if missing:
        raise MeasurementError(f"tincup.floorplan.SIZES has no {', '.join(missing)}")
    sizes = {}
    for role in roles:
        try:
            width, length = table[role]
        except (TypeError, ValueError):
            raise MeasurementError(f"SIZES[{role!r}] is not a (width, length) pair") from None
        if width < 150 or length < 130:
            raise MeasurementError(f"SIZES[{role!r}] = {table[role]} is below the kit's 0.15/0.13 um")
        sizes[role] = (width / 1000, length / 1000)
    return sizes


def periphery_sizes(overrides=None):
    return role_sizes(ROLES, overrides)


class Cell:
    """The devices and capacitors of one extracted periphery cell."""

    def __init__(self, text, name, ports):
        _, devices, capacitors = read_extracted(text, name, ports)
        self.text = text
        self.name = name
        self.devices = [(device, nets, model, *(spice_value(params.get(key, "0")) * 1e6 for key in ("w", "l")))
                        for device, nets, model, params in devices]
        self.capacitors = [(first, second, value) for _, first, second, value in capacitors]

    def role(self, model, gate, ends):
        """Name, width and length of the devices of one model with this gate between these nets."""
        found = [(name, width, length) for name, (drain, g, source, _), kind, width, length in self.devices
                 if kind == model and g == gate and {drain, source} == set(ends)]
        if not found:
            raise MeasurementError(f"{self.name} has no {model} gated by {gate} between {' and '.join(ends)}")
        return found

    def roles(self):
        """Role of every device by name."""
        found = {}
        for name, nets, model, _, _ in self.devices:
            role = (precharge_role if self.name == "tincup_precharge" else driver_role)(nets, model)
            if role is None:
                raise MeasurementError(f"{self.name}: {name} ({model} on {' '.join(nets)}) has no role")
            found[name] = role
        return found

    def wire(self, net):
        return sum(value for first, second, value in self.capacitors if net in (first, second) and first != second)

    def resized(self, sizes, changes):
        """The netlist with the devices of each changed role scaled to its new size.

        Parallel fingers (same role, gate and channel nets) share the new width. Where a finger would
        fall below the kit's minimum width, fingers are dropped and the rest keep their junctions. The
        junction areas scale with the finger width, and the perimeters and the wire stay as drawn."""
        roles = self.roles()
        groups = {}
        for name, (drain, gate, source, _), _, width, _ in self.devices:
            if roles[name] in changes:
                groups.setdefault((roles[name], gate, frozenset((drain, source))), []).append((name, width))
        edits = {}
        for (role, _, _), fingers in groups.items():
            width, length = (value / 1000 for value in changes[role])
            count = max(1, min(len(fingers), int(width / MIN_WIDTH + 1e-6)))
            for index, (name, drawn) in enumerate(fingers):
                edits[name] = (width / count / drawn, length) if index < count else None
        lines = []
        for line in self.text.splitlines():
            words = line.split()
            if words and words[0] in edits:
                if edits[words[0]] is None:
                    continue
                scale, length = edits[words[0]]
                line = " ".join(resized_parameter(word, scale, length) for word in words)
            lines.append(line)
        return "\n".join(lines) + "\n"

    def eval_at_output(self):
        """The cell with EVAL moved to the NMOS next to the output in both NAND stacks, gates swapped."""
        roles = self.roles()
        stack = {name: nets for name, nets, _, _, _ in self.devices if roles[name] == "nand_n"}
        gates = {}
        for output in ("TRUEB", "COMPB"):
            chain, net = [], output
            while net != "VSS":
                found = [name for name, (drain, _, source, _) in stack.items()
                         if net in (drain, source) and name not in chain]
                if len(found) != 1:
                    raise MeasurementError(f"{self.name}: the NAND stack below {output} is not a chain at {net}")
                chain.append(found[0])
                drain, _, source, _ = stack[found[0]]
                net = source if drain == net else drain
            evaluate = [name for name in chain if stack[name][1] == "EVAL"]
            if len(evaluate) != 1:
                raise MeasurementError(f"{self.name}: the NAND stack below {output} has no single EVAL device")
            gates[chain[0]], gates[evaluate[0]] = "EVAL", stack[chain[0]][1]
        lines = []
        for line in self.text.splitlines():
            words = line.split()
            if words and words[0] in gates:
                words[2] = gates[words[0]]
                line = " ".join(words)
            lines.append(line)
        return Cell("\n".join(lines) + "\n", self.name, PERIPHERY_CELLS[self.name][0])


def resized_parameter(word, scale, length):
    if "=" not in word:
        return word
    key, _, value = word.partition("=")
    key = key.lower()
    if key in ("w", "as", "ad"):
        return f"{key}={spice_value(value) * scale:.6g}"
    if key == "l":
        return f"l={length * 1e-6:.6g}"
    return word


PRECHARGE_ROLES = {"precharge": ("sg13_lv_pmos", "PREB", ("ML", "VDD")),
                   "keeper": ("sg13_lv_pmos", "MISS", ("ML", "VDD")),
                   "sense_p": ("sg13_lv_pmos", "ML", ("MISS", "VDD")),
                   "sense_n": ("sg13_lv_nmos", "ML", ("MISS", "VSS"))}


def precharge_role(nets, model):
    drain, gate, source, _ = nets
    for role, (kind, control, ends) in PRECHARGE_ROLES.items():
        if kind == model and gate == control and {drain, source} == set(ends):
            return role
    return None


def driver_role(nets, model):
    """Role of a driver device: its gate and channel nets tell the output stage, the NAND and the inverters."""
    drain, gate, source, _ = nets
    side = {"sg13_lv_pmos": "p", "sg13_lv_nmos": "n"}[model]
    if gate in ("TRUEB", "COMPB"):
        return f"driver_{side}"
    if gate in ("SK", "SM") and {drain, source} & {"SKB", "SMB"}:
        return f"inverter_{side}"
    if gate in ("EVAL", "SK", "SKB", "SMB"):
        return f"nand_{side}"
    return None


def check_precharge(cell, sizes):
    for role, (model, gate, ends) in PRECHARGE_ROLES.items():
        found = cell.role(model, gate, ends)
        width = sum(width for _, width, _ in found)
        lengths = {round(length, 4) for _, _, length in found}
        expected = sizes[role]
        if len(lengths) != 1 or not math.isclose(width, expected[0], rel_tol=SIZE_MATCH) \
                or not math.isclose(lengths.pop(), expected[1], rel_tol=SIZE_MATCH):
            raise MeasurementError(f"{cell.name}: the {role} is {width:.3f} um wide in {len(found)} devices, "
                                   f"not {expected[0]:.3f}/{expected[1]:.3f} um as in SIZES (make pex)")


def check_driver(cell, sizes):
    roles = cell.roles()
    for group in DRIVER_GROUPS.values():
        for role, count in group.items():
            found = [(width, length) for name, _, _, width, length in cell.devices if roles[name] == role]
            width = sum(width for width, _ in found)
            lengths = {round(length, 4) for _, length in found}
            expected = sizes[role]
            if len(lengths) != 1 or not math.isclose(width, count * expected[0], rel_tol=SIZE_MATCH) \
                    or not math.isclose(lengths.pop(), expected[1], rel_tol=SIZE_MATCH):
                raise MeasurementError(f"{cell.name}: the {count} devices of {role} are {width:.3f} um wide in "
                                       f"{len(found)} fingers, not those of SIZES, {count} of "
                                       f"{expected[0]:.3f}/{expected[1]:.3f} um (make pex)")


def periphery_netlists(drawn, sizes, folder):
    """Netlist of each periphery cell and its extraction, or None where the schematic-level copy is used.

    The extraction must carry the drawn sizes of SIZES. A role given another size on the command line
    is resized in a copy of the extraction, with the wire as drawn."""
    chosen = {}
    for name, (ports, standin) in PERIPHERY_CELLS.items():
        path = PEX / f"{name}.spice"
        if not path.is_file():
            chosen[name] = (SIZING / standin, None, False)
            continue
        cell = Cell(path.read_text(), name, ports)
        (check_precharge if name == "tincup_precharge" else check_driver)(cell, drawn)
        changes = {role: tuple(round(value * 1000) for value in sizes[role]) for role in CELL_ROLES[name]
                   if sizes[role] != drawn[role]}
        if changes:
            path = folder / f"{name}.sized.spice"
            path.write_text(cell.resized(drawn, changes))
            cell = Cell(path.read_text(), name, ports)
        chosen[name] = (path, cell, bool(changes))
    return chosen


def pattern_params(keys, stored):
    return {**{f"k{bit}": keys[bit] for bit in BITS}, **stored_params(stored)}


def uniform_pattern(state):
    value = {"0": 0, "1": 1, "X": "X"}[state]
    return [[value] * len(BITS) for _ in WORDS]
