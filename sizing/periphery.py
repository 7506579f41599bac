import math
import os
import re
import statistics

from sizing import common
from sizing.common import (AGREEMENT, BITS, CELL_ROLES, CORNERS, DELAY_KEYS, ENERGY_CORNER, HOLDING_LIMIT_PA,
                           HOLD_GAIN, Job, LEAKAGE_CORNER, LEAKAGE_STATES, MIN_WIDTH, MISS_LOAD_F, MeasurementError,
                           PERIPHERY_CELLS, RETENTION_LIMIT_PCT, ROLES, TILE_BITS, Tile, WORDS, agreement,
                           column_netlist, delay_pattern, energy_pattern, key_bits, pattern_params,
                           periphery_netlists, periphery_sizes, read_counted, require, run_all, stored_params, um,
                           uniform_pattern, worst, write_results)

# SEARCH LINE
LINE_WORDS = 16
FURTHER_WORDS = LINE_WORDS - len(WORDS)
LINE_BITS = LINE_WORDS * len(BITS)

# KEEPER RULE
KEEPER_CORNER = "ff_hot"
KEEPER_KEYS = ["111111", "000000"]
HOLD_LEVEL = 0.9  # of VDD
KEEPER_MARGIN = 2.0
LONGEST_EVALUATE_NS = 100.0
KEEPER_LENGTHS = [0.5, 0.75, 1.0]

