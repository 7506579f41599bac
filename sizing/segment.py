from sizing.common import COMPARE_WIDTH, figure, run_all, segment_jobs, worse_key, write_results

WIDTHS = [0.15, 0.3, 0.45, 0.6]
SEGMENT_CORNERS = ["ss_cold", "sf_cold", "ff_hot", "tt"]


def study_segment(args):
    widths = args.width or ([COMPARE_WIDTH] if args.short else WIDTHS)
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
