import math
import os
import re

from sizing import common
from sizing.common import (BITS, CORNERS, DELAY_WINDOW_NS, END_GAP_MV, HOLDING_LIMIT_PA, HOLD_GAIN, Job,
                           LEAKAGE_CORNER, LEAKAGE_STATES, MISS_LOAD_F, MeasurementError, RETENTION_LIMIT_PCT,
                           SIZE_MATCH, SNM_LIMIT, Tile, column_netlist, delay_pattern, pattern_params,
                           periphery_netlists, periphery_sizes, read_counted, read_extracted, require, role_sizes,
                           run_all, spice_value, stored_params, um, uniform_pattern, worst, write_results)

FOOTER_PORTS = ["VGND", "ACT", "RET", "VDD", "VSS"]
FOOTER_ROLES = ("footer_main", "footer_diode", "footer_retain")
SIGNOFF_CELLS = common.ROOT / "signoff" / "tincup_cells.limits.toml"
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


def footer_candidates(sizes, short):
    """Candidate sizes that differ from the chosen ones, none in the short form."""
    if short:
        return {}
    return {name: footer_sizes(change) for name, change in FOOTER_CANDIDATES.items() if footer_sizes(change) != sizes}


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
        includes = [self.cut_path, self.precharge, footer or self.footer, common.SIZING / "periphery_tile.spice"]
        return FooterJob(name, "footer_static.spice", corner, params, includes=includes)

    def search(self, name, corner, keys, stored, gated, sizes=None):
        params = {**pattern_params(keys, stored), **footer_params(sizes or self.sizes), "gated": int(gated),
                  "cmiss": f"{MISS_LOAD_F:.3g}"}
        includes = [self.tile_path, self.precharge, self.footer, common.SIZING / "periphery_tile.spice"]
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
    folder = common.BUILD / "footer"
    folder.mkdir(parents=True, exist_ok=True)
    tile_path, standin = column_netlist()
    tile = Tile(tile_path.read_text())
    cut_path = folder / "tincup_tile.cut.spice"
    cut_path.write_text(cut_tile(tile))
    precharge = periphery_netlists(periphery_sizes(), periphery_sizes(), folder)["tincup_precharge"][0]
    drawn = common.PEX / "tincup_footer.spice"
    if drawn.is_file():
        check_footer(drawn.read_text(), sizes)
        footer_path = drawn
    else:
        footer_path = common.SIZING / "footer_cell.spice"
    nodiode = folder / "tincup_footer.nodiode.spice"
    nodiode.write_text(without_diode(footer_path.read_text()))
    print(f"tile {os.path.relpath(tile_path, common.ROOT)}, precharge {os.path.relpath(precharge, common.ROOT)}, "
          f"footer {os.path.relpath(footer_path, common.ROOT)}")
    print("footer (um): " + ", ".join(f"{role} {width:g}/{length:g}" for role, (width, length) in sizes.items()))
    footer = Footer(tile_path, cut_path, precharge, footer_path, sizes)

    candidates = footer_candidates(sizes, args.short)
    schematic = Footer(tile_path, cut_path, precharge, common.SIZING / "footer_cell.spice", sizes)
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