# SENSE, PRECHARGE, DRIVER AND CANDIDATES
SENSE_LENGTHS = [0.13, 0.5, 1.0, 2.0]
PRECHARGE_FULL = 0.98  # of VDD
PRECHARGE_PHASE_NS = 1.0
CANDIDATE_CORNERS = ["ss_cold", "ss_hot"]
EVAL_AT_OUTPUT = "eval_at_output"  # not a role: the drawn NAND stacks with EVAL moved next to the output
CANDIDATES = {
    "precharge 0.15": {"precharge": (150, 130)},
    "precharge 0.2": {"precharge": (200, 130)},
    "keeper L 0.5": {"keeper": (150, 500)},
    "keeper L 0.75": {"keeper": (150, 750)},
    "keeper L 1.0": {"keeper": (150, 1000)},
    "keeper L 2.0": {"keeper": (150, 2000)},
    "keeper L 1.0, precharge 0.3": {"keeper": (150, 1000), "precharge": (300, 130)},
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
FOOTER = {"main": (2.0, 0.13), "diode": (0.3, 0.13), "retain": (0.3, 0.13)}  # um

# ENERGY
PERIPHERY_ENERGY_KEYS = ["111111", "101010"]
PLACEMENTS = {"word0": (True, False), "word1": (False, True)}  # the tile's words stand for a word's two segments
EVAL_GAP_NS = 0.8  # EVAL falls this long before PREB, in the segment and energy benches
OVERLAP_GAP_NS = 0.1
ENERGY_LIMIT_FJ = 8.0
DEVCAP_LENGTHS = (0.13, 1.0)
BLOCK_COLUMNS = 12
MATCH_GATE_DRAINS = 3  # minimum-width drains on MATCH


class PeripheryJob(Job):
    def read(self, log):
        return read_counted(log, "periphery.lost_states")


def size_params(sizes):
    params = {}
    for role, (width, length) in sizes.items():
        params[f"w_{role}"], params[f"l_{role}"] = um(width), um(length)
    return params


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
        includes += [common.SIZING / "periphery_tile.spice"] if tile else []
        includes += [common.SIZING / "periphery_load.spice"]
        return PeripheryJob(name, deck, corner, {**base, **params}, includes=includes, files=files,
                            overrides=after)


def false_miss_pattern(sense):
    """Both words store the key in every bit, so each of the twelve stacks has one device off."""
    keys = [sense, *DELAY_KEYS]
    return keys, [list(keys), list(keys)]


def matching_pattern(key):
    keys = key_bits(key)
    return keys, [list(keys), list(keys)]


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
    column_pitch = common.floorplan.COLUMN_WIDTH / 1000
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


def periphery_jobs(periphery, devices_only, fourfold, candidates):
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
    for tag, change in enumerate(candidates.values(), 1):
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
        for name, missing in PLACEMENTS.items():
            jobs.append(periphery.job(f"periphery_energy_{key}_{name}", "periphery_energy.spice", ENERGY_CORNER,
                                      {**segment, **pattern_params(*placement_pattern(key, missing))},
                                      after=cycle()))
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


def placement_pattern(key, missing):
    """Keys and stored values where only the words flagged in `missing` miss in every bit."""
    keys = key_bits(key)
    return keys, [[1 - value for value in keys] if flag else list(keys) for flag in missing]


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

        # MISS PLACEMENTS
        # One word missing pays its own ML and sense and every line, so the both-words run must be the worst.
        for name, missing in PLACEMENTS.items():
            run = runs[f"periphery_energy_{key}_{name}"]
            require(run, "periphery.energy.cycle2.missed_words", sum(missing))
            placed = energy_terms(run, match)
            share = sum(missing) / len(WORDS)
            ratio = agreement(placed["ml"], hand["ml"] * share)
            rows += [(f"{prefix}.{name}.{term}_fj_per_bit", value) for term, value in placed.items()]
            rows += [(f"{prefix}.{name}.total_fj_per_bit", sum(placed.values())), (f"{prefix}.{name}.ratio_ml", ratio)]
            if abs(ratio - 1) > AGREEMENT:
                failures.append(f"key {key}, {name} missing: ml is {ratio:.3f} of the hand figure")
            if sum(placed.values()) > totals[key]:
                failures.append(f"key {key}: {name} missing draws more than both words missing")
            print(f"{key:>7} {name} missing: {sum(placed.values()):.3f} fJ per bit, ML {placed['ml']:.3f} "
                  f"({ratio:.3f} of the hand figure)")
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
    folder = common.BUILD / "periphery"
    folder.mkdir(parents=True, exist_ok=True)
    netlists = periphery_netlists(periphery_sizes(), sizes, folder)
    tile_path, standin = column_netlist()
    tile = Tile(tile_path.read_text())
    devices_only = folder / "tincup_tile.devices.spice"
    devices_only.write_text(tile.text(capacitors=False))
    if standin:
        print(f"the extracted tile is not there, so the column is the stand-in {tile_path.relative_to(common.ROOT)}")
    for name, (path, cell, resized) in netlists.items():
        if resized:
            extracted = os.path.relpath(common.PEX / f"{name}.spice", common.ROOT)
            print(f"{name}: extracted netlist {extracted}, resized to the given sizes in "
                  f"{os.path.relpath(path, common.ROOT)}")
        else:
            print(f"{name}: {'extracted' if cell else 'schematic-level'} netlist {os.path.relpath(path, common.ROOT)}")
    print("sizes (um): " + ", ".join(f"{role} {width:g}/{length:g}" for role, (width, length) in sizes.items()))
    periphery = Periphery(sizes, netlists, tile_path, tile, folder)
    cells = [netlists[name][1] for name in PERIPHERY_CELLS]
    width, length = (round(value * 1000) for value in sizes["keeper"])
    fourfold = {"keeper": (4 * width, length)}

    candidates = {} if args.short else periphery.choices()
    runs = {job.name: job for job in run_all(periphery_jobs(periphery, devices_only, fourfold, candidates), args.jobs)}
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
                        report_candidates(runs, candidates, sum(allowance.values())),
                        report_timing(limits), report_false_misses(runs), report_leakage(runs),
                        report_energy(runs, tile, sizes, cells, devcap, allowance, lengths)):
        rows += part
        failures += found
    lost = timing_lost + sum(job.get("periphery.lost_states") for job in runs.values())
    rows.append(("periphery.lost_states", lost))
    if failures:
        raise MeasurementError("; ".join(failures))
    write_results("periphery", rows)
