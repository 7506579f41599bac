#!/usr/bin/env python3
import argparse
import math
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SIZING = Path(__file__).resolve().parent
ROOT = SIZING.parent
BUILD = ROOT / "build" / "sizing"
PEX = ROOT / "build" / "pex"

sys.path.insert(0, str(ROOT))
from tincup import floorplan, ngspice  # noqa: E402
from tincup.spice import NetlistError, cell_with_ports, extracted_devices, number, split_instance  # noqa: E402
from tincup.studycells import study_cells  # noqa: E402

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

# STUDY SETTINGS
WIDTHS = [0.15, 0.3, 0.45, 0.6]
SEGMENT_CORNERS = ["ss_cold", "sf_cold", "ff_hot", "tt"]
HALVED_CORNERS = ["ss_cold", "sf_cold"]
HALVED_REFERENCE = 0.3
STORE_CANDIDATES = {
    "a": {"wax": 0.15, "lax": 0.13, "wpd": 0.2, "lpd": 0.13, "wpu": 0.15, "lpu": 0.13},
    "b": {"wax": 0.2, "lax": 0.13, "wpd": 0.3, "lpd": 0.13, "wpu": 0.15, "lpu": 0.13},
    "c": {"wax": 0.15, "lax": 0.13, "wpd": 0.3, "lpd": 0.13, "wpu": 0.15, "lpu": 0.13},
    "d": {"wax": 0.2, "lax": 0.13, "wpd": 0.4, "lpd": 0.13, "wpu": 0.15, "lpu": 0.13},
    "e": {"wax": 0.2, "lax": 0.13, "wpd": 0.3, "lpd": 0.13, "wpu": 0.15, "lpu": 0.26},
}
STORE_CORNERS = ["ss_cold", "sf_cold", "ff_cold", "fs_hot"]
SEED = 11
SAMPLES = 20
MISMATCH = [("snm_mc", "ff_cold"), ("snm_mc", "fs_hot"), ("writetime_mc", "sf_cold"),
            ("writetime_mc", "ss_cold")]
TRIP_MISMATCH = ["sf_cold"]
RETENTION_CORNERS = ["ss_cold", "sf_cold", "ss_hot", "fs_hot"]
RETENTION_LEVELS = [0.0, 0.3, 0.5, 0.6, 0.7]
RETENTION_MISMATCH = {"corners": ["ss_cold", "sf_cold"], "vgnd": 0.6, "seed": SEED}
SEARCH_MISMATCH = {"corners": ["ss_cold", "sf_cold"], "seeds": range(12, 12 + SAMPLES),
                   "tstop": "2.0n"}
SNM_LIMIT = 60.0
END_GAP_MV = 5.0  # butterfly ends apart by more than this cannot be read
TIMEOUT = 600  # s per ngspice run

# OUTPUT PARSING
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*\.[\w.]+)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE_LIKE = re.compile(r"^\s*([A-Za-z_]\w*\.[\w.]*\s*=|(segment|cap|snm|write|retention|column|periphery|footer)\.)")
NOT_FINITE = {"nan", "inf", "infinity"}
SAMPLE = re.compile(r"\.s\d+$")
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


def study_segment(args):
    widths = args.width or WIDTHS
    corners = args.corner or SEGMENT_CORNERS
    done = run_all(segment_jobs(widths, corners), args.jobs)
    rows = []
    print(f"{'width':>6} {'corner':>8} {'delay ns':>9} {'C_ML fF':>8} {'C_ML X':>7} "
          f"{'C_SL fF':>8} {'E_ML fJ':>8} {'lost':>5}")
    for width in widths:
        for corner in corners:
            stem = f"{width:.3f}_{corner}"
            delays = [figure(done, f"segment_w{stem}_key{k}", "segment.delay_ns") for k in (0, 1)]
            delay = worse_key(done, f"segment_w{stem}")
            lost = sum(figure(done, f"segment_w{stem}_key{k}", "segment.lost_states") for k in (0, 1))
            lost += sum(figure(done, f"cap_{stem}_{s}", "cap.lost_states") for s in ("one", "x"))
            cml = figure(done, f"cap_{stem}_one", "cap.ml_ff_per_bit")
            cmlx = figure(done, f"cap_{stem}_x", "cap.ml_ff_per_bit")
            csl = figure(done, f"cap_{stem}_one", "cap.sl_ff_per_bit")
            energy = figure(done, f"cap_{stem}_one", "cap.ml_energy_fj_per_bit")
            prefix = f"segment.w{width:.2f}.{corner}"
            rows += [(f"{prefix}.delay_pair_a_ns", delays[0]),
                     (f"{prefix}.delay_pair_b_ns", delays[1]),
                     (f"{prefix}.delay_ns", delay),
                     (f"{prefix}.cml_ff_per_bit", cml),
                     (f"{prefix}.cml_x_ff_per_bit", cmlx),
                     (f"{prefix}.csl_ff_per_bit", csl),
                     (f"{prefix}.eml_fj_per_bit", energy),
                     (f"{prefix}.lost_states", lost)]
            print(f"{width:6.2f} {corner:>8} {delay:9.3f} {cml:8.3f} {cmlx:7.3f} "
                  f"{csl:8.3f} {energy:8.3f} {lost:5.0f}")
    write_results("segment", rows)


def study_halved(args):
    # The drawable reference width shows what the halving does where it can
    # be drawn.
    widths = sorted({COMPARE_WIDTH, HALVED_REFERENCE})
    cases = [("both", 0.5, 0.5), ("search", 1.0, 0.5), ("data", 0.5, 1.0)]
    jobs = []
    for width in widths:
        jobs += segment_jobs([width], HALVED_CORNERS, tag="clean")
        for case, data_scale, search_scale in cases:
            jobs += segment_jobs([width], HALVED_CORNERS, tag=case, data_scale=data_scale,
                                 search_scale=search_scale)
    done = run_all(jobs, args.jobs)
    rows = []
    print(f"{'width':>6} {'halved':>7} {'drawn':>5} {'case':>7} {'corner':>8} {'delay ns':>9} {'change %':>9}")
    for width in widths:
        drawable = width / 2 >= MIN_WIDTH - 1e-9
        rows.append((f"halved.w{width:.2f}.drawable", float(drawable)))
        for corner in HALVED_CORNERS:
            def worst(tag):
                return worse_key(done, f"segment_{tag}{width:.3f}_{corner}")
            clean = worst("clean")
            rows.append((f"halved.w{width:.2f}.{corner}.clean_delay_ns", clean))
            print(f"{width:6.2f} {'':>7} {'':>5} {'clean':>7} {corner:>8} {clean:9.3f}")
            for case, _, _ in cases:
                delay = worst(case)
                change = 100 * (delay / clean - 1)
                rows += [(f"halved.w{width:.2f}.{corner}.{case}_delay_ns", delay),
                         (f"halved.w{width:.2f}.{corner}.{case}_change_pct", change)]
                print(f"{width:6.2f} {width / 2:7.3f} {'yes' if drawable else 'no':>5} "
                      f"{case:>7} {corner:>8} {delay:9.3f} {change:9.1f}")
    write_results("halved", rows)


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


def study_cell(args):
    corners = args.corner or list(CORNERS)
    done = run_all(cell_jobs("cell", STORE, corners), args.jobs)
    rows = cell_table(done, "cell", corners, "chosen")
    write_results("cell", rows)


def study_storage(args):
    corners = args.corner or STORE_CORNERS
    jobs = []
    for name, store in STORE_CANDIDATES.items():
        jobs += cell_jobs(f"store_{name}", store, corners)
    done = run_all(jobs, args.jobs)
    rows = []
    for name, store in STORE_CANDIDATES.items():
        print(f"candidate {name}: " + " ".join(f"{k}={v}" for k, v in store.items()))
        rows += cell_table(done, f"store_{name}", corners, name)
    write_results("storage", rows)


def study_mismatch(args):
    params = {**compare_params(COMPARE_WIDTH, COMPARE_WIDTH), **store_params(STORE)}
    jobs = [Job(f"mc_{deck}_{corner}", f"{deck}.spice", corner, params, seed=SEED)
            for deck, corner in MISMATCH]
    # One cell a run for the write trip. With many cells in one sweep, the
    # source stepping that follows a flip resets every other cell too.
    trips = [Job(f"mc_writetrip_{corner}_s{sample}", "writetrip.spice", corner, params,
                 seed=SEED + sample)
             for corner in TRIP_MISMATCH for sample in range(1, SAMPLES + 1)]
    done = run_all(jobs + trips, args.jobs)
    for corner in TRIP_MISMATCH:
        merged = Job(f"mc_writetrip_{corner}", "writetrip.spice", corner, params)
        for job in done:
            if job.name.startswith(merged.name + "_s"):
                sample = job.name.rsplit("_s", 1)[1]
                merged.figures[f"write.trip_mv.s{sample}"] = job.get("write.trip_mv")
        done = [job for job in done if job not in trips] + [merged]
    rows = [("mismatch.seed", SEED)]
    print(f"{'figure':>16} {'corner':>8} {'n':>3} {'mean':>8} {'sigma':>7} {'min':>8} {'max':>8}")
    for job in done:
        names = sorted({SAMPLE.sub("", key) for key in job.figures if SAMPLE.search(key)})
        if not names:
            raise MeasurementError(f"{job.name} printed no samples")
        for name in names:
            samples = [v for k, v in job.figures.items() if re.fullmatch(re.escape(name) + r"\.s\d+", k)]
            stats = spread(samples, order=("n", "mean", "sigma", "min", "max"))
            rows += [(f"mismatch.{job.corner}.{name}.{key}", value) for key, value in stats]
            print(f"{name:>16} {job.corner:>8} {len(samples):3d} " +
                  " ".join(f"{value:8.3f}" for _, value in stats[1:]))
    write_results("mismatch", rows)


def spread(samples, order=("n", "min", "mean", "sigma", "max"), count=SAMPLES):
    if len(samples) != count:
        raise MeasurementError(f"{len(samples)} samples instead of {count}")
    stats = {"n": len(samples), "min": min(samples), "mean": statistics.mean(samples),
             "sigma": statistics.stdev(samples), "max": max(samples)}
    return [(key, stats[key]) for key in order]


def readable(grid, gaps):
    if set(grid) != set(gaps):
        raise MeasurementError("hold SNM and curve ends are printed at different levels")
    kept = {}
    for level in sorted(grid):
        if gaps[level] > END_GAP_MV:
            break
        kept[level] = grid[level]
    if not kept:
        raise MeasurementError("the curve ends part at the lowest level")
    return kept


def retention_limit(grid):
    points = sorted(grid.items())
    if points[0][1] < SNM_LIMIT:
        raise MeasurementError(f"hold SNM is below {SNM_LIMIT:g} mV at the lowest level")
    for (low, low_snm), (high, high_snm) in zip(points, points[1:]):
        if high_snm < SNM_LIMIT <= low_snm:
            return low + (high - low) * (low_snm - SNM_LIMIT) / (low_snm - high_snm)
    # NaN marks a crossing beyond the readable levels, which the notes give
    # as "above" the readable top.
    return math.nan


