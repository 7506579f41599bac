#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SIZING = Path(__file__).resolve().parent
ROOT = SIZING.parent
BUILD = ROOT / "build" / "sizing"
PEX = ROOT / "build" / "pex"

sys.path.insert(0, str(ROOT))
from tincup.spice import KIT_DEVICES, NetlistError, number, split_instance, subcircuits  # noqa: E402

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
FIGURE_LIKE = re.compile(r"^\s*([A-Za-z_]\w*\.[\w.]*\s*=|(segment|cap|snm|write|retention|column)\.)")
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
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    try:
        result = subprocess.run(["ngspice", "-b", str(top)], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        partial = [text.decode(errors="replace") if isinstance(text, bytes) else text or ""
                   for text in (expired.stdout, expired.stderr)]
        log.write_text("".join(partial))
        raise MeasurementError(f"ngspice timed out after {timeout} s") from None
    except OSError as error:
        raise MeasurementError(f"cannot start ngspice ({error})") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exit {result.returncode}")
    return result.stdout + result.stderr


def um(value):
    return f"{value:.3f}u"


class Job:
    def __init__(self, name, deck, corner, params, seed=None, overrides=None, includes=None):
        self.name = name
        self.deck = deck
        self.corner = corner
        self.params = params
        self.seed = seed
        self.overrides = overrides or {}
        self.includes = [SIZING / "cells.spice"] if includes is None else includes
        self.figures = {}
        self.error = None

    def write(self):
        folder = BUILD / "runs" / self.name
        folder.mkdir(parents=True, exist_ok=True)
        pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        shutil.copy(pdk / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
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

    def run(self):
        folder, top = self.write()
        try:
            self.figures = parse(simulate(folder, top))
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
        cells = subcircuits(text)
    except NetlistError as error:
        raise MeasurementError(f"cannot read the netlist ({error})") from None
    if name not in cells:
        raise MeasurementError(f"the netlist has no .subckt {name}")
    cell = cells[name]
    if [port.upper() for port in cell.ports] != [port.upper() for port in ports]:
        raise MeasurementError(f"{name} has the ports {' '.join(cell.ports)}, not {' '.join(ports)}")
    return cell


class Tile:
    def __init__(self, text):
        cell = read_cell(text, "tincup_tile", TILE_PORTS)
        self.ports = cell.ports
        self.devices = []
        self.capacitors = []
        for line in cell.lines:
            words = line.split()
            kind = words[0][0].upper()
            if kind == "X":
                try:
                    nets, model, params = split_instance(words[1:])
                except NetlistError as error:
                    raise MeasurementError(str(error)) from None
                if model not in KIT_DEVICES or len(nets) != 4:
                    raise MeasurementError(f"not a kit MOS device: '{line}'")
                self.devices.append((words[0], [net.upper() for net in nets], model, params))
            elif kind == "C" and len(words) == 4:
                self.capacitors.append((words[0], words[1].upper(), words[2].upper(), spice_value(words[3])))
            else:
                raise MeasurementError(f"the tile holds only kit devices and capacitors, not '{line}'")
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


STUDIES = {"segment": study_segment, "halved": study_halved, "cell": study_cell,
           "storage": study_storage, "mismatch": study_mismatch,
           "review": study_review, "column": study_column}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=[*STUDIES, "all"])
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--width", action="append", type=float)
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2, 3, 4])
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    studies = list(STUDIES) if args.study == "all" else [args.study]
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
