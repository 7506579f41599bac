import re

from sizing.common import (COMPARE_WIDTH, Job, MeasurementError, SAMPLES, SEED, STORE, compare_params, run_all,
                           spread, store_params, write_results)

MISMATCH = [("snm_mc", "ff_cold"), ("snm_mc", "fs_hot"), ("writetime_mc", "sf_cold"),
            ("writetime_mc", "ss_cold")]
TRIP_MISMATCH = ["sf_cold"]
SAMPLE = re.compile(r"\.s\d+$")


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