def study_review(args):
    store = {**compare_params(COMPARE_WIDTH, COMPARE_WIDTH), **store_params(STORE)}
    segment = {**store, **{k: um(v) for k, v in PERIPHERY.items()}}
    window = {"tstop": SEARCH_MISMATCH["tstop"]}

    # SEARCH DELAY
    # Both key senses of a sample share its seed. The two decks differ only
    # in source levels, so they draw the same deviations.
    jobs = []
    for corner in SEARCH_MISMATCH["corners"]:
        for key in (0, 1):
            params = {**segment, "key0": key}
            jobs.append(Job(f"review_search_{corner}_key{key}", "segment6.spice", corner,
                            params, overrides=window))
            jobs += [Job(f"review_search_{corner}_key{key}_s{seed}", "segment6.spice", corner,
                         params, seed=seed, overrides=window)
                     for seed in SEARCH_MISMATCH["seeds"]]

    # RETENTION HOLD SNM
    jobs += [Job(f"review_retention_{corner}", "snm_ret.spice", corner, store)
             for corner in RETENTION_CORNERS]
    vgnd = RETENTION_MISMATCH["vgnd"]
    jobs += [Job(f"review_retention_mc_{corner}", "snm_ret_mc.spice", corner,
                 {**store, "vgnd": vgnd}, seed=RETENTION_MISMATCH["seed"])
             for corner in RETENTION_MISMATCH["corners"]]

    done = run_all(jobs, args.jobs)
    rows = [("review.snm_limit_mv", SNM_LIMIT)]

    print(f"{'corner':>8} " + " ".join(f"{f'{level:.1f} V':>7}" for level in RETENTION_LEVELS)
          + f" {'limit V':>8}")
    for corner in RETENTION_CORNERS:
        job = next(job for job in done if job.name == f"review_retention_{corner}")
        def levels(name):
            return {int(key.rsplit(".v", 1)[1]) / 1e3: value
                    for key, value in job.figures.items() if key.startswith(f"retention.{name}.v")}
        grid = readable(levels("hold_mv"), levels("end_mv"))
        top = max(grid)
        missing = [level for level in RETENTION_LEVELS if level not in grid]
        if missing:
            raise MeasurementError(f"{job.name} cannot read the lobe at VGND {missing} V")

        values = [grid[level] for level in RETENTION_LEVELS]
        limit = retention_limit(grid)
        rows += [(f"review.retention.{corner}.hold_mv.v{1e3 * level:.0f}", value)
                 for level, value in zip(RETENTION_LEVELS, values)]
        rows += [(f"review.retention.{corner}.limit_vgnd_v", limit),
                 (f"review.retention.{corner}.readable_top_v", top),
                 (f"review.retention.{corner}.readable_top_hold_mv", grid[top])]
        print(f"{corner:>8} " + " ".join(f"{value:7.1f}" for value in values) +
              f" {limit:8.3f}  readable to {top:.2f} V ({grid[top]:.1f} mV)")

    print(f"{'corner':>8} {'figure':>16} {'n':>3} {'min':>8} {'mean':>8} {'sigma':>7} {'max':>8}")
    rows += [("review.retention_mc.seed", RETENTION_MISMATCH["seed"]),
             ("review.retention_mc.vgnd_v", vgnd)]
    for corner in RETENTION_MISMATCH["corners"]:
        job = next(job for job in done if job.name == f"review_retention_mc_{corner}")
        samples = [value for key, value in job.figures.items()
                   if key.startswith("retention.hold_mv.s")]
        stats = spread(samples)
        rows += [(f"review.retention_mc.{corner}.hold_mv.{key}", value) for key, value in stats]
        ends = job.get("retention.end_mv.max")
        if ends > END_GAP_MV:
            raise MeasurementError(f"{job.name}: the curve ends part by {ends:.1f} mV, so a lobe cannot be read")
        rows += [(f"review.retention_mc.{corner}.end_mv_max", ends)]
        print(f"{corner:>8} {'hold mV':>16} " + " ".join(f"{value:8.3f}" for _, value in stats))

    rows += [("review.search.window_ns", float(SEARCH_MISMATCH["tstop"].rstrip("n")) - 1.2)]
    for corner in SEARCH_MISMATCH["corners"]:
        stem = f"review_search_{corner}"
        nominal = worse_key(done, stem)
        samples = [worse_key(done, stem, suffix=f"_s{seed}") for seed in SEARCH_MISMATCH["seeds"]]
        lost = sum(job.get("segment.lost_states") for job in done
                   if job.name.startswith(f"{stem}_"))
        rows += [(f"review.search.{corner}.nominal_delay_ns", nominal)]
        rows += [(f"review.search.{corner}.delay_ns.{key}", value) for key, value in spread(samples)]
        rows += [(f"review.search.{corner}.lost_states", lost)]
        print(f"{corner:>8} {'delay ns':>16} " +
              " ".join(f"{value:8.3f}" for _, value in spread(samples)) + f"  nominal {nominal:.3f}")

    write_results("review", rows, open_ended={f"review.retention.{corner}.limit_vgnd_v"
                                              for corner in RETENTION_CORNERS})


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
COLUMN_DELAY_CORNERS = ["ss_cold", "sf_cold", "tt"]
COLUMN_HALVED_CORNERS = ["ss_cold", "sf_cold"]
COLUMN_KICK_CORNERS = ["ff_cold", "sf_cold", "fs_hot"]
ENERGY_CORNER = "tt"
ENERGY_KEYS = ["111111", "000000", "101010", "010101"]  # bit 5 first
DELAY_KEYS = (1, 0, 1, 0, 1)  # bits 1 to 5
DELAY_WINDOW_NS = 2.0
AGREEMENT = 0.20
# Compare devices of each attempt, unhalved and halved, as (total width in um, fingers)
HALVED_ATTEMPTS = {
    "w0.15": ((0.15, 1), (0.075, 1)),
    "w0.30": ((0.30, 1), (0.15, 1)),
    "ng2": ((0.30, 2), (0.15, 1)),
}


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


def column_job(name, deck, corner, netlist, keys, stored):
    params = {**{key: um(value) for key, value in PERIPHERY.items()},
              **{f"k{bit}": keys[bit] for bit in BITS}, **stored_params(stored)}
    return Job(name, deck, corner, params, includes=[netlist, SIZING / "column_tile.spice"])


def delay_pattern(sense):
    """Word 0 misses in bit 0 only, and word 1 matches. Bits 1 to 4 have a data device on, bit 5 holds X."""
    keys = [sense, *DELAY_KEYS]
    matching = [*DELAY_KEYS[:4], "X"]
    return keys, [[1 - sense, *matching], [sense, *matching]]


def energy_pattern(key):
    keys = key_bits(key)
    missing = [1 - value for value in keys]
    return keys, [missing, missing]


def kick_pattern(sense):
    """Word 0 misses in every bit. Word 1 holds X in bit 0, where the rising line couples to a '0'."""
    keys = [sense] * len(BITS)
    missing = [1 - sense] * len(BITS)
    return keys, [missing, ["X", *missing[1:]]]


def size_tag(size):
    width, fingers = size
    return f"w{width:.3f}" + (f"ng{fingers}" if fingers > 1 else "")


def agreement(simulated, hand):
    if hand <= 0:
        raise MeasurementError(f"the hand figure is {hand:.4g}, not a capacitance")
    return simulated / hand


def agrees(simulated, hand, limit=AGREEMENT):
    return abs(agreement(simulated, hand) - 1) <= limit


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


def study_column(args):
    netlist, standin = column_netlist()
    tile = Tile(netlist.read_text())
    folder = BUILD / "column"
    folder.mkdir(parents=True, exist_ok=True)
    if standin:
        print(f"the extracted tile is not there, so the column is the stand-in {netlist.relative_to(ROOT)}")

    # NETLIST COPIES
    # The wire capacitors stay as extracted, so only the compare devices change.
    drawn = tile.compare_size()
    if drawn != (COMPARE_WIDTH, 1):
        raise MeasurementError(f"the tile's compare devices are {drawn}, not the chosen {COMPARE_WIDTH} um")
    copies = {drawn: netlist}
    for size in {size for pair in HALVED_ATTEMPTS.values() for size in pair} - {drawn}:
        copies[size] = folder / f"tincup_tile.{size_tag(size)}.spice"
        copies[size].write_text(tile.text(compare=size))
    devices_only = folder / "tincup_tile.devices.spice"
    devices_only.write_text(tile.text(capacitors=False))

    # RUNS
    jobs = []
    for size, path in copies.items():
        corners = COLUMN_DELAY_CORNERS if size == drawn else COLUMN_HALVED_CORNERS
        for corner in corners:
            for sense in (0, 1):
                jobs.append(column_job(f"column_delay_{size_tag(size)}_{corner}_key{sense}", "column_delay.spice",
                                       corner, path, *delay_pattern(sense)))
    for key in ENERGY_KEYS:
        jobs.append(column_job(f"column_energy_{key}", "column_energy.spice", ENERGY_CORNER, netlist,
                               *energy_pattern(key)))
        jobs.append(column_job(f"column_charge_{key}", "column_charge.spice", ENERGY_CORNER, devices_only,
                               *energy_pattern(key)))
    for corner in COLUMN_KICK_CORNERS:
        for sense in (0, 1):
            jobs.append(column_job(f"column_kick_{corner}_key{sense}", "column_kick.spice", corner, netlist,
                                   *kick_pattern(sense)))
    done = run_all(jobs, args.jobs)
    runs = {job.name: job for job in done}

    rows = [("column.standin", float(standin)),
            ("column.ml_wire_ff_per_bit", sum(tile.wire(f"ML{word}") for word in WORDS) * 1e15 / TILE_BITS)]
    rows += [(f"column.{line.lower()}_wire_ff", tile.wire(line) * 1e15)
             for bit in BITS for line in (f"SL{bit}", f"SLB{bit}")]

    # ONE-BIT-MISS DELAY
    def delay(size, corner):
        stem = f"column_delay_{size_tag(size)}_{corner}"
        for sense in (0, 1):
            run = runs[f"{stem}_key{sense}"]
            require(run, "column.false_misses", 0)
            if run.get("column.delay_ns") >= DELAY_WINDOW_NS:
                raise MeasurementError(f"{run.name}: no miss within the {DELAY_WINDOW_NS} ns window")
        energy = max(runs[f"{stem}_key{sense}"].get("column.ml_energy_fj_per_bit") for sense in (0, 1))
        return worse_key(done, stem, key="column.delay_ns"), energy

    print(f"{'corner':>8} {'key 0 ns':>9} {'key 1 ns':>9} {'delay ns':>9} {'E_ML fJ':>8}")
    for corner in COLUMN_DELAY_CORNERS:
        stem = f"column_delay_{size_tag(drawn)}_{corner}"
        senses = [runs[f"{stem}_key{sense}"].get("column.delay_ns") for sense in (0, 1)]
        worse, energy = delay(drawn, corner)
        rows += [(f"column.delay.{corner}.key0_ns", senses[0]), (f"column.delay.{corner}.key1_ns", senses[1]),
                 (f"column.delay.{corner}.delay_ns", worse),
                 (f"column.delay.{corner}.ml_energy_fj_per_bit", energy)]
        print(f"{corner:>8} {senses[0]:9.3f} {senses[1]:9.3f} {worse:9.3f} {energy:8.3f}")

    # SEARCH ENERGY AND HAND FIGURE
    vdd = CORNERS[ENERGY_CORNER][1]
    failures = []
    totals = {}
    print(f"{'key':>7} {'window':>7} {'ML':>6} {'SL':>6} {'sense':>6} {'PREB':>6} {'cells':>6} {'total':>6}"
          f" {'hand ML':>8} {'hand SL':>8} {'ML/hand':>8} {'SL/hand':>8}")
    for key in ENERGY_KEYS:
        energy, charge = runs[f"column_energy_{key}"], runs[f"column_charge_{key}"]
        keys = key_bits(key)
        rising = [f"SL{bit}" if keys[bit] else f"SLB{bit}" for bit in BITS]
        c_ml = [tile.wire(f"ML{word}") + charge.get(f"column.cap.ml{word}_ff") * 1e-15 for word in WORDS]
        c_sl = [tile.wire(line) + charge.get(f"column.cap.{line.lower()}_ff") * 1e-15 for line in rising]
        hand_ml = sum(c_ml) * vdd**2 * 1e15 / TILE_BITS
        hand_sl = sum(c_sl) * vdd**2 * 1e15 / TILE_BITS
        prefix = f"column.energy.key{key}"
        rows += [(f"{prefix}.rising_coupling_ff", tile.coupling(rising) * 1e15),
                 (f"{prefix}.c_ml_ff_per_bit", sum(c_ml) * 1e15 / TILE_BITS),
                 (f"{prefix}.c_sl_ff_per_line", sum(c_sl) * 1e15 / len(rising)),
                 (f"{prefix}.hand_ml_fj_per_bit", hand_ml), (f"{prefix}.hand_sl_fj_per_bit", hand_sl)]
        for cycle, window in ((2, "second"), (1, "one")):
            require(energy, f"column.cycle{cycle}.missed_words", len(WORDS))
            terms = {term: energy.get(f"column.cycle{cycle}.{term}_fj_per_bit")
                     for term in ("ml", "sl", "sense", "preb", "cells", "bitlines", "total")}
            ratios = {"ml": agreement(terms["ml"], hand_ml), "sl": agreement(terms["sl"], hand_sl),
                      "ml_sl": agreement(terms["ml"] + terms["sl"], hand_ml + hand_sl)}
            tag = f"{prefix}.{'' if cycle == 2 else 'one_cycle.'}"
            rows += [(f"{tag}{term}_fj_per_bit", value) for term, value in terms.items()]
            rows += [(f"{tag}ratio_{term}", value) for term, value in ratios.items()]
            print(f"{key:>7} {window:>7} " + " ".join(f"{terms[term]:6.3f}" for term in
                                                      ("ml", "sl", "sense", "preb", "cells", "total"))
                  + f" {hand_ml:8.3f} {hand_sl:8.3f} {ratios['ml']:8.3f} {ratios['sl']:8.3f}")
            if cycle == 2:
                totals[key] = terms["total"]
                failures += [f"key {key}: {term} is {ratio:.3f} of the hand figure"
                             for term, ratio in ratios.items() if abs(ratio - 1) > AGREEMENT]
            elif agrees(terms["ml"], hand_ml):
                failures.append(f"key {key}: the one-cycle window passes the ML cross-check ({ratios['ml']:.3f})")
    key, total = worst(totals)
    rows += [("column.energy.worst_key", float(int(key, 2))), ("column.energy.fj_per_bit", total)]
    print(f"worst key {key}: {total:.3f} fJ per bit")

    # STORAGE-NODE KICK
    print(f"{'corner':>8} {'word':>5} {'VGND mV':>8} {'above VSS':>10} {'above VGND':>11}")
    for corner in COLUMN_KICK_CORNERS:
        senses = [runs[f"column_kick_{corner}_key{sense}"] for sense in (0, 1)]
        for run in senses:
            require(run, "column.kick.missed_words", len(WORDS))
        for word in WORDS:
            figures = {name: max(run.get(f"column.kick.word{word}.{name}") for run in senses)
                       for name in ("vgnd_mv", "above_vss_mv", "above_vgnd_mv")}
            rows += [(f"column.kick.{corner}.word{word}.{name}", value) for name, value in figures.items()]
            print(f"{corner:>8} {word:5d} {figures['vgnd_mv']:8.1f} {figures['above_vss_mv']:10.1f}"
                  f" {figures['above_vgnd_mv']:11.1f}")

    # HALVED COMPARE DEVICES
    print(f"{'attempt':>8} {'corner':>8} {'unhalved':>9} {'halved':>7} {'delay ns':>9} {'halved ns':>10}"
          f" {'change %':>9} {'E_ML fJ':>8} {'halved fJ':>10}")
    for attempt, (unhalved, halved) in HALVED_ATTEMPTS.items():
        for corner in COLUMN_HALVED_CORNERS:
            (clean, clean_energy), (slow, slow_energy) = delay(unhalved, corner), delay(halved, corner)
            change = 100 * (slow / clean - 1)
            prefix = f"column.halved.{attempt}.{corner}"
            rows += [(f"{prefix}.unhalved_delay_ns", clean), (f"{prefix}.halved_delay_ns", slow),
                     (f"{prefix}.change_pct", change),
                     (f"{prefix}.unhalved_ml_energy_fj_per_bit", clean_energy),
                     (f"{prefix}.halved_ml_energy_fj_per_bit", slow_energy)]
            print(f"{attempt:>8} {corner:>8} {size_tag(unhalved):>9} {size_tag(halved):>7} {clean:9.3f}"
                  f" {slow:10.3f} {change:9.1f} {clean_energy:8.3f} {slow_energy:10.3f}")

    rows.append(("column.lost_states", sum(job.get("column.lost_states") for job in done)))
    if failures:
        raise MeasurementError("; ".join(failures))
    write_results("column", rows)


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
LINE_WORDS = 16
FURTHER_WORDS = LINE_WORDS - len(WORDS)
LINE_BITS = LINE_WORDS * len(BITS)
SIZE_MATCH = 0.01

