from sizing.common import COMPARE_WIDTH, MIN_WIDTH, run_all, segment_jobs, worse_key, write_results

HALVED_CORNERS = ["ss_cold", "sf_cold"]
HALVED_REFERENCE = 0.3


def study_halved(args):
    # The drawable reference width shows what the halving does where it can
    # be drawn. The short form keeps the chosen width only.
    widths = [COMPARE_WIDTH] if args.short else sorted({COMPARE_WIDTH, HALVED_REFERENCE})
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
