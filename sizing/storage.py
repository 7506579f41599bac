from sizing.common import cell_jobs, cell_table, run_all, write_results

STORE_CANDIDATES = {
    "a": {"wax": 0.15, "lax": 0.13, "wpd": 0.2, "lpd": 0.13, "wpu": 0.15, "lpu": 0.13},
    "b": {"wax": 0.2, "lax": 0.13, "wpd": 0.3, "lpd": 0.13, "wpu": 0.15, "lpu": 0.13},
    "c": {"wax": 0.15, "lax": 0.13, "wpd": 0.3, "lpd": 0.13, "wpu": 0.15, "lpu": 0.13},
    "d": {"wax": 0.2, "lax": 0.13, "wpd": 0.4, "lpd": 0.13, "wpu": 0.15, "lpu": 0.13},
    "e": {"wax": 0.2, "lax": 0.13, "wpd": 0.3, "lpd": 0.13, "wpu": 0.15, "lpu": 0.26},
}
STORE_CORNERS = ["ss_cold", "sf_cold", "ff_cold", "fs_hot"]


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