# KEEPER RULE
KEEPER_CORNER = "ff_hot"
KEEPER_KEYS = ["111111", "000000"]
HOLD_LEVEL = 0.9  # of VDD
KEEPER_MARGIN = 2.0
LONGEST_EVALUATE_NS = 100.0
KEEPER_LENGTHS = [0.5, 1.0, 2.0]

# SENSE, PRECHARGE, DRIVER AND CANDIDATES
SENSE_LENGTHS = [0.13, 0.5, 1.0, 2.0]
PRECHARGE_FULL = 0.98  # of VDD
PRECHARGE_PHASE_NS = 1.0
CANDIDATE_CORNERS = ["ss_cold", "ss_hot"]
EVAL_AT_OUTPUT = "eval_at_output"  # not a role: the drawn NAND stacks with EVAL moved next to the output
CANDIDATES = {
    "precharge 0.15": {"precharge": (150, 130)},
    "keeper L 0.5": {"keeper": (150, 500)},
    "keeper L 2.0": {"keeper": (150, 2000)},
    "sense_n L 0.5": {"sense_n": (150, 500)},
    "nand_p 0.3": {"nand_p": (300, 130)},
    "driver_n 0.2": {"driver_n": (200, 130)},
    "driver_n 0.6": {"driver_n": (600, 130)},
    "driver 0.6/0.3": {"driver_p": (600, 130), "driver_n": (300, 130)},
    "driver 0.3/0.3": {"driver_p": (300, 130), "driver_n": (300, 130)},
    "driver 0.3/0.15": {"driver_p": (300, 130), "driver_n": (150, 130)},
    "EVAL at output": {EVAL_AT_OUTPUT: True},
}

# SEARCH DELAY, FAULT AND FALSE MISSES
FOURFOLD_CORNERS = ["ss_cold", "sf_cold"]
SEARCH_DELAY_LIMIT_NS = 1.5
FAULT_MARGIN = 0.10  # the faulty copy must pass the limit by this much
FALSE_MISS_CORNERS = ["ff_hot", "fs_hot"]

# SETUP AND HOLD
TIMING_CASES = {"keyrise": (0, 1, 0, 0), "keyfall": (1, 0, 0, 0),  # SK, SK, SM, SM: old to new
                "maskon": (1, 1, 0, 1), "maskoff": (1, 1, 1, 0)}
TIMING_BRACKET_PS = (-1000.0, 320.0)
TIMING_SETTLED_PS = 1200.0
TIMING_RESOLUTION_PS = 5.0
GLITCH = 0.10  # of VDD
PUSH_OUT = 0.10

# LEAKAGE
LEAKAGE_CORNER = "tt_hot"
LEAKAGE_STATES = ["0", "1", "X"]
FOOTER = {"main": (2.0, 0.13), "diode": (0.3, 0.13), "retain": (0.3, 0.13)}  # um
HOLD_GAIN = "1m"
HOLDING_LIMIT_PA = 1.0
RETENTION_LIMIT_PCT = 50.0

# ENERGY
PERIPHERY_ENERGY_KEYS = ["111111", "101010"]
EVAL_GAP_NS = 0.8  # EVAL falls this long before PREB, in the segment and energy benches
OVERLAP_GAP_NS = 0.1
ENERGY_LIMIT_FJ = 8.0
DEVCAP_LENGTHS = (0.13, 1.0)
BLOCK_COLUMNS = 12
MATCH_GATE_DRAINS = 3  # minimum-width drains on MATCH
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


class PeripheryJob(Job):
    def read(self, log):
        return read_counted(log, "periphery.lost_states")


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


def parse_size(text):
    match = re.fullmatch(r"(\w+)=(\d+),(\d+)", text)
    if not match or match[1] not in ROLES:
        raise argparse.ArgumentTypeError(f"a size is ROLE=WIDTH,LENGTH in nm, not {text!r}")
    return match[1], (int(match[2]), int(match[3]))


def size_params(sizes):
    params = {}
    for role, (width, length) in sizes.items():
        params[f"w_{role}"], params[f"l_{role}"] = um(width), um(length)
    return params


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


def line_loads(tile):
    """Wire of each search line per word, as its share of the tile's extraction."""
    return {f"cword_{line.lower()}": f"{tile.wire(line) / len(WORDS):.6g}"
            for bit in BITS for line in (f"SL{bit}", f"SLB{bit}")}


class Periphery:
    """Everything a periphery run needs: sizes, cell netlists, the tile and the line loads."""

    def __init__(self, sizes, netlists, tile_path, tile, folder):
        self.sizes = sizes
        self.netlists = netlists
        self.tile_path = tile_path
        self.tile = tile
        self.loads = line_loads(tile)
        self.folder = folder

    def cells(self, change=None, tag=None):
        """Both cells. An extracted cell with a changed role or order is a copy named by the tag."""
        change = change or {}
        paths = []
        for name, (path, cell, _) in self.netlists.items():
            roles = set(change) & set(CELL_ROLES[name])
            reorder = name == "tincup_sldriver" and change.get(EVAL_AT_OUTPUT)
            if cell and (roles or reorder):
                cell = cell.eval_at_output() if reorder else cell
                path = self.folder / f"{name}.{tag}.spice"
                path.write_text(cell.resized(self.sizes, {role: change[role] for role in roles}))
            paths.append(path)
        return paths

    def choices(self):
        """Every candidate that differs from the chosen sizes. A new stack order needs the extracted driver."""
        found = {}
        for name, change in CANDIDATES.items():
            if change.get(EVAL_AT_OUTPUT):
                if self.netlists["tincup_sldriver"][1]:
                    found[name] = change
                continue
            if any(self.sizes[role] != (width / 1000, length / 1000) for role, (width, length) in change.items()):
                found[name] = change
        return found

    def job(self, name, deck, corner, params, tile=True, change=None, tag=None, tile_path=None, files=None,
            after=None):
        sizes = dict(self.sizes)
        for role, size in (change or {}).items():
            if role in ROLES:
                sizes[role] = (size[0] / 1000, size[1] / 1000)
        base = {**size_params(sizes), "cmiss": f"{MISS_LOAD_F:.3g}", **self.loads}
        includes = ([tile_path or self.tile_path] if tile else []) + self.cells(change, tag)
        includes += ([SIZING / "periphery_tile.spice"] if tile else []) + [SIZING / "periphery_load.spice"]
        return PeripheryJob(name, deck, corner, {**base, **params}, includes=includes, files=files,
                            overrides=after)


def pattern_params(keys, stored):
    return {**{f"k{bit}": keys[bit] for bit in BITS}, **stored_params(stored)}


def false_miss_pattern(sense):
    """Both words store the key in every bit, so each of the twelve stacks has one device off."""
    keys = [sense, *DELAY_KEYS]
    return keys, [list(keys), list(keys)]


def matching_pattern(key):
    keys = key_bits(key)
    return keys, [list(keys), list(keys)]


def uniform_pattern(state):
    value = {"0": 0, "1": 1, "X": "X"}[state]
    return [[value] * len(BITS) for _ in WORDS]


