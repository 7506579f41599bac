from sizing.common import CORNERS, STORE, cell_jobs, cell_table, run_all, write_results


def study_cell(args):
    corners = args.corner or list(CORNERS)
    done = run_all(cell_jobs("cell", STORE, corners), args.jobs)
    rows = cell_table(done, "cell", corners, "chosen")
    write_results("cell", rows)
