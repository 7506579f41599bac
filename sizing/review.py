import math

from sizing.common import (COMPARE_WIDTH, END_GAP_MV, Job, MeasurementError, PERIPHERY, SAMPLES, SEED, SNM_LIMIT,
                           STORE, compare_params, run_all, spread, store_params, um, worse_key, write_results)

RETENTION_CORNERS = ["ss_cold", "sf_cold", "ss_hot", "fs_hot"]
RETENTION_LEVELS = [0.0, 0.3, 0.5, 0.6, 0.7]
RETENTION_MISMATCH = {"corners": ["ss_cold", "sf_cold"], "vgnd": 0.6, "seed": SEED}
SEARCH_MISMATCH = {"corners": ["ss_cold", "sf_cold"], "seeds": range(12, 12 + SAMPLES),
                   "tstop": "2.0n"}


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