# SETUP AND HOLD
def trial_line(index, case, setup_ps, hold_ps):
    sk0, sk1, sm0, sm1 = TIMING_CASES[case]
    sl, slb = (0, 0) if sm1 else ((1, 0) if sk1 else (0, 1))
    return (f"XT{index} eval vdd vss trial setup={setup_ps:g}p hold={hold_ps:g}p sk0={sk0} sk1={sk1} "
            f"sm0={sm0} sm1={sm1} selsl={sl} selslb={slb}")


def trial_passes(kind, result, settled, vdd):
    """Whether a setup or hold trial keeps every other line low and its selected line in time."""
    other_mv, rise_ps, fall_ps = result
    if other_mv >= GLITCH * vdd * 1e3:
        return False
    if settled[1] < 0:
        return True
    if kind == "setup":
        return 0 <= rise_ps <= settled[1] * (1 + PUSH_OUT)
    return fall_ps >= 0


class Bracket:
    """Bisection of one setup or hold limit between a failing and a passing time."""

    def __init__(self, low=None, high=None):
        self.low = TIMING_BRACKET_PS[0] if low is None else low
        self.high = TIMING_BRACKET_PS[1] if high is None else high
        self.checked = False

    def trials(self):
        if self.done():
            return []
        middle = (self.low + self.high) / 2
        return [middle] if self.checked else [self.low, middle, self.high]

    def done(self):
        return self.checked and self.high - self.low <= TIMING_RESOLUTION_PS

    def update(self, outcomes):
        """Outcomes are (time, passed) pairs of the trials asked for. The first round also tries both
        ends, which must fail at the lower end and pass at the upper end."""
        if not self.checked:
            passed = dict(outcomes)
            if passed[self.low]:
                raise MeasurementError(f"the limit lies below {self.low:g} ps, outside the bracket")
            if not passed[self.high]:
                raise MeasurementError(f"the limit lies above {self.high:g} ps, outside the bracket")
            self.checked = True
        passing = [time for time, passed in outcomes if passed and time < self.high]
        if passing:
            self.high = min(passing)
        failing = [time for time, passed in outcomes if not passed and self.low < time < self.high]
        if failing:
            self.low = max(failing)


def timing_files(corner_trials):
    lines = [trial_line(index, case, setup, hold) for index, (case, setup, hold) in enumerate(corner_trials)]
    return {"trials.spice": "\n".join(lines) + "\n"}


def timing_results(job, count):
    return [(job.get(f"periphery.timing.t{index}.other_mv"), job.get(f"periphery.timing.t{index}.rise_ps"),
             job.get(f"periphery.timing.t{index}.fall_ps")) for index in range(count)]


def run_timing(periphery, corners, workers):
    """Setup and hold of every case at every corner, by bisection in rounds of one run per corner."""
    brackets = {(corner, case, kind): Bracket() for corner in corners for case in TIMING_CASES
                for kind in ("setup", "hold")}
    settled = {}
    lost = 0
    round_number = 0
    while True:
        asked = {corner: [] for corner in corners}
        for (corner, case, kind), bracket in brackets.items():
            for time in bracket.trials():
                asked[corner].append((case, kind, time))
        if round_number == 0:
            for corner in corners:
                asked[corner] += [(case, "settled", TIMING_SETTLED_PS) for case in TIMING_CASES]
        if not any(asked.values()):
            break
        jobs = []
        for corner, trials in asked.items():
            if not trials:
                continue
            spec = [(case, time if kind == "setup" else TIMING_SETTLED_PS,
                     time if kind == "hold" else TIMING_SETTLED_PS) for case, kind, time in trials]
            jobs.append(periphery.job(f"periphery_timing_{corner}_r{round_number}", "periphery_timing.spice",
                                      corner, {"words": LINE_WORDS, "trials": len(spec),
                                               "cword_sl": periphery.loads["cword_sl0"],
                                               "cword_slb": periphery.loads["cword_slb0"]},
                                      tile=False, files=timing_files(spec)))
        done = {job.corner: job for job in run_all(jobs, workers)}
        for corner, trials in asked.items():
            if not trials:
                continue
            job = done[corner]
            lost += job.get("periphery.lost_states")
            results = timing_results(job, len(trials))
            if round_number == 0:
                for (case, kind, _), result in zip(trials, results):
                    if kind == "settled":
                        settled[corner, case] = result
            vdd = CORNERS[corner][1]
            outcomes = {}
            for (case, kind, time), result in zip(trials, results):
                if kind != "settled":
                    passed = trial_passes(kind, result, settled[corner, case], vdd)
                    outcomes.setdefault((corner, case, kind), []).append((time, passed))
            for key, pairs in outcomes.items():
                try:
                    brackets[key].update(pairs)
                except MeasurementError as error:
                    raise MeasurementError(f"{' '.join(key)}: {error}") from None
        round_number += 1
    return {key: bracket.high for key, bracket in brackets.items()}, lost


def worst_case(limits, corner, kind):
    """Case and time of the largest limit of one kind at one corner."""
    values = {case: limits[corner, case, kind] for case in TIMING_CASES}
    return worst(values)


# HAND FIGURES
def gate_cap(devcap, model, width, length):
    """Gate capacitance in fF, linear in length between the two calibrated lengths."""
    kind = "gn" if model == "n" else "gp"
    short, long = devcap[f"{kind}1"], devcap[f"{kind}2"]
    per_um = short + (long - short) * (length - DEVCAP_LENGTHS[0]) / (DEVCAP_LENGTHS[1] - DEVCAP_LENGTHS[0])
    return per_um * width


def drain_cap(devcap, model, width):
    return devcap["dn" if model == "n" else "dp"] * width


def hand_capacitances(devcap, sizes, precharge_cell=None, driver_cell=None):
    """Periphery capacitance in fF on ML, MISS and PREB of one word, on the switching nodes of a driver
    whose true or complement line rises, and on EVAL per driver.

    An extracted cell adds the wire of those nets."""
    def size(role):
        return sizes[role]
    ml = (drain_cap(devcap, "p", size("precharge")[0]) + drain_cap(devcap, "p", size("keeper")[0])
          + gate_cap(devcap, "p", *size("sense_p")) + gate_cap(devcap, "n", *size("sense_n")))
    miss = (drain_cap(devcap, "p", size("sense_p")[0]) + drain_cap(devcap, "n", size("sense_n")[0])
            + gate_cap(devcap, "p", *size("keeper")) + MISS_LOAD_F * 1e15)
    preb = gate_cap(devcap, "p", *size("precharge"))
    if precharge_cell is not None:
        ml += precharge_cell.wire("ML") * 1e15
        miss += precharge_cell.wire("MISS") * 1e15
        preb += precharge_cell.wire("PREB") * 1e15
    stage = (gate_cap(devcap, "p", *size("driver_p")) + gate_cap(devcap, "n", *size("driver_n"))
             + 3 * drain_cap(devcap, "p", size("nand_p")[0]) + drain_cap(devcap, "n", size("nand_n")[0])
             + drain_cap(devcap, "p", size("driver_p")[0]) + drain_cap(devcap, "n", size("driver_n")[0]))
    driver = {"sl": stage, "slb": stage}
    evaluate = 2 * (gate_cap(devcap, "n", *size("nand_n")) + gate_cap(devcap, "p", *size("nand_p")))
    if driver_cell is not None:
        driver["sl"] += (driver_cell.wire("TRUEB") + driver_cell.wire("SL")) * 1e15
        driver["slb"] += (driver_cell.wire("COMPB") + driver_cell.wire("SLB")) * 1e15
        evaluate += driver_cell.wire("EVAL") * 1e15
    return {"ml": ml, "miss": miss, "preb": preb, "driver_sl": driver["sl"], "driver_slb": driver["slb"],
            "eval": evaluate}


def block_allowance(tile, devcap, vdd):
    """Energy per bit in fJ of the block wiring the tile bench does not hold, at the tile's wire per um."""
    from tincup.cells import bit
    word_pitch = bit.height() / 1000
    column_pitch = floorplan.COLUMN_WIDTH / 1000
    lines = [f"{line}{index}" for index in BITS for line in ("SL", "SLB")]
    per_um = statistics.mean(tile.wire(line) / len(WORDS) for line in lines) * 1e15 / word_pitch
    block_bits = LINE_WORDS * BLOCK_COLUMNS
    preb = per_um * LINE_WORDS * word_pitch
    evaluate = per_um * BLOCK_COLUMNS * column_pitch
    match = per_um * len(BITS) * column_pitch + MATCH_GATE_DRAINS * drain_cap(devcap, "n", MIN_WIDTH)
    terms = {"preb_wire": preb * vdd**2 / block_bits, "eval_wire": evaluate * vdd**2 / block_bits,
             "match": LINE_WORDS * match * vdd**2 / block_bits}
    lengths = {"per_um_ff": per_um, "preb_um": LINE_WORDS * word_pitch, "eval_um": BLOCK_COLUMNS * column_pitch,
               "match_ff": match}
    return terms, lengths


def fault_aim(clean, fourfold):
    """Row the fourfold keeper is aimed at and its corner."""
    slowest = max(fourfold, key=fourfold.get)
    if fourfold[slowest] >= SEARCH_DELAY_LIMIT_NS * (1 + FAULT_MARGIN):
        return "search_delay", slowest
    change = {corner: fourfold[corner] / clean[corner] for corner in fourfold}
    return "datasheet_delay", max(change, key=change.get)


def cycle(gap=EVAL_GAP_NS):
    return {"tgap": f"{gap:g}n"}


def periphery_jobs(periphery, devices_only, fourfold):
    """Every run of the study that does not wait for the setup and hold limits."""
    segment = {"words": FURTHER_WORDS}
    senses = {f"l_candidate{index}": um(length) for index, length in enumerate(SENSE_LENGTHS, 1)}
    keepers = {f"l_candidate{index}": um(length) for index, length in enumerate(KEEPER_LENGTHS, 1)}
    jobs = [periphery.job(f"periphery_trip_{corner}", "periphery_trip.spice", corner, senses, tile=False)
            for corner in CORNERS]

    # KEEPER RULE
    for key in KEEPER_KEYS:
        params = {**pattern_params(*matching_pattern(key)), "level": HOLD_LEVEL, **keepers}
        jobs.append(periphery.job(f"periphery_keeper_{key}", "periphery_keeper.spice", KEEPER_CORNER, params,
                                  after={"thold": f"{LONGEST_EVALUATE_NS:g}n"}))

    # ONE-BIT MISS, CLEAN AND WITH THE FOURFOLD KEEPER
    for corner in CORNERS:
        for sense in (0, 1):
            jobs.append(periphery.job(f"periphery_segment_{corner}_key{sense}", "periphery_segment.spice",
                                      corner, {**segment, **pattern_params(*delay_pattern(sense))},
                                      after=cycle()))
    for corner in FOURFOLD_CORNERS:
        for sense in (0, 1):
            jobs.append(periphery.job(f"periphery_fourfold_{corner}_key{sense}", "periphery_segment.spice",
                                      corner, {**segment, **pattern_params(*delay_pattern(sense))},
                                      change=fourfold, tag="fourfold", after=cycle()))

    # CANDIDATES
    # The chosen row comes from the runs above.
    for tag, change in enumerate(periphery.choices().values(), 1):
        for corner in CANDIDATE_CORNERS:
            jobs.append(periphery.job(f"periphery_candidate{tag}_{corner}", "periphery_segment.spice", corner,
                                      {**segment, **pattern_params(*delay_pattern(1))}, change=change,
                                      tag=f"candidate{tag}", after=cycle()))
        jobs.append(periphery.job(f"periphery_candidate{tag}_energy", "periphery_energy.spice", ENERGY_CORNER,
                                  {**segment, **pattern_params(*energy_pattern(PERIPHERY_ENERGY_KEYS[0]))},
                                  change=change, tag=f"candidate{tag}", after=cycle()))

    # RETENTION LEAKAGE
    footer = {f"{side}_{part}": um(value) for part, (width, length) in FOOTER.items()
              for side, value in (("w", width), ("l", length))}
    for state in LEAKAGE_STATES:
        for mode, gated in (("gated", 1), ("tied", 0)):
            jobs.append(periphery.job(f"periphery_leakage_{state}_{mode}", "periphery_leakage.spice",
                                      LEAKAGE_CORNER, {**stored_params(uniform_pattern(state)), "gated": gated,
                                                       "hold_gain": HOLD_GAIN, **footer}))

    # ENERGY
    for key in PERIPHERY_ENERGY_KEYS:
        for kind, pattern in (("miss", energy_pattern), ("match", matching_pattern)):
            jobs.append(periphery.job(f"periphery_energy_{key}_{kind}", "periphery_energy.spice", ENERGY_CORNER,
                                      {**segment, **pattern_params(*pattern(key))}, after=cycle()))
        jobs.append(periphery.job(f"periphery_charge_{key}", "periphery_charge.spice", ENERGY_CORNER,
                                  {**segment, **pattern_params(*energy_pattern(key))}, tile_path=devices_only))
    jobs.append(periphery.job("periphery_overlap", "periphery_energy.spice", ENERGY_CORNER,
                              {**segment, **pattern_params(*energy_pattern(PERIPHERY_ENERGY_KEYS[0]))},
                              after=cycle(OVERLAP_GAP_NS)))
    jobs.append(periphery.job("periphery_devcap", "periphery_devcap.spice", ENERGY_CORNER,
                              {"l_short": um(DEVCAP_LENGTHS[0]), "l_long": um(DEVCAP_LENGTHS[1])}, tile=False))
    return jobs


