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
FIGURE_LIKE = re.compile(r"^\s*([A-Za-z_]\w*\.[\w.]*\s*=|(segment|cap|snm|write|retention)\.)")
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
    def __init__(self, name, deck, corner, params, seed=None, overrides=None):
        self.name = name
        self.deck = deck
        self.corner = corner
        self.params = params
        self.seed = seed
        self.overrides = overrides or {}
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
        lines += [f".include {here / 'cells.spice'}",
                  f".include {here / self.deck}"]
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


STUDIES = {"segment": study_segment, "halved": study_halved, "cell": study_cell,
           "storage": study_storage, "mismatch": study_mismatch,
           "review": study_review}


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