def false_miss_jobs(periphery, limits):
    jobs = []
    for corner in FALSE_MISS_CORNERS:
        setup = worst_case(limits, corner, "setup")[1]
        hold = worst_case(limits, corner, "hold")[1]
        for sense in (0, 1):
            jobs.append(periphery.job(f"periphery_false_{corner}_key{sense}", "periphery_segment.spice", corner,
                                      {"words": FURTHER_WORDS, **pattern_params(*false_miss_pattern(sense))},
                                      after={**cycle(), "setup": f"{setup:g}p", "hold": f"{hold:g}p"}))
    return jobs


def report_trip(runs):
    rows = []
    lengths = " ".join(f"{f'L {length:g}':>7}" for length in SENSE_LENGTHS)
    print(f"{'corner':>8} {'trip V':>7} {'of VDD':>7} {lengths}")
    for corner, (_, vdd, _) in CORNERS.items():
        run = runs[f"periphery_trip_{corner}"]
        trip = run.get("periphery.trip.cell_v")
        others = [run.get(f"periphery.trip.candidate{index}_v") / vdd for index in range(1, len(SENSE_LENGTHS) + 1)]
        rows += [(f"periphery.trip.{corner}.v", trip), (f"periphery.trip.{corner}.fraction", trip / vdd)]
        rows += [(f"periphery.trip.{corner}.l{length:g}.fraction", value)
                 for length, value in zip(SENSE_LENGTHS, others)]
        print(f"{corner:>8} {trip:7.3f} {trip / vdd:7.3f} " + " ".join(f"{value:7.3f}" for value in others))
    return rows, []


def report_keeper(runs):
    pair = [runs[f"periphery_keeper_{key}"] for key in KEEPER_KEYS]

    def most(name, pick=max):
        return pick(abs(run.get(f"periphery.keeper.{name}")) for run in pair)

    leak, couple, keeper = most("leak_na"), most("couple_fc"), most("keeper_na", min)
    demand = leak + couple / LONGEST_EVALUATE_NS * 1e3
    rows = [("periphery.keeper.longest_evaluate_ns", LONGEST_EVALUATE_NS),
            ("periphery.keeper.hold_level", HOLD_LEVEL), ("periphery.keeper.leak_vdd_na", most("leak_vdd_na")),
            ("periphery.keeper.leak_na", leak), ("periphery.keeper.couple_fc", couple),
            ("periphery.keeper.demand_na", demand), ("periphery.keeper.keeper_na", keeper),
            ("periphery.keeper.margin", keeper / demand)]
    print(f"keeper at {HOLD_LEVEL:g} VDD, {KEEPER_CORNER}: leakage {leak:.1f} nA, coupling {couple:.3f} fC over "
          f"{LONGEST_EVALUATE_NS:g} ns, keeper {keeper:.0f} nA, margin {keeper / demand:.1f}")
    for index, length in enumerate(KEEPER_LENGTHS, 1):
        current = most(f"candidate{index}_na", min)
        rows += [(f"periphery.keeper.l{length:g}.keeper_na", current),
                 (f"periphery.keeper.l{length:g}.margin", current / demand)]
        print(f"  keeper L {length:g} um: {current:.0f} nA, margin {current / demand:.1f}")
    held, peak = most("hold_ml_min", min), most("hold_miss_peak")
    rows += [("periphery.keeper.hold_ml_min", held), ("periphery.keeper.hold_miss_peak", peak)]
    print(f"  matching ML over {LONGEST_EVALUATE_NS:g} ns: lowest {held:.4f} VDD, MISS peak {peak:.4f} VDD")
    failures = []
    if keeper / demand < KEEPER_MARGIN:
        failures.append(f"the keeper carries {keeper / demand:.2f} times the demand, less than {KEEPER_MARGIN:g}")
    if held < HOLD_LEVEL or peak >= 0.5:
        failures.append(f"a matching ML fell to {held:.3f} VDD over {LONGEST_EVALUATE_NS:g} ns")
    return rows, failures


def segment_figures(runs, stem, failures):
    """Worse of the two key senses, or the lower where lower is worse."""
    pair = [runs[f"{stem}_key{sense}"] for sense in (0, 1)]
    for run in pair:
        if run.get("periphery.segment.word1_missed") != 0:
            failures.append(f"{run.name}: the matching word missed")
    figures = {name: max(run.get(f"periphery.segment.{name}") for run in pair)
               for name in ("from_eval_ns", "from_line_ns", "line_delay_ps", "line_rise_ps", "line_down_ps",
                            "precharge_ns")}
    figures["ml_precharged"] = min(run.get("periphery.segment.ml_precharged") for run in pair)
    figures["line_low"] = min(run.get("periphery.segment.line_low") for run in pair)
    figures["missed"] = min(run.get("periphery.segment.word0_missed") for run in pair)
    return figures


def report_segment(runs):
    rows, failures, delays, down = [], [], {}, {}
    gap_ps = EVAL_GAP_NS * 1e3
    print(f"{'corner':>8} {'EVAL ns':>8} {'SL ns':>7} {'SL dly':>7} {'rise ps':>8} {'down ps':>8} {'pre ns':>7}")
    for corner in CORNERS:
        figures = segment_figures(runs, f"periphery_segment_{corner}", failures)
        if figures.pop("missed") != 1:
            failures.append(f"{corner}: the one-bit miss was not seen while EVAL was high")
        if figures["precharge_ns"] >= PRECHARGE_PHASE_NS or figures["ml_precharged"] < PRECHARGE_FULL:
            failures.append(f"{corner}: ML reached {figures['ml_precharged']:.3f} VDD in the precharge phase")
        if figures.pop("line_low") != 1:
            failures.append(f"{corner}: the line was still above 10% of VDD when the run ended")
        delays[corner] = figures["from_line_ns"]
        down[corner] = figures["line_down_ps"]
        rows += [(f"periphery.segment.{corner}.{name}", value) for name, value in figures.items()]
        print(f"{corner:>8} {figures['from_eval_ns']:8.3f} {figures['from_line_ns']:7.3f} "
              f"{figures['line_delay_ps']:7.0f} {figures['line_rise_ps']:8.0f} {figures['line_down_ps']:8.0f} "
              f"{figures['precharge_ns']:7.3f}")

    # EVAL TO PREB GAP
    # The driven line must be below 10% of VDD when PREB falls, so that no missing stack conducts
    # into the precharge (DR2).
    corner, needed = worst(down)
    rows += [("periphery.gap.needed_ps", needed), (f"periphery.gap.corner.{corner}", 1.0),
             ("periphery.gap.bench_ns", EVAL_GAP_NS)]
    print(f"EVAL must fall {needed:.0f} ps before PREB ({corner}); the benches use {EVAL_GAP_NS:g} ns")
    failures += [f"{corner}: the line needs {value:.0f} ps after EVAL falls to reach 10% of VDD, more than the "
                 f"{gap_ps:.0f} ps gap before PREB falls" for corner, value in down.items() if value > gap_ps]

    # FOURFOLD KEEPER
    # A miss that does not come while EVAL is high reads as the EVAL window, which no search_delay passes.
    slow = {}
    for corner in FOURFOLD_CORNERS:
        figures = segment_figures(runs, f"periphery_fourfold_{corner}", failures)
        slow[corner] = figures["from_line_ns"]
        rows += [(f"periphery.fourfold.{corner}.from_line_ns", slow[corner]),
                 (f"periphery.fourfold.{corner}.from_eval_ns", figures["from_eval_ns"]),
                 (f"periphery.fourfold.{corner}.missed", figures["missed"])]
        if figures["missed"] == 1:
            change = 100 * (slow[corner] / delays[corner] - 1)
            rows.append((f"periphery.fourfold.{corner}.change_pct", change))
            print(f"fourfold keeper {corner}: {slow[corner]:.3f} ns against {delays[corner]:.3f} ns ({change:+.1f}%)")
        else:
            print(f"fourfold keeper {corner}: no miss while EVAL was high ({figures['from_eval_ns']:.1f} ns), "
                  f"against {delays[corner]:.3f} ns clean")
    row, corner = fault_aim({corner: delays[corner] for corner in FOURFOLD_CORNERS}, slow)
    rows += [("periphery.fourfold.aims_search_delay", float(row == "search_delay")),
             (f"periphery.fourfold.aim_corner.{corner}", 1.0)]
    print(f"  aimed at {row} at {corner}")
    return rows, failures


CANDIDATE_SEGMENT = ("from_line_ns", "from_eval_ns", "line_rise_ps", "line_down_ps", "precharge_ns")
CANDIDATE_TERMS = (("ml", TILE_BITS), ("sense", TILE_BITS), ("preb", TILE_BITS), ("line", LINE_BITS),
                   ("driver", LINE_BITS), ("eval", LINE_BITS))


def candidate_figures(segments, energy, allowance):
    """Slower of the candidate corners and the energy terms of the key 111111 miss run, in fJ per bit."""
    figures = {name: max(run.get(f"periphery.segment.{name}") for run in segments) for name in CANDIDATE_SEGMENT}
    terms = {term: energy.get(f"periphery.energy.cycle2.{term}_fj") / bits for term, bits in CANDIDATE_TERMS}
    figures.update({f"{term}_fj_per_bit": value for term, value in terms.items()})
    figures["total_fj_per_bit"] = sum(terms.values())
    figures["block_fj_per_bit"] = figures["total_fj_per_bit"] + allowance
    return figures


def report_candidates(runs, choices, allowance):
    rows = []
    print(f"{'candidate':>16} {'SL ns':>6} {'EVAL':>6} {'rise':>5} {'down':>5} {'pre ns':>6} {'ML':>6} "
          f"{'sense':>6} {'driver':>6} {'total':>6} {'block':>6}")
    table = {"chosen": candidate_figures([runs[f"periphery_segment_{corner}_key1"] for corner in CANDIDATE_CORNERS],
                                         runs[f"periphery_energy_{PERIPHERY_ENERGY_KEYS[0]}_miss"], allowance)}
    for tag, name in enumerate(choices, 1):
        table[name] = candidate_figures([runs[f"periphery_candidate{tag}_{corner}"] for corner in CANDIDATE_CORNERS],
                                        runs[f"periphery_candidate{tag}_energy"], allowance)
    for name, figures in table.items():
        label = re.sub(r"\W+", "_", name)
        rows += [(f"periphery.candidate.{label}.{key}", value) for key, value in figures.items()]
        print(f"{name:>16} {figures['from_line_ns']:6.3f} {figures['from_eval_ns']:6.3f} "
              f"{figures['line_rise_ps']:5.0f} {figures['line_down_ps']:5.0f} {figures['precharge_ns']:6.3f} "
              f"{figures['ml_fj_per_bit']:6.3f} {figures['sense_fj_per_bit']:6.3f} "
              f"{figures['driver_fj_per_bit']:6.3f} {figures['total_fj_per_bit']:6.3f} "
              f"{figures['block_fj_per_bit']:6.3f}")
    return rows, []


def report_timing(limits):
    rows = [("periphery.timing.resolution_ps", TIMING_RESOLUTION_PS)]
    table = []
    for corner in CORNERS:
        setup_case, setup = worst_case(limits, corner, "setup")
        hold_case, hold = worst_case(limits, corner, "hold")
        table.append((corner, setup, setup_case, hold, hold_case))
        rows += [(f"periphery.timing.{corner}.{case}.{kind}_ps", limits[corner, case, kind])
                 for case in TIMING_CASES for kind in ("setup", "hold")]
        rows += [(f"periphery.timing.{corner}.setup_ps", setup), (f"periphery.timing.{corner}.hold_ps", hold)]
    print(f"{'corner':>8} {'setup ps':>9} {'case':>8}    {'corner':>8} {'hold ps':>8} {'case':>8}")
    by_setup = sorted(table, key=lambda row: row[1], reverse=True)
    by_hold = sorted(table, key=lambda row: row[3], reverse=True)
    for first, second in zip(by_setup, by_hold):
        print(f"{first[0]:>8} {first[1]:9.0f} {first[2]:>8}    {second[0]:>8} {second[3]:8.0f} {second[4]:>8}")
    return rows, []


def report_false_misses(runs):
    rows, failures = [], []
    for corner in FALSE_MISS_CORNERS:
        count = sum(runs[f"periphery_false_{corner}_key{sense}"].get(f"periphery.segment.word{word}_missed")
                    for sense in (0, 1) for word in WORDS)
        rows.append((f"periphery.false_misses.{corner}", count))
        print(f"false misses at {corner} with the key changed at the setup limit: {count:.0f}")
        if count:
            failures.append(f"{count:.0f} false misses at {corner}")
    return rows, failures


def report_leakage(runs):
    rows, failures, ratios = [], [], {}
    for state in LEAKAGE_STATES:
        gated, tied = (runs[f"periphery_leakage_{state}_{mode}"] for mode in ("gated", "tied"))
        for run in (gated, tied):
            if run.get("periphery.leakage.holding_pa") > HOLDING_LIMIT_PA:
                failures.append(f"{run.name}: a holding element carries current")
        ratios[state] = 100 * gated.get("periphery.leakage.total_na") / tied.get("periphery.leakage.total_na")
        rows += [(f"periphery.leakage.{state}.{mode}_{name}", run.get(f"periphery.leakage.{name}"))
                 for mode, run in (("gated", gated), ("tied", tied)) for name in ("total_na", "periphery_na")]
        rows += [(f"periphery.leakage.{state}.vgnd_mv", gated.get("periphery.leakage.vgnd0_mv")),
                 (f"periphery.leakage.{state}.ratio_pct", ratios[state])]
        print(f"leakage, all {state}: {gated.get('periphery.leakage.total_na'):.2f} nA in retention, "
              f"{tied.get('periphery.leakage.total_na'):.2f} nA tied, {ratios[state]:.1f}%")
    state, ratio = worst(ratios)
    rows.append(("periphery.leakage.ratio_pct", ratio))
    print(f"retention leakage {ratio:.1f}% (all {state}), limit {RETENTION_LIMIT_PCT:g}%")
    return rows, failures


def energy_terms(miss, match):
    """Simulated terms in fJ per bit. The driver's own term comes from the matching run."""
    def term(run, name):
        return run.get(f"periphery.energy.cycle2.{name}_fj")

    return {"ml": term(miss, "ml") / TILE_BITS, "line": term(miss, "line") / LINE_BITS,
            "driver": term(match, "driver") / LINE_BITS, "sense": term(miss, "sense") / TILE_BITS,
            "preb": term(miss, "preb") / TILE_BITS, "eval": term(miss, "eval") / LINE_BITS,
            "cells": (term(miss, "cells") + term(miss, "bitlines")) / TILE_BITS}


def hand_terms(key, tile, charge, capacitance, vdd):
    """Hand alpha C V^2 in fJ per bit, with every missing ML and every raised line switching once."""
    keys = key_bits(key)
    rising = [f"SL{bit}" if keys[bit] else f"SLB{bit}" for bit in BITS]
    c_ml = [tile.wire(f"ML{word}") * 1e15 + charge.get(f"periphery.cap.ml{word}_ff") + capacitance["ml"]
            for word in WORDS]
    c_line = [tile.wire(line) * 1e15 * LINE_WORDS / len(WORDS) + charge.get(f"periphery.cap.{line.lower()}_ff")
              for line in rising]
    hand = {"ml": sum(c_ml) * vdd**2 / TILE_BITS, "line": sum(c_line) * vdd**2 / LINE_BITS,
            "driver": sum(capacitance["driver_sl" if bit else "driver_slb"] for bit in keys) * vdd**2 / LINE_BITS,
            "sense": len(WORDS) * capacitance["miss"] * vdd**2 / TILE_BITS,
            "preb": len(WORDS) * capacitance["preb"] * vdd**2 / TILE_BITS,
            "eval": len(BITS) * capacitance["eval"] * vdd**2 / LINE_BITS}
    return hand, statistics.mean(c_ml), statistics.mean(c_line)


def device_capacitance(runs):
    return {name: runs["periphery_devcap"].get(f"periphery.devcap.{name}_ff")
            for name in ("gn1", "gn2", "gp1", "gp2", "dn", "dp")}


def report_energy(runs, tile, sizes, cells, devcap, allowance, lengths):
    vdd = CORNERS[ENERGY_CORNER][1]
    capacitance = hand_capacitances(devcap, sizes, *cells)
    devices = hand_capacitances(devcap, sizes)
    rows = [(f"periphery.devcap.{name}_ff_per_um", value) for name, value in devcap.items()]
    rows += [(f"periphery.hand.c_{name}_ff", value) for name, value in capacitance.items()]
    rows += [(f"periphery.allowance.{name}", value) for name, value in {**allowance, **lengths}.items()]
    failures, totals = [], {}
    print(f"{'key':>7} {'term':>8} {'sim':>7} {'hand':>7}")
    for key in PERIPHERY_ENERGY_KEYS:
        miss, match, charge = (runs[f"periphery_{name}"] for name in
                               (f"energy_{key}_miss", f"energy_{key}_match", f"charge_{key}"))
        for run, expected in ((miss, "missed_words"), (match, "matched_words")):
            require(run, f"periphery.energy.cycle2.{expected}", len(WORDS))
        simulated = energy_terms(miss, match)
        hand, c_ml, c_line = hand_terms(key, tile, charge, capacitance, vdd)
        wire = sum(hand.values()) - sum(hand_terms(key, tile, charge, devices, vdd)[0].values())
        totals[key] = sum(simulated.values())
        prefix = f"periphery.energy.key{key}"
        rows += [(f"{prefix}.{name}_fj_per_bit", value) for name, value in simulated.items()]
        rows += [(f"{prefix}.hand_{name}_fj_per_bit", value) for name, value in hand.items()]
        rows += [(f"{prefix}.c_ml_ff", c_ml), (f"{prefix}.c_line_ff", c_line),
                 (f"{prefix}.miss_run_driver_fj_per_bit",
                  miss.get("periphery.energy.cycle2.driver_fj") / LINE_BITS),
                 (f"{prefix}.hand_cell_wire_fj_per_bit", wire), (f"{prefix}.total_fj_per_bit", totals[key])]
        for name, value in simulated.items():
            print(f"{key:>7} {name:>8} {value:7.3f} {hand.get(name, math.nan):7.3f}")

        # CROSS-CHECK
        # The lines and drivers are held together, from the run where only they switch.
        matched = (match.get("periphery.energy.cycle2.line_fj") + match.get("periphery.energy.cycle2.driver_fj"))
        checks = {"ml": (simulated["ml"], hand["ml"]),
                  "line_driver": (matched / LINE_BITS, hand["line"] + hand["driver"]),
                  "one_cycle_ml": (miss.get("periphery.energy.cycle1.ml_fj") / TILE_BITS, hand["ml"])}
        ratios = {}
        for name, (simulated_value, estimate) in checks.items():
            ratios[name] = agreement(simulated_value, estimate)
            rows.append((f"{prefix}.ratio_{name}", ratios[name]))
            if (abs(ratios[name] - 1) > AGREEMENT) != (name == "one_cycle_ml"):
                failures.append(f"key {key}: {name} is {ratios[name]:.3f} of the hand figure")
        print(f"{key:>7} sim over hand: ML {ratios['ml']:.3f}, lines and drivers {ratios['line_driver']:.3f}, "
              f"ML of the first cycle {ratios['one_cycle_ml']:.3f}; wire of the periphery cells in the hand "
              f"figure {wire:.3f} fJ")
    key, total = worst(totals)
    extra = sum(allowance.values())
    overlap = runs["periphery_overlap"].get("periphery.energy.cycle2.ml_fj") / TILE_BITS
    rows += [("periphery.energy.worst_key", float(int(key, 2))), ("periphery.energy.fj_per_bit", total),
             ("periphery.energy.allowance_fj_per_bit", extra), ("periphery.energy.block_fj_per_bit", total + extra),
             ("periphery.energy.closes", float(total + extra <= ENERGY_LIMIT_FJ)),
             ("periphery.energy.overlap_ml_fj_per_bit", overlap)]
    print(f"worst key {key}: {total:.3f} fJ per bit, {total + extra:.3f} with {extra:.3f} of block wiring, "
          f"limit {ENERGY_LIMIT_FJ:g}")
    print(f"ML term with EVAL falling {OVERLAP_GAP_NS:g} ns before PREB: {overlap:.3f} fJ per bit")
    return rows, failures


def study_periphery(args):
    sizes = periphery_sizes(dict(args.size or []))
    folder = BUILD / "periphery"
    folder.mkdir(parents=True, exist_ok=True)
    netlists = periphery_netlists(periphery_sizes(), sizes, folder)
    tile_path, standin = column_netlist()
    tile = Tile(tile_path.read_text())
    devices_only = folder / "tincup_tile.devices.spice"
    devices_only.write_text(tile.text(capacitors=False))
    if standin:
        print(f"the extracted tile is not there, so the column is the stand-in {tile_path.relative_to(ROOT)}")
    for name, (path, cell, resized) in netlists.items():
        if resized:
            print(f"{name}: extracted netlist {os.path.relpath(PEX / f'{name}.spice', ROOT)}, resized to the given "
                  f"sizes in {os.path.relpath(path, ROOT)}")
        else:
            print(f"{name}: {'extracted' if cell else 'schematic-level'} netlist {os.path.relpath(path, ROOT)}")
    print("sizes (um): " + ", ".join(f"{role} {width:g}/{length:g}" for role, (width, length) in sizes.items()))
    periphery = Periphery(sizes, netlists, tile_path, tile, folder)
    cells = [netlists[name][1] for name in PERIPHERY_CELLS]
    width, length = (round(value * 1000) for value in sizes["keeper"])
    fourfold = {"keeper": (4 * width, length)}

    runs = {job.name: job for job in run_all(periphery_jobs(periphery, devices_only, fourfold), args.jobs)}
    limits, timing_lost = run_timing(periphery, list(CORNERS), args.jobs)
    runs.update({job.name: job for job in run_all(false_miss_jobs(periphery, limits), args.jobs)})

    rows = [(f"periphery.{kind}.{name.split('_')[1]}", float(value)) for name, (_, cell, resized) in netlists.items()
            for kind, value in (("extracted", cell is not None), ("resized", resized))]
    rows += [("periphery.column_standin", float(standin))]
    rows += [(f"periphery.size.{role}.{name}_um", value) for role, size in sizes.items()
             for name, value in zip(("w", "l"), size)]
    devcap = device_capacitance(runs)
    allowance, lengths = block_allowance(tile, devcap, CORNERS[ENERGY_CORNER][1])
    failures = []
    for part, found in (report_trip(runs), report_keeper(runs), report_segment(runs),
                        report_candidates(runs, periphery.choices(), sum(allowance.values())),
                        report_timing(limits), report_false_misses(runs), report_leakage(runs),
                        report_energy(runs, tile, sizes, cells, devcap, allowance, lengths)):
        rows += part
        failures += found
    lost = timing_lost + sum(job.get("periphery.lost_states") for job in runs.values())
    rows.append(("periphery.lost_states", lost))
    if failures:
        raise MeasurementError("; ".join(failures))
    write_results("periphery", rows)


# FOOTER
FOOTER_PORTS = ["VGND", "ACT", "RET", "VDD", "VSS"]
FOOTER_ROLES = ("footer_main", "footer_diode", "footer_retain")
SIGNOFF_CELLS = ROOT / "signoff" / "tincup_cells.limits.toml"
PENALTY_LIMIT_PCT = 25.0
PENALTY_AIM_PCT = 10.0
RETENTION_AIM_PCT = 35.0
RETENTION_SNM_CORNER = "ss_hot"
ON_TEST_V = 0.05
MAIN_FINGER = 0.5  # um, as drawn in tincup_footer
BOUNCE_SENSE = 1
CANDIDATE_SENSE = 1  # the two key senses differ by about 1 ps in the column study
FOOTER_MODES = ("active", "retention", "cutoff", "strapped")
# Footer sizes in nm in place of SIZES
FOOTER_CANDIDATES = {
    "main 1.0": {"footer_main": (1000, 130)},
    "main 0.5": {"footer_main": (500, 130)},
    "main L 0.2": {"footer_main": (2000, 200)},
    "diode 0.15": {"footer_diode": (150, 130)},
    "diode L 0.5": {"footer_diode": (300, 500)},
}


def footer_sizes(overrides=None):
    return role_sizes(FOOTER_ROLES, overrides)


def signoff_corners(path=SIGNOFF_CELLS):
    """Corner names of a sign-off limits file, each of which the runner must know."""
    import tomllib
    try:
        corners = [corner["name"] for corner in tomllib.loads(path.read_text())["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"cannot read the corners of {path} ({error})") from None
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise MeasurementError(f"{path.name} names corners the runner lacks: {unknown or 'none'}")
    return corners


def footer_role(nets):
    """Role of a footer device from its drain, gate and source."""
    drain, gate, source, _ = nets
    ends = {drain, source}
    if gate == "ACT" and ends == {"VGND", "VSS"}:
        return "footer_main"
    if gate == "VGND" and "VGND" in ends and "VSS" not in ends:
        return "footer_diode"
    if gate == "RET" and "VSS" in ends and "VGND" not in ends:
        return "footer_retain"
    return None


def check_footer(text, sizes):
    """The extracted footer must hold the three roles at the sizes of SIZES, fingers summed."""
    _, devices, _ = read_extracted(text, "tincup_footer", FOOTER_PORTS)
    found = {}
    for name, nets, _, params in devices:
        role = footer_role(nets)
        if role is None:
            raise MeasurementError(f"tincup_footer: {name} on {' '.join(nets)} has no footer role")
        found.setdefault(role, []).append((spice_value(params["w"]) * 1e6, spice_value(params["l"]) * 1e6))
    for role in FOOTER_ROLES:
        devices = found.get(role)
        if not devices:
            raise MeasurementError(f"tincup_footer has no {role}")
        width = sum(width for width, _ in devices)
        lengths = {round(length, 4) for _, length in devices}
        expected = sizes[role]
        if len(lengths) != 1 or not math.isclose(width, expected[0], rel_tol=SIZE_MATCH) \
                or not math.isclose(lengths.pop(), expected[1], rel_tol=SIZE_MATCH):
            raise MeasurementError(f"tincup_footer: the {role} is {width:.3f} um wide in {len(devices)} devices, "
                                   f"not {expected[0]:.3f}/{expected[1]:.3f} um as in SIZES (make pex)")


def without_diode(text):
    """The footer netlist with every device gated by VGND removed."""
    lines, removed = [], 0
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == "tincup_footer"
        if inside and words and words[0][0].upper() == "X" and len(words) > 3 and words[2].upper() == "VGND":
            removed += 1
            continue
        lines.append(line)
    if not removed:
        raise MeasurementError("the footer has no device gated by VGND to remove")
    return "\n".join(lines) + "\n"


def cut_tile(tile):
    """Word 0 of the tile with each storage inverter's gate on a net of its own (XW0Bn_Gh, XW0Bn_GhB)."""
    renamed = {}
    for bit in BITS:
        for half in (1, 2):
            node, bar = f"XW0B{bit}_D{half}", f"XW0B{bit}_D{half}B"
            renamed[node, bar] = f"XW0B{bit}_G{half}"
            renamed[bar, node] = f"XW0B{bit}_G{half}B"
    counts = dict.fromkeys(renamed.values(), 0)
    devices = []
    for name, nets, model, params in tile.devices:
        drain, gate, source, body = nets
        for (input_net, output_net), new in renamed.items():
            if gate == input_net and output_net in (drain, source):
                nets = [drain, new, source, body]
                counts[new] += 1
        devices.append((name, nets, model, params))
    wrong = [net for net, count in counts.items() if count != 2]
    if wrong:
        raise MeasurementError(f"the tile's storage inverters are not two devices each at {', '.join(wrong[:4])}")
    lines = [f".subckt tincup_tile {' '.join(tile.ports)}"]
    lines += [" ".join([name, *nets, model, *(f"{key}={value}" for key, value in params.items())])
              for name, nets, model, params in devices]
    lines += [f"{name} {first} {second} {value:.6g}" for name, first, second, value in tile.capacitors]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def footer_params(sizes):
    params = {"ng_footer_main": max(1, round(sizes["footer_main"][0] / MAIN_FINGER))}
    for role, (width, length) in sizes.items():
        params[f"w_{role}"], params[f"l_{role}"] = um(width), um(length)
    return params


class FooterJob(Job):
    def read(self, log):
        return read_counted(log, "footer.lost_states")


class Footer:
    """Netlists and sizes shared by the footer runs."""

    def __init__(self, tile_path, cut_path, precharge, footer, sizes):
        self.tile_path = tile_path
        self.cut_path = cut_path
        self.precharge = precharge
        self.footer = footer
        self.sizes = sizes

    def static(self, name, corner, state, sizes=None, footer=None):
        params = {**stored_params(uniform_pattern(state)), **footer_params(sizes or self.sizes),
                  "hold_gain": HOLD_GAIN, "vtest": f"{ON_TEST_V:g}", "faulty": int(footer is not None)}
        includes = [self.cut_path, self.precharge, footer or self.footer, SIZING / "periphery_tile.spice"]
        return FooterJob(name, "footer_static.spice", corner, params, includes=includes)

    def search(self, name, corner, keys, stored, gated, sizes=None):
        params = {**pattern_params(keys, stored), **footer_params(sizes or self.sizes), "gated": int(gated),
                  "cmiss": f"{MISS_LOAD_F:.3g}"}
        includes = [self.tile_path, self.precharge, self.footer, SIZING / "periphery_tile.spice"]
        return FooterJob(name, "footer_search.spice", corner, params, includes=includes)


def bounce_pattern(sense):
    """Word 0 misses in all six bits and word 1 matches."""
    keys = [sense] * len(BITS)
    return keys, [[1 - sense] * len(BITS), list(keys)]


def footer_jobs(footer, corners, nodiode):
    jobs = []
    for corner in corners:
        for state in LEAKAGE_STATES:
            jobs.append(footer.static(f"footer_static_{corner}_{state}", corner, state))
            jobs.append(footer.static(f"footer_nodiode_{corner}_{state}", corner, state, footer=nodiode))
        for sense in (0, 1):
            for kind in ("gated", "ungated"):
                jobs.append(footer.search(f"footer_search_{corner}_{kind}_key{sense}", corner, *delay_pattern(sense),
                                          kind == "gated"))
        jobs.append(footer.search(f"footer_bounce_{corner}", corner, *bounce_pattern(BOUNCE_SENSE), True))
    return jobs


def candidate_jobs(footer, corners, candidates):
    jobs = []
    for tag, sizes in enumerate(candidates.values(), 1):
        for state in LEAKAGE_STATES:
            for corner in (LEAKAGE_CORNER, RETENTION_SNM_CORNER):
                jobs.append(footer.static(f"footer_candidate{tag}_{corner}_{state}", corner, state, sizes=sizes))
        for corner in corners:
            jobs.append(footer.search(f"footer_candidate{tag}_search_{corner}_gated_key{CANDIDATE_SENSE}", corner,
                                      *delay_pattern(CANDIDATE_SENSE), True, sizes=sizes))
    return jobs


def retention_snm(run):
    """Hold SNM in mV of the weakest half of word 0, from one butterfly run."""
    values = {}
    for bit in BITS:
        for half in (1, 2):
            gap = run.get(f"footer.snm.b{bit}.h{half}.end_mv")
            if gap > END_GAP_MV:
                raise MeasurementError(f"{run.name}: the butterfly of bit {bit} half {half} ends "
                                       f"{gap:.1f} mV apart and cannot be read")
            values[f"b{bit}h{half}"] = run.get(f"footer.snm.b{bit}.h{half}.hold_mv")
    half, value = least(values)
    return value, half


def least(values):
    """Name and value of the smallest entry."""
    if not values:
        raise MeasurementError("nothing to take the least of")
    name = min(values, key=values.get)
    return name, values[name]


def penalty_pct(gated, ungated):
    if ungated <= 0:
        raise MeasurementError(f"the ungated delay is {ungated:g} ns")
    return 100 * (gated / ungated - 1)


def leakage_pct(run):
    strapped = run.get("footer.static.strapped.total_na")
    if strapped <= 0:
        raise MeasurementError(f"{run.name}: the strapped segment draws {strapped:g} nA")
    return 100 * run.get("footer.static.retention.total_na") / strapped


def check_holding(run, modes=("active", "retention", "strapped")):
    return [f"{run.name}: a holding element carries current in {mode}" for mode in modes
            if run.get(f"footer.static.{mode}.holding_pa") > HOLDING_LIMIT_PA]


def searched_delay(run):
    require(run, "footer.search.false_misses", 0)
    delay = run.get("footer.search.delay_ns")
    if delay >= DELAY_WINDOW_NS:
        raise MeasurementError(f"{run.name}: no miss within the {DELAY_WINDOW_NS} ns window")
    return delay


def configuration_figures(runs, stem, search_stem, corners, ungated):
    """Worst leakage over the states at tt_hot, least SNM at ss_hot and the penalty at every corner."""
    leak = {state: leakage_pct(runs[f"{stem}_{LEAKAGE_CORNER}_{state}"]) for state in LEAKAGE_STATES}
    snm = {state: retention_snm(runs[f"{stem}_{RETENTION_SNM_CORNER}_{state}"])[0] for state in LEAKAGE_STATES}
    senses = (0, 1) if search_stem == "footer_search" else (CANDIDATE_SENSE,)
    penalty = {corner: penalty_pct(max(searched_delay(runs[f"{search_stem}_{corner}_gated_key{sense}"])
                                       for sense in senses), ungated[corner]) for corner in corners}
    return {"leak_pct": worst(leak)[1], "snm_mv": least(snm)[1], "penalty_pct": worst(penalty)[1],
            "penalty_corner": corners.index(worst(penalty)[0])}


def rows_value(rows, name):
    found = [value for key, value in rows if key == name]
    if len(found) != 1:
        raise MeasurementError(f"{name} is in the rows {len(found)} times")
    return found[0]


def limit_failures(leak_pct, penalty, snm_mv):
    """The rows the chosen footer must meet: retention_leakage, footer_penalty and retention_snm_all."""
    failures = []
    if leak_pct > RETENTION_LIMIT_PCT:
        failures.append(f"retention leakage {leak_pct:.1f}% over {RETENTION_LIMIT_PCT:g}%")
    if penalty > PENALTY_LIMIT_PCT:
        failures.append(f"footer penalty {penalty:.1f}% over {PENALTY_LIMIT_PCT:g}%")
    if snm_mv < SNM_LIMIT:
        failures.append(f"retention SNM {snm_mv:.1f} mV under {SNM_LIMIT:g} mV")
    return failures


def study_footer(args):
    corners = signoff_corners()
    sizes = footer_sizes()
    folder = BUILD / "footer"
    folder.mkdir(parents=True, exist_ok=True)
    tile_path, standin = column_netlist()
    tile = Tile(tile_path.read_text())
    cut_path = folder / "tincup_tile.cut.spice"
    cut_path.write_text(cut_tile(tile))
    precharge = periphery_netlists(periphery_sizes(), periphery_sizes(), folder)["tincup_precharge"][0]
    drawn = PEX / "tincup_footer.spice"
    if drawn.is_file():
        check_footer(drawn.read_text(), sizes)
        footer_path = drawn
    else:
        footer_path = SIZING / "footer_cell.spice"
    nodiode = folder / "tincup_footer.nodiode.spice"
    nodiode.write_text(without_diode(footer_path.read_text()))
    print(f"tile {os.path.relpath(tile_path, ROOT)}, precharge {os.path.relpath(precharge, ROOT)}, "
          f"footer {os.path.relpath(footer_path, ROOT)}")
    print("footer (um): " + ", ".join(f"{role} {width:g}/{length:g}" for role, (width, length) in sizes.items()))
    footer = Footer(tile_path, cut_path, precharge, footer_path, sizes)

    # Candidates are schematic-level, so they are compared with the chosen sizes on the same footing.
    candidates = {name: footer_sizes(change) for name, change in FOOTER_CANDIDATES.items()
                  if footer_sizes(change) != sizes}
    schematic = Footer(tile_path, cut_path, precharge, SIZING / "footer_cell.spice", sizes)
    jobs = footer_jobs(footer, corners, nodiode) + candidate_jobs(schematic, corners, candidates)
    runs = {job.name: job for job in run_all(jobs, args.jobs)}

    rows = [("footer.extracted", float(footer_path == drawn)), ("footer.column_standin", float(standin))]
    rows += [(f"footer.size.{role}.{name}_um", value) for role, size in sizes.items()
             for name, value in zip(("w", "l"), size)]
    failures = []

    # MODES, LEAKAGE AND SNM
    print(f"{'corner':>8} {'state':>5} {'active':>7} {'retain':>7} {'cutoff':>7} {'bounce':>7} {'leak %':>7} "
          f"{'SNM mV':>7} {'half':>5} {'R_on':>7} {'I_ret nA':>8} {'I_cut nA':>8}")
    for corner in corners:
        bounce = runs[f"footer_bounce_{corner}"]
        searched_delay(bounce)
        peak = bounce.get("footer.search.vgnd_peak_mv")
        rows.append((f"footer.active.{corner}.bounce_peak_mv", peak))
        for state in LEAKAGE_STATES:
            run = runs[f"footer_static_{corner}_{state}"]
            failures += check_holding(run)
            figures = {f"{mode}_vgnd_mv": run.get(f"footer.static.{mode}.vgnd_mv") for mode in FOOTER_MODES[:3]}
            figures.update({f"{mode}_footer_na": run.get(f"footer.static.{mode}.footer_na")
                            for mode in FOOTER_MODES[:3]})
            figures.update({f"{mode}_total_na": run.get(f"footer.static.{mode}.total_na") for mode in FOOTER_MODES})
            figures["cutoff_holding_pa"] = run.get("footer.static.cutoff.holding_pa")
            figures["leak_pct"] = leakage_pct(run)
            figures["snm_mv"], half = retention_snm(run)
            figures["on_ohm"] = run.get("footer.static.on_ohm")
            rows += [(f"footer.{corner}.{state}.{name}", value) for name, value in figures.items()]
            print(f"{corner:>8} {state:>5} {figures['active_vgnd_mv']:7.2f} {figures['retention_vgnd_mv']:7.1f} "
                  f"{figures['cutoff_vgnd_mv']:7.1f} {peak:7.1f} {figures['leak_pct']:7.1f} {figures['snm_mv']:7.1f} "
                  f"{half:>5} {figures['on_ohm']:7.1f} {figures['retention_footer_na']:8.3f} "
                  f"{figures['cutoff_footer_na']:8.3f}")

    # RETENTION LEAKAGE AND SNM ROWS
    leak = {state: leakage_pct(runs[f"footer_static_{LEAKAGE_CORNER}_{state}"]) for state in LEAKAGE_STATES}
    state, ratio = worst(leak)
    rows += [("footer.retention.leak_pct", ratio), ("footer.retention.leak_state", float("01X".index(state)))]
    print(f"retention leakage at {LEAKAGE_CORNER}: {ratio:.1f}% (all {state}), limit {RETENTION_LIMIT_PCT:g}%, "
          f"aim {RETENTION_AIM_PCT:g}%")
    snm = {corner: least({state: retention_snm(runs[f"footer_static_{corner}_{state}"])[0]
                          for state in LEAKAGE_STATES})[1] for corner in corners}
    rows += [(f"footer.retention.{corner}.snm_mv", value) for corner, value in snm.items()]
    corner, value = least(snm)
    rows += [("footer.retention.snm_mv", snm[RETENTION_SNM_CORNER]), ("footer.retention.snm_all_mv", value)]
    print(f"retention SNM at {RETENTION_SNM_CORNER}: {snm[RETENTION_SNM_CORNER]:.1f} mV; least over the corners "
          f"{value:.1f} mV at {corner}; limit {SNM_LIMIT:g} mV")

    # FOOTER PENALTY
    ungated, penalties = {}, {}
    print(f"{'corner':>8} {'ungated':>8} {'gated':>8} {'penalty %':>9}")
    for corner in corners:
        delays = {}
        for kind in ("gated", "ungated"):
            delays[kind] = max(searched_delay(runs[f"footer_search_{corner}_{kind}_key{sense}"]) for sense in (0, 1))
        ungated[corner] = delays["ungated"]
        penalty = penalties[corner] = penalty_pct(delays["gated"], delays["ungated"])
        rows += [(f"footer.penalty.{corner}.gated_ns", delays["gated"]),
                 (f"footer.penalty.{corner}.ungated_ns", delays["ungated"]),
                 (f"footer.penalty.{corner}.penalty_pct", penalty)]
        print(f"{corner:>8} {delays['ungated']:8.3f} {delays['gated']:8.3f} {penalty:9.1f}")
    corner, penalty = worst(penalties)
    rows.append(("footer.penalty.penalty_pct", penalty))
    print(f"footer penalty {penalty:.1f}% at {corner}, limit {PENALTY_LIMIT_PCT:g}%, aim {PENALTY_AIM_PCT:g}%")
    failures += limit_failures(ratio, penalty, rows_value(rows, "footer.retention.snm_all_mv"))

    # DIODE DELETED
    # A butterfly that cannot be read means VGND has come so close to VDD that the lobe is gone.
    print(f"{'corner':>8} {'VGND mV':>8} {'SNM mV':>7}   (diode deleted, worst state)")
    deleted, unreadable = {}, []
    for corner in corners:
        states = [runs[f"footer_nodiode_{corner}_{state}"] for state in LEAKAGE_STATES]
        vgnd = max(run.get("footer.static.retention.vgnd_mv") for run in states)
        lost = max(run.get("footer.static.retention.lost") for run in states)
        rows += [(f"footer.nodiode.{corner}.lost_nodes", lost),
                 (f"footer.nodiode.{corner}.holding_pa",
                  max(run.get("footer.static.retention.holding_pa") for run in states))]
        try:
            deleted[corner] = least({run.name: retention_snm(run)[0] for run in states})[1]
        except MeasurementError:
            unreadable.append(corner)
        value = deleted.get(corner, math.nan)
        rows += [(f"footer.nodiode.{corner}.vgnd_mv", vgnd), (f"footer.nodiode.{corner}.snm_mv", value)]
        print(f"{corner:>8} {vgnd:8.1f} {value:7.1f}" + ("   butterfly cannot be read" if math.isnan(value) else ""))
    corner, value = least(deleted)
    caught = value < SNM_LIMIT
    rows += [("footer.nodiode.snm_all_mv", value), ("footer.nodiode.caught", float(caught)),
             ("footer.nodiode.worst_corner", float(corners.index(corner))),
             ("footer.nodiode.unreadable_corners", float(len(unreadable)))]
    print(f"diode deleted: least readable retention SNM {value:.1f} mV at {corner}, so retention_snm_all "
          f"{'fails there' if caught else 'passes there'}; "
          f"butterflies unreadable at {', '.join(unreadable) or 'no corner'}")

    # CANDIDATES
    table = {"chosen": configuration_figures(runs, "footer_static", "footer_search", corners, ungated)}
    for tag, name in enumerate(candidates, 1):
        table[name] = configuration_figures(runs, f"footer_candidate{tag}", f"footer_candidate{tag}_search",
                                            corners, ungated)
    print(f"{'candidate':>12} {'main':>9} {'diode':>9} {'retain':>9} {'leak %':>7} {'SNM mV':>7} {'penalty %':>9} "
          f"{'at':>8}")
    for name, figures in table.items():
        chosen = sizes if name == "chosen" else candidates[name]
        label = re.sub(r"\W+", "_", name)
        rows += [(f"footer.candidate.{label}.{key}", value) for key, value in figures.items()]
        print(f"{name:>12} " + " ".join(f"{width:g}/{length:g}".rjust(9) for width, length in chosen.values())
              + f" {figures['leak_pct']:7.1f} {figures['snm_mv']:7.1f} {figures['penalty_pct']:9.1f} "
              f"{corners[int(figures['penalty_corner'])]:>8}")

    rows.append(("footer.lost_states", sum(job.get("footer.lost_states") for job in runs.values())))
    if failures:
        raise MeasurementError("; ".join(failures))
    write_results("footer", rows, open_ended={f"footer.nodiode.{corner}.snm_mv" for corner in unreadable})


STUDIES = {"segment": study_segment, "halved": study_halved, "cell": study_cell,
           "storage": study_storage, "mismatch": study_mismatch,
           "review": study_review, "column": study_column,
           "periphery": study_periphery, "footer": study_footer}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=[*STUDIES, "all"])
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--width", action="append", type=float)
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2, 3, 4])
    parser.add_argument("--size", action="append", type=parse_size, metavar="ROLE=W,L",
                        help="periphery size in nm in place of tincup.floorplan.SIZES")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    studies = list(STUDIES) if args.study == "all" else [args.study]
    try:
        write_cells()
    except MeasurementError as error:
        sys.exit(f"sizing: {error}")
    failed = []
    for study in studies:
        # Remove the old figures first, so a failed study leaves none behind.
        (BUILD / f"{study}.txt").unlink(missing_ok=True)
        try:
            STUDIES[study](args)
        except MeasurementError as error:
            print(f"sizing {study}: {error}", file=sys.stderr)
            failed.append(study)
    if failed:
        sys.exit(f"sizing failed in {', '.join(failed)}")


if __name__ == "__main__":
    main()
