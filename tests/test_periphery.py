import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

import study

common = study.module("common")
column_study = study.module("column")
periphery_study = study.module("periphery")
runner = study.module("run")

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "periphery"
COLUMN = ROOT / "tests" / "cases" / "column"

VDD = 1.2
TILE_ML_F = 12e-15  # per match line in known_tile.spice
LINE_F = 16e-15  # per search line: 2 fF in the tile and 14 further words of 1 fF
PREB_F = 3e-15
EVAL_F = 5e-15
CHOSEN = {"precharge": (0.3, 0.13), "keeper": (0.3, 1.0), "sense_p": (0.15, 0.13), "sense_n": (0.15, 0.13),
          "driver_n": (0.4, 0.13), "driver_p": (0.8, 0.13), "nand_n": (0.15, 0.13), "nand_p": (0.15, 0.13),
          "inverter_n": (0.15, 0.13), "inverter_p": (0.15, 0.13)}


def known_bench(folder, deck, keys, stored, devices=COLUMN / "standins.spice", extra=(), after=None, files=None,
                **params):
    """A deck on known_tile.spice with the ideal periphery of cells.spice, at vdd = 1.2 V."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    values = {**periphery_study.size_params(CHOSEN), "cmiss": "1f", "words": 14, "kick_near": 0, "kick_far": 0,
              **{f"cword_{line}{bit}": "1f" for bit in common.BITS for line in ("sl", "slb")},
              **common.pattern_params(keys, stored), **params}
    lines = ["periphery known capacitances", f".param vdd={VDD}"]
    lines += [f".param {key}={value}" for key, value in values.items()]
    includes = [devices, COLUMN / "known_tile.spice", CASES / "cells.spice", ROOT / "sizing" / "periphery_tile.spice",
                ROOT / "sizing" / "periphery_load.spice", ROOT / "sizing" / deck]
    lines += [f".include {path}" for path in includes]
    lines += list(extra) + [f".param {key}={value}" for key, value in (after or {}).items()]
    (folder / "top.cir").write_text("\n".join(lines + [".end"]) + "\n")
    return periphery_study.PeripheryJob.read(None, common.simulate(folder, folder / "top.cir", timeout=120))


def fj(farads, count=1):
    return count * farads * VDD**2 * 1e15


# ENERGY BENCH
def test_energy_reads_c_v2_of_preb_eval_lines_and_match_lines(tmp_path):
    figures = known_bench(tmp_path, "periphery_energy.spice", *common.energy_pattern("111111"),
                          extra=[f"CPREB preb 0 {PREB_F}", f"CEVAL eval 0 {EVAL_F}"])
    cycle = "periphery.energy.cycle2"
    assert figures[f"{cycle}.preb_fj"] == pytest.approx(fj(PREB_F), rel=0.02)
    assert figures[f"{cycle}.eval_fj"] == pytest.approx(fj(EVAL_F), rel=0.02)
    assert figures[f"{cycle}.line_fj"] == pytest.approx(fj(LINE_F, 6), rel=0.02)
    assert figures[f"{cycle}.ml_fj"] == pytest.approx(fj(TILE_ML_F, 2), rel=0.02)
    assert abs(figures[f"{cycle}.driver_fj"]) < 0.02 * fj(LINE_F, 6)
    assert figures[f"{cycle}.missed_words"] == 2
    # The first cycle starts precharged, so it never pays for the match lines (DR9).
    assert not column_study.agrees(figures["periphery.energy.cycle1.ml_fj"], fj(TILE_ML_F, 2))


def test_matching_run_keeps_both_match_lines(tmp_path):
    figures = known_bench(tmp_path, "periphery_energy.spice", *periphery_study.matching_pattern("101010"))
    assert figures["periphery.energy.cycle2.matched_words"] == 2
    assert figures["periphery.energy.cycle2.ml_fj"] < 0.02 * fj(TILE_ML_F, 2)
    assert figures["periphery.energy.cycle2.line_fj"] == pytest.approx(fj(LINE_F, 6), rel=0.02)


def test_charge_run_reads_the_tile_and_the_further_gates(tmp_path):
    figures = known_bench(tmp_path, "periphery_charge.spice", *common.energy_pattern("000001"))
    assert figures["periphery.cap.ml1_ff"] == pytest.approx(12, rel=0.02)
    assert figures["periphery.cap.sl0_ff"] == pytest.approx(2, rel=0.02)
    assert abs(figures["periphery.cap.sl1_ff"]) < 0.01


def test_device_capacitance_per_micron(tmp_path):
    figures = known_bench(tmp_path, "periphery_devcap.spice", *common.energy_pattern("000000"),
                          devices=CASES / "devices.spice", l_short="0.13u", l_long="1u")
    expected = {"gn1": 1.13, "gn2": 2.0, "gp1": 1.13, "gp2": 2.0, "dn": 0.5, "dp": 0.5}
    for name, value in expected.items():
        assert figures[f"periphery.devcap.{name}_ff"] == pytest.approx(value, rel=0.01)


# SEGMENT BENCH
# The ideal driver's line charges through 1 kOhm (16 ps) 35 ps after EVAL, ML falls through two 1 kOhm switches and
# rises through 10 kOhm (120 ps).
def test_segment_times_the_miss_from_eval_and_from_the_line(tmp_path):
    figures = known_bench(tmp_path, "periphery_segment.spice", *common.delay_pattern(1))
    segment = "periphery.segment"
    assert figures[f"{segment}.word0_missed"] == 1
    assert figures[f"{segment}.word1_missed"] == 0
    assert figures[f"{segment}.line_rise_ps"] == pytest.approx(16 * 2.2, abs=6)
    assert figures[f"{segment}.line_down_ps"] == pytest.approx(35 + 16 * math.log(10), abs=8)
    assert figures[f"{segment}.line_low"] == 1
    assert figures[f"{segment}.from_eval_ns"] - figures[f"{segment}.from_line_ns"] == \
        pytest.approx(figures[f"{segment}.line_delay_ps"] * 1e-3, abs=1e-4)
    assert 0 < figures[f"{segment}.from_line_ns"] < 0.05
    assert figures[f"{segment}.precharge_ns"] == pytest.approx(0.12 * 3.9, abs=0.01)
    assert figures["periphery.lost_states"] == 0


def test_a_line_still_high_at_the_end_is_flagged(tmp_path):
    # EVAL falls at 3.2 ns, and the ideal driver lets the line go 35 ps later.
    figures = known_bench(tmp_path, "periphery_segment.spice", *common.delay_pattern(1), after={"tstop": "3.24n"})
    assert figures["periphery.segment.line_low"] == 0
    assert figures["periphery.segment.line_down_ps"] == pytest.approx(15, abs=2)


def test_a_miss_that_never_comes_prints_the_window(tmp_path):
    keys, stored = periphery_study.false_miss_pattern(0)
    figures = known_bench(tmp_path, "periphery_segment.spice", keys, stored)
    assert figures["periphery.segment.word0_missed"] == 0
    assert figures["periphery.segment.from_eval_ns"] == pytest.approx(2.0)


def test_a_late_key_glitches_the_matching_word(tmp_path):
    keys, stored = periphery_study.false_miss_pattern(1)
    figures = known_bench(tmp_path, "periphery_segment.spice", keys, stored, after={"setup": "-150p"})
    assert figures["periphery.segment.word0_missed"] == 1
    assert figures["periphery.segment.word1_missed"] == 1


# SETUP AND HOLD BENCH
def test_timing_trials_read_glitch_and_line_times(tmp_path):
    spec = [("keyrise", 400, 400), ("keyrise", -100, 400), ("keyrise", 400, -100), ("maskon", 400, 400)]
    figures = known_bench(tmp_path, "periphery_timing.spice", *common.energy_pattern("000000"),
                          files=periphery_study.timing_files(spec), trials=len(spec), cword_sl="1f", cword_slb="1f")
    settled, late, early, masked = periphery_study.timing_results(SimpleNamespace(get=figures.__getitem__), len(spec))
    assert settled[0] < 1 and settled[1] == pytest.approx(35 + 37, abs=8)
    assert settled[2] == pytest.approx(35 + 2, abs=8)
    assert late[0] > 0.9 * VDD * 1e3 and late[1] == pytest.approx(settled[1] + 100, abs=8)
    assert early[0] > 0.9 * VDD * 1e3 and early[2] == pytest.approx(settled[2] - 100, abs=8)
    assert masked[1] == -1 and masked[2] == -1


# KEEPER BENCH
def test_keeper_bench_reads_leakage_coupling_and_candidates(tmp_path):
    figures = known_bench(tmp_path, "periphery_keeper.spice", *periphery_study.matching_pattern("111111"),
                          extra=["CCOUPLE ml0 sl0 1f", "RLEAK ml0 0 10meg"], after={"thold": "5n"},
                          level=0.9, l_candidate1="0.5u", l_candidate2="1u", l_candidate3="2u")
    keeper = "periphery.keeper"
    assert figures[f"{keeper}.couple_fc"] == pytest.approx(-1.2, rel=0.03)
    assert figures[f"{keeper}.leak_vdd_na"] == pytest.approx(120, rel=0.02)
    assert figures[f"{keeper}.leak_na"] == pytest.approx(108, rel=0.02)
    assert figures[f"{keeper}.candidate1_na"] == pytest.approx(120e3, rel=0.02)
    # Word 1 has 0.325 ns of the 120 ps precharge and nothing to droop through afterwards.
    assert figures[f"{keeper}.hold_ml_min"] == pytest.approx(1 - math.exp(-0.325 / 0.12), abs=0.01)
    assert figures[f"{keeper}.hold_ml_end"] == pytest.approx(figures[f"{keeper}.hold_ml_min"], abs=1e-3)


# RULES AND PICKS
@pytest.mark.parametrize("other_mv, passes", [(107.9, True), (108.1, False)])
def test_glitch_limit_is_ten_percent_of_vdd(other_mv, passes):
    assert periphery_study.trial_passes("setup", (other_mv, 400, 100), (1, 400, 100), 1.08) is passes


@pytest.mark.parametrize("rise_ps, passes", [(439.9, True), (440.1, False), (-1, False)])
def test_setup_allows_ten_percent_push_out(rise_ps, passes):
    assert periphery_study.trial_passes("setup", (1, rise_ps, 100), (1, 400, 100), 1.2) is passes


@pytest.mark.parametrize("fall_ps, passes", [(0.0, True), (-0.1, False)])
def test_hold_keeps_the_line_until_eval_falls(fall_ps, passes):
    assert periphery_study.trial_passes("hold", (1, 400, fall_ps), (1, 400, 100), 1.2) is passes


def test_a_case_without_selected_line_is_held_to_the_glitch_only():
    assert periphery_study.trial_passes("setup", (1, -1, -1), (1, -1, -1), 1.2)


@pytest.mark.parametrize("limit", [-317.0, -12.5, 0.0, 47.0, 319.0])
def test_bracket_finds_the_limit(limit):
    bracket = periphery_study.Bracket()
    while not bracket.done():
        bracket.update([(time, time >= limit) for time in bracket.trials()])
    assert bracket.low < limit <= bracket.high
    assert bracket.high - bracket.low <= periphery_study.TIMING_RESOLUTION_PS


@pytest.mark.parametrize("low_passes, high_passes, message", [(True, True, "below"), (False, False, "above")])
def test_bracket_refuses_a_limit_outside(low_passes, high_passes, message):
    bracket = periphery_study.Bracket()
    low, *_, high = bracket.trials()
    with pytest.raises(common.MeasurementError, match=message):
        bracket.update([(low, low_passes), (high, high_passes)])


@pytest.mark.parametrize("first, second", [(20.0, 35.0), (35.0, 20.0)])
def test_worst_case_is_the_largest(first, second):
    limits = {("tt", case, "setup"): 5.0 for case in periphery_study.TIMING_CASES}
    limits["tt", "keyrise", "setup"], limits["tt", "maskoff", "setup"] = first, second
    assert periphery_study.worst_case(limits, "tt", "setup") == ("keyrise" if first > second else "maskoff", 35.0)


@pytest.mark.parametrize("slow, row", [(1.66, "search_delay"), (1.64, "datasheet_delay")])
def test_fault_aim_needs_ten_percent_past_the_row(slow, row):
    assert periphery_study.fault_aim({"ss_cold": 0.7, "sf_cold": 0.5}, {"ss_cold": slow, "sf_cold": 0.9})[0] == row


@pytest.mark.parametrize("ss, sf, corner", [(1.4, 0.9, "ss_cold"), (1.2, 1.0, "sf_cold")])
def test_fault_aim_takes_the_corner_of_the_largest_change(ss, sf, corner):
    assert periphery_study.fault_aim({"ss_cold": 0.7, "sf_cold": 0.5}, {"ss_cold": ss, "sf_cold": sf}) == \
        ("datasheet_delay", corner)


def test_gate_capacitance_is_linear_in_length():
    devcap = {"gn1": 1.0, "gn2": 3.0, "gp1": 2.0, "gp2": 2.0, "dn": 0.5, "dp": 0.4}
    middle = (periphery_study.DEVCAP_LENGTHS[0] + periphery_study.DEVCAP_LENGTHS[1]) / 2
    assert periphery_study.gate_cap(devcap, "n", 0.5, middle) == pytest.approx(1.0)
    assert periphery_study.drain_cap(devcap, "p", 2.0) == pytest.approx(0.8)


# SIZES AND NETLISTS
def test_sizes_come_from_the_floorplan_with_overrides():
    sizes = common.periphery_sizes({"keeper": (150, 2000)})
    assert sizes["keeper"] == (0.15, 2.0)
    assert set(sizes) == set(common.ROLES)


@pytest.mark.parametrize("change, message", [
    ({"keeper": None}, "not a .width, length. pair"),
    ({"sense_n": (100, 500)}, "below the kit"),
])
def test_sizes_refuse_a_bad_entry(monkeypatch, change, message):
    monkeypatch.setattr(common.floorplan, "SIZES", {**common.floorplan.SIZES, **change})
    with pytest.raises(common.MeasurementError, match=message):
        common.periphery_sizes()


def test_sizes_refuse_a_missing_role(monkeypatch):
    monkeypatch.setattr(common.floorplan, "SIZES", {role: size for role, size in common.floorplan.SIZES.items()
                                                   if role != "nand_p"})
    with pytest.raises(common.MeasurementError, match="no nand_p"):
        common.periphery_sizes()


@pytest.mark.parametrize("text", ["keeper=150", "gate=150,130", "keeper=0.15,1"])
def test_size_option_refuses(text):
    with pytest.raises(Exception, match="ROLE=WIDTH,LENGTH"):
        runner.parse_size(text)


def precharge_cell(text=None):
    text = text or (CASES / "precharge.spice").read_text()
    return common.Cell(text, "tincup_precharge", common.PERIPHERY_CELLS["tincup_precharge"][0])


def test_extracted_precharge_matches_its_sizes_with_fingers_summed():
    common.check_precharge(precharge_cell(), CHOSEN)
    assert precharge_cell().wire("PREB") == pytest.approx(1.117781e-15)


@pytest.mark.parametrize("role, size", [("keeper", (0.15, 1.0)), ("sense_n", (0.15, 0.5)), ("precharge", (0.5, 0.13))])
def test_extracted_precharge_refuses_other_sizes(role, size):
    with pytest.raises(common.MeasurementError, match=f"the {role} is"):
        common.check_precharge(precharge_cell(), {**CHOSEN, role: size})


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X$3 MISS ML VSS", "X$3 MISS ML VDD"), "no sg13_lv_nmos gated by ML"),
    (lambda text: text.replace("0.187726f", "0.18.7f"), "SPICE value"),
    (lambda text: text.replace("Cext_5 MISS VSS 0.25f", "R1 MISS VSS 1k"), "only kit devices"),
    (lambda text: text.replace("ML PREB MISS VDD VSS", "ML MISS PREB VDD VSS", 1), "has the ports"),
], ids=["missing sense", "garbled value", "resistor", "port order"])
def test_extracted_precharge_refuses_a_garbled_netlist(change, message):
    with pytest.raises(common.MeasurementError, match=message):
        common.check_precharge(precharge_cell(change((CASES / "precharge.spice").read_text())), CHOSEN)


def driver_cell(text=None):
    text = text or (CASES / "sldriver.spice").read_text()
    return common.Cell(text, "tincup_sldriver", common.PERIPHERY_CELLS["tincup_sldriver"][0])


def test_extracted_driver_matches_its_sizes():
    common.check_driver(driver_cell(), CHOSEN)
    with pytest.raises(common.MeasurementError, match="devices of driver_p are 1.600 um wide"):
        common.check_driver(driver_cell(), {**CHOSEN, "driver_p": (1.2, 0.13)})


def test_extracted_driver_is_checked_role_by_role():
    # The PMOS widths per length are those of CHOSEN, but 0.15 um has moved from each output PMOS to the NAND.
    text = (CASES / "sldriver.spice").read_text().replace("SL TRUEB VDD VDD sg13_lv_pmos w=8e-07",
                                                          "SL TRUEB VDD VDD sg13_lv_pmos w=6.5e-07")
    text = text.replace("SLB COMPB VDD VDD sg13_lv_pmos w=8e-07", "SLB COMPB VDD VDD sg13_lv_pmos w=6.5e-07")
    text = text.replace("TRUEB EVAL VDD VDD sg13_lv_pmos w=1.5e-07", "TRUEB EVAL VDD VDD sg13_lv_pmos w=3e-07")
    text = text.replace("COMPB EVAL VDD VDD sg13_lv_pmos w=1.5e-07", "COMPB EVAL VDD VDD sg13_lv_pmos w=3e-07")
    with pytest.raises(common.MeasurementError, match="devices of (nand_p|driver_p)"):
        common.check_driver(driver_cell(text), CHOSEN)


def test_driver_device_without_a_role_fails():
    text = (CASES / "sldriver.spice").read_text().replace("X$1 SKB SK VDD", "X$1 SKB SL VDD")
    with pytest.raises(common.MeasurementError, match="X\\$1 .* has no role"):
        driver_cell(text).roles()


def test_fourfold_copy_widens_only_the_keeper():
    text = precharge_cell().resized(CHOSEN, {"keeper": (1200, 1000)})
    copy = precharge_cell(text)
    common.check_precharge(copy, {**CHOSEN, "keeper": (1.2, 1.0)})
    assert text.count("w=6e-07") == 2
    assert [device[1:] for device in copy.devices if device[0] != "X$1" and device[0] != "X$5"] == \
        [device[1:] for device in precharge_cell().devices if device[0] != "X$1" and device[0] != "X$5"]


def test_resized_fingers_scale_their_junction_areas_only():
    text = precharge_cell().resized(CHOSEN, {"keeper": (450, 500)})
    keeper = next(line for line in text.splitlines() if line.startswith("X$1 "))
    assert "w=2.25e-07 l=5e-07 as=1.5075e-13 ad=8.325e-14 ps=1.34e-06 pd=7.4e-07" in keeper
    assert precharge_cell(text).capacitors == precharge_cell().capacitors


@pytest.mark.parametrize("width, fingers", [(300, 2), (299, 1), (150, 1)])
def test_resized_copy_drops_fingers_below_the_minimum_width(width, fingers):
    copy = precharge_cell(precharge_cell().resized(CHOSEN, {"keeper": (width, 1000)}))
    keepers = copy.role("sg13_lv_pmos", "MISS", ("ML", "VDD"))
    assert len(keepers) == fingers
    assert sum(finger_width for _, finger_width, _ in keepers) == pytest.approx(width / 1000)
    assert min(finger_width for _, finger_width, _ in keepers) >= common.MIN_WIDTH - 1e-9


def test_eval_moves_next_to_the_output_of_both_stacks():
    # The case has EVAL next to the output, so the drawn order (EVAL at the foot) is made first.
    text = (CASES / "sldriver.spice").read_text()
    for name, gate in (("X$8", "SMB"), ("X$10", "EVAL"), ("X$16", "SMB"), ("X$18", "EVAL")):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        words = line.split()
        text = text.replace(line, " ".join([*words[:2], gate, *words[3:]]))
    moved = driver_cell(text).eval_at_output()
    gates = {name: nets[1] for name, nets, _, _, _ in moved.devices}
    assert (gates["X$8"], gates["X$10"], gates["X$16"], gates["X$18"]) == ("EVAL", "SMB", "EVAL", "SMB")
    common.check_driver(moved, CHOSEN)


def test_eval_order_refuses_a_broken_stack():
    text = (CASES / "sldriver.spice").read_text().replace("X$9 TRUE1 SK TRUE2", "X$9 TRUE3 SK TRUE2")
    with pytest.raises(common.MeasurementError, match="not a chain"):
        driver_cell(text).eval_at_output()


WIRES = ["Cext_1 TRUEB VSS 1.5f", "Cext_2 SL SKB 0.4f", "Cext_3 TRUEB SL 0.1f", "Cext_4 COMPB VDD 1.7f",
         "Cext_5 SLB VSS 1.2f", "Cext_6 EVAL VSS 0.8f", "Cext_7 SKB VSS 3f"]


def wired_driver():
    """The driver case with its own capacitors replaced by WIRES."""
    lines = [line for line in (CASES / "sldriver.spice").read_text().splitlines() if not line.startswith("C")]
    return "\n".join(lines).replace(".ends", "\n".join(WIRES) + "\n.ends") + "\n"


def test_hand_figure_adds_the_extracted_driver_wire_of_the_switching_nets():
    devcap = {"gn1": 1.0, "gn2": 3.0, "gp1": 2.0, "gp2": 2.0, "dn": 0.5, "dp": 0.4}
    bare = periphery_study.hand_capacitances(devcap, CHOSEN)
    wired = periphery_study.hand_capacitances(devcap, CHOSEN, precharge_cell(), driver_cell(wired_driver()))
    assert wired["driver_sl"] - bare["driver_sl"] == pytest.approx(1.5 + 0.4 + 2 * 0.1)
    assert wired["driver_slb"] - bare["driver_slb"] == pytest.approx(1.7 + 1.2)
    assert wired["eval"] - bare["eval"] == pytest.approx(0.8)
    assert bare["driver_sl"] == bare["driver_slb"]


@pytest.mark.parametrize("key", ["111111", "000000", "000001"])
def test_hand_driver_term_follows_the_rising_line(key):
    capacitance = {"ml": 1.0, "miss": 1.0, "preb": 1.0, "driver_sl": 4.0, "driver_slb": 6.0, "eval": 1.0}
    tile = SimpleNamespace(wire=lambda net: 1e-15)
    charge = SimpleNamespace(get=lambda name: 0.0)
    hand = periphery_study.hand_terms(key, tile, charge, capacitance, VDD)[0]
    rising = key.count("1") * 4.0 + key.count("0") * 6.0
    assert hand["driver"] == pytest.approx(rising * VDD**2 / periphery_study.LINE_BITS)


@pytest.mark.parametrize("first, second", [(0.80, 0.83), (0.83, 0.80)])
def test_candidate_takes_the_slower_corner(first, second):
    def segment(delay, down):
        figures = {f"periphery.segment.{name}": 1.0 for name in periphery_study.CANDIDATE_SEGMENT}
        figures.update({"periphery.segment.from_line_ns": delay, "periphery.segment.line_down_ps": down})
        return SimpleNamespace(get=figures.__getitem__)

    energy = SimpleNamespace(get=lambda name: 12.0 if name.endswith(("ml_fj", "sense_fj", "preb_fj")) else 96.0)
    figures = periphery_study.candidate_figures([segment(first, 1000 * second), segment(second, 1000 * first)], energy, 0.5)
    assert figures["from_line_ns"] == 0.83 and figures["line_down_ps"] == 830
    assert figures["total_fj_per_bit"] == pytest.approx(6.0)
    assert figures["block_fj_per_bit"] == pytest.approx(6.5)


@pytest.mark.parametrize("log, message", [
    ("periphery.segment.word0_missed = 1\n", "printed no periphery.lost_states"),
    ("Warning from checkvalid: vector x is not available\nperiphery.lost_states = 0\n", "could not evaluate"),
    ("periphery.keeper.leak_na = 2,5\nperiphery.lost_states = 0\n", "cannot read"),
], ids=["no lost_states", "unevaluated vector", "garbled"])
def test_periphery_log_refuses(log, message):
    with pytest.raises(common.MeasurementError, match=message):
        periphery_study.PeripheryJob.read(None, log)


# THE STUDY ON FAKE LOGS
SETUP_LIMIT_PS = 20.0
HOLD_LIMIT_PS = -50.0
TRIAL = re.compile(r"setup=(\S+)p hold=(\S+)p .* selsl=(\d) selslb=(\d)")


def timing_log(folder):
    lines = []
    for index, line in enumerate((folder / "trials.spice").read_text().splitlines()):
        setup, hold, sl, slb = TRIAL.search(line).groups()
        glitch = float(setup) < SETUP_LIMIT_PS or float(hold) < HOLD_LIMIT_PS
        selected = sl == "1" or slb == "1"
        figures = {"other_mv": 500 if glitch else 1, "rise_ps": 400 if selected else -1,
                   "fall_ps": 100 if selected else -1}
        lines += [f"periphery.timing.t{index}.{name} = {value}" for name, value in figures.items()]
    return lines


# With the stand-in column and the fake device capacitances below, the hand figure is 4.267 fJ per bit
# for ML and 1.723 fJ for the lines and drivers together.
ML_FJ = 12 * 4.267 * 1.08


def energy_figures(name):
    match = "match" in name
    missed = 0 if match else 1 if name.endswith(("_word0", "_word1")) else 2
    figures = {}
    for cycle in (1, 2):
        ml = 0.0 if cycle == 1 else ML_FJ * missed / 2
        figures.update({f"periphery.energy.cycle{cycle}.{term}_fj": value for term, value in (
            ("ml", ml), ("sense", 3.5 * missed), ("line", 96 * 1.55), ("driver", 96 * 0.3), ("preb", 1.5),
            ("eval", 8.0), ("cells", 0.0), ("bitlines", 0.0))})
        figures[f"periphery.energy.cycle{cycle}.missed_words"] = missed
        figures[f"periphery.energy.cycle{cycle}.matched_words"] = 2 - missed
    return figures


def fake_figures(name):
    """Round figures that pass, by run name."""
    if name.startswith("periphery_trip"):
        return {"periphery.trip.cell_v": 0.55, **{f"periphery.trip.candidate{index}_v": 0.55 for index in range(1, 5)}}
    if name.startswith("periphery_keeper"):
        return {"periphery.keeper.couple_fc": -0.7, "periphery.keeper.leak_vdd_na": 25, "periphery.keeper.leak_na": 24,
                "periphery.keeper.keeper_na": 1600, "periphery.keeper.candidate1_na": 3200,
                "periphery.keeper.candidate2_na": 1600, "periphery.keeper.candidate3_na": 800,
                "periphery.keeper.miss_mv": 0.1, "periphery.keeper.hold_ml_min": 0.998,
                "periphery.keeper.hold_miss_peak": 0.003}
    if name.startswith(("periphery_segment", "periphery_fourfold", "periphery_false", "periphery_candidate")) \
            and not name.endswith("_energy"):
        slow = 2.0 if "fourfold" in name else 1.0
        return {"periphery.segment.from_eval_ns": 0.9 * slow, "periphery.segment.from_line_ns": 0.65 * slow,
                "periphery.segment.line_delay_ps": 270, "periphery.segment.line_rise_ps": 260,
                "periphery.segment.line_down_ps": 420, "periphery.segment.line_low": 1,
                "periphery.segment.precharge_ns": 0.53,
                "periphery.segment.ml_precharged": 0.9997,
                "periphery.segment.word0_missed": 0 if "false" in name else 1, "periphery.segment.word1_missed": 0}
    if name.startswith(("periphery_energy", "periphery_overlap", "periphery_candidate")):
        return energy_figures(name)
    if name.startswith("periphery_charge"):
        return {**{f"periphery.cap.{line}{bit}_ff": 0.5 for bit in common.BITS for line in ("sl", "slb")},
                "periphery.cap.ml0_ff": 5.0, "periphery.cap.ml1_ff": 5.0}
    if name == "periphery_devcap":
        return {f"periphery.devcap.{part}_ff": value for part, value in
                (("gn1", 1.2), ("gn2", 9.0), ("gp1", 1.2), ("gp2", 9.0), ("dn", 0.6), ("dp", 0.7))}
    if name.startswith("periphery_leakage"):
        gated = name.endswith("gated")
        return {"periphery.leakage.total_na": 9.0 if gated else 24.0, "periphery.leakage.periphery_na": 0.6,
                "periphery.leakage.cells_na": 8.0, "periphery.leakage.bitlines_na": 0.2,
                "periphery.leakage.vgnd0_mv": 150 if gated else 0, "periphery.leakage.vgnd1_mv": 150 if gated else 0,
                "periphery.leakage.holding_pa": 0}
    raise KeyError(name)


@pytest.fixture
def fake_study(monkeypatch, tmp_path):
    """The periphery study with its runs served from fake_figures, changed by the test's table."""
    study.scratch_root(monkeypatch, tmp_path, COLUMN / "bit.spice")
    monkeypatch.setattr(common.floorplan, "SIZES", {**common.floorplan.SIZES, **{
        role: (round(width * 1000), round(length * 1000)) for role, (width, length) in CHOSEN.items()}})
    changes = {}

    def simulate(folder, top, timeout=None):
        name = folder.name
        if name.startswith("periphery_timing"):
            lines = timing_log(folder)
        else:
            lines = [f"{key} = {value}" for key, value in fake_figures(name).items()]
        lines.append("periphery.lost_states = 0")
        for pattern, replacement in changes.items():
            if re.fullmatch(pattern, name):
                lines = [line for line in lines if line.split(" = ")[0] not in replacement]
                lines += [f"{key} = {value}" for key, value in replacement.items()]
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(common, "simulate", simulate)
    return changes


def results():
    lines = (common.BUILD / "periphery.txt").read_text().splitlines()
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def fails(capsys, message, short=False):
    with pytest.raises(SystemExit) as stop:
        runner.main(["periphery", "--jobs", "1", *(["--short"] if short else [])])
    assert stop.value.code not in (0, None)
    assert message in capsys.readouterr().err
    assert not (common.BUILD / ("ci" if short else "") / "periphery.txt").exists()


def test_study_runs_schematic_level_cells_without_extraction(fake_study, capsys):
    runner.main(["periphery", "--jobs", "1"])
    figures = results()
    assert figures["periphery.extracted.precharge"] == 0 and figures["periphery.extracted.sldriver"] == 0
    out = capsys.readouterr().out
    assert re.search(r"tincup_precharge: schematic-level netlist \S*sizing/periphery_precharge.spice", out)
    assert SETUP_LIMIT_PS <= figures["periphery.timing.tt.setup_ps"] < SETUP_LIMIT_PS + 5
    assert HOLD_LIMIT_PS <= figures["periphery.timing.ff_hot.hold_ps"] < HOLD_LIMIT_PS + 5
    assert figures["periphery.keeper.margin"] == pytest.approx(1600 / (24 + 0.7 / 100 * 1e3), rel=1e-3)
    assert figures["periphery.leakage.ratio_pct"] == pytest.approx(37.5, rel=1e-3)
    assert figures["periphery.fourfold.aims_search_delay"] == 0
    assert figures["periphery.lost_states"] == 0


def test_study_takes_the_extracted_cells_and_widens_their_keeper(fake_study, capsys):
    shutil.copy(CASES / "precharge.spice", common.PEX / "tincup_precharge.spice")
    shutil.copy(CASES / "sldriver.spice", common.PEX / "tincup_sldriver.spice")
    runner.main(["periphery", "--jobs", "1"])
    assert results()["periphery.extracted.precharge"] == 1
    assert results()["periphery.extracted.sldriver"] == 1
    assert "extracted netlist build/pex/tincup_precharge.spice" in capsys.readouterr().out
    copy = (common.BUILD / "periphery" / "tincup_precharge.fourfold.spice").read_text()
    assert copy.count("w=6e-07") == 2
    top = (common.BUILD / "runs" / "periphery_fourfold_ss_cold_key0" / "top.cir").read_text()
    assert "tincup_precharge.fourfold.spice" in top and "pex/tincup_sldriver.spice" in top


def test_study_refuses_an_extraction_with_other_sizes(fake_study, capsys):
    text = (CASES / "precharge.spice").read_text().replace("w=3e-07 l=1.3e-07", "w=5e-07 l=1.3e-07")
    (common.PEX / "tincup_precharge.spice").write_text(text)
    fails(capsys, "the precharge is 0.500 um wide")


def test_study_fails_without_a_column(fake_study, capsys):
    (common.PEX / "tincup_bit.spice").unlink()
    fails(capsys, "cannot be simulated")


@pytest.mark.parametrize("first, second", [(0.62, 0.71), (0.71, 0.62)])
def test_study_takes_the_slower_key_sense(fake_study, first, second):
    fake_study["periphery_segment_ss_cold_key0"] = {"periphery.segment.from_line_ns": first}
    fake_study["periphery_segment_ss_cold_key1"] = {"periphery.segment.from_line_ns": second}
    runner.main(["periphery", "--jobs", "1"])
    assert results()["periphery.segment.ss_cold.from_line_ns"] == 0.71


@pytest.mark.parametrize("first, second", [(8.0, 10.0), (10.0, 8.0)])
def test_study_takes_the_worst_leakage_ratio(fake_study, first, second):
    fake_study["periphery_leakage_0_gated"] = {"periphery.leakage.total_na": first}
    fake_study["periphery_leakage_X_gated"] = {"periphery.leakage.total_na": second}
    runner.main(["periphery", "--jobs", "1"])
    assert results()["periphery.leakage.ratio_pct"] == pytest.approx(100 * 10 / 24, rel=1e-3)


FAILURES = [
    ("periphery_false_fs_hot_key1", {"periphery.segment.word1_missed": 1}, "1 false misses at fs_hot"),
    ("periphery_keeper_000000", {"periphery.keeper.keeper_na": 60}, "times the demand"),
    ("periphery_keeper_111111", {"periphery.keeper.hold_ml_min": 0.89}, "a matching ML fell"),
    ("periphery_segment_tt_key0", {"periphery.segment.word1_missed": 1}, "the matching word missed"),
    ("periphery_segment_ss_cold_key1", {"periphery.segment.precharge_ns": 1.0}, "in the precharge phase"),
    ("periphery_segment_ss_hot_key0", {"periphery.segment.line_low": 0}, "still above 10% of VDD"),
    ("periphery_leakage_1_tied", {"periphery.leakage.holding_pa": 2.0}, "a holding element carries current"),
    ("periphery_energy_101010_match", {"periphery.energy.cycle2.driver_fj": 96 * 1.5}, "line_driver is"),
    ("periphery_energy_111111_miss", {"periphery.energy.cycle1.ml_fj": ML_FJ}, "one_cycle_ml is"),
    ("periphery_energy_111111_miss", {"periphery.energy.cycle2.missed_words": 1}, "missed_words = 1"),
    ("periphery_timing_sf_cold_r3", {"periphery.lost_states": 1}, "storage nodes left their rail"),
    ("periphery_trip_ff_hot", {"periphery.trip.cell_v": "0,5"}, "cannot read"),
]
FAILURE_IDS = ["false miss", "weak keeper", "drooping ML", "word 1 missed", "slow precharge", "line kept high",
               "holding current", "line and driver past 20%", "one-cycle window agrees", "word kept", "lost state",
               "garbled"]


@pytest.mark.parametrize("pattern, replacement, message", FAILURES, ids=FAILURE_IDS)
def test_study_fails(fake_study, capsys, pattern, replacement, message):
    fake_study[pattern] = replacement
    fails(capsys, message)


@pytest.mark.parametrize("pattern, replacement, message", FAILURES, ids=FAILURE_IDS)
def test_short_study_fails(fake_study, capsys, pattern, replacement, message):
    fake_study[pattern] = replacement
    fails(capsys, message, short=True)


def test_study_fails_on_a_limit_outside_the_bracket(fake_study, capsys, monkeypatch):
    monkeypatch.setattr(periphery_study, "TIMING_BRACKET_PS", (30.0, 320.0))
    fails(capsys, "outside the bracket")


@pytest.mark.parametrize("pattern, name, good, bad, message", [
    ("periphery_keeper_000000", "periphery.keeper.keeper_na", 62.1, 61.9, "times the demand"),  # 2 x 31 nA
    ("periphery_keeper_111111", "periphery.keeper.hold_ml_min", 0.9, 0.899, "a matching ML fell"),
    ("periphery_segment_sf_cold_key0", "periphery.segment.ml_precharged", 0.98, 0.979, "precharge phase"),
    ("periphery_segment_sf_cold_key0", "periphery.segment.precharge_ns", 0.999, 1.0, "precharge phase"),
    ("periphery_segment_ss_hot_key1", "periphery.segment.line_down_ps", 1e3 * periphery_study.EVAL_GAP_NS,
     1e3 * periphery_study.EVAL_GAP_NS + 0.1, "gap before PREB falls"),
], ids=["keeper margin", "hold level", "precharged level", "precharge time", "EVAL to PREB gap"])
def test_study_limits(fake_study, capsys, pattern, name, good, bad, message):
    fake_study[pattern] = {name: good}
    runner.main(["periphery", "--jobs", "1"])
    fake_study[pattern] = {name: bad}
    fails(capsys, message)


@pytest.mark.parametrize("first, second", [(24.0, 30.0), (30.0, 24.0)])
def test_study_takes_the_larger_leakage_of_the_keys(fake_study, first, second):
    fake_study["periphery_keeper_111111"] = {"periphery.keeper.leak_na": first}
    fake_study["periphery_keeper_000000"] = {"periphery.keeper.leak_na": second}
    runner.main(["periphery", "--jobs", "1"])
    assert results()["periphery.keeper.leak_na"] == 30.0


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_study_takes_the_worse_energy_key(fake_study, first, second):
    fake_study["periphery_energy_111111_miss"] = {"periphery.energy.cycle2.preb_fj": first * 12}
    fake_study["periphery_energy_101010_miss"] = {"periphery.energy.cycle2.preb_fj": second * 12}
    runner.main(["periphery", "--jobs", "1"])
    figures = results()
    assert figures["periphery.energy.worst_key"] == (63 if first > second else 42)
    totals = [figures[f"periphery.energy.key{key}.total_fj_per_bit"] for key in ("111111", "101010")]
    assert figures["periphery.energy.fj_per_bit"] == pytest.approx(max(totals))


@pytest.mark.parametrize("first, second", [(540.0, 490.0), (490.0, 540.0)])
def test_study_takes_the_slowest_line_fall_as_the_gap(fake_study, first, second):
    fake_study["periphery_segment_ss_hot_key0"] = {"periphery.segment.line_down_ps": first}
    fake_study["periphery_segment_ss_cold_key1"] = {"periphery.segment.line_down_ps": second}
    runner.main(["periphery", "--jobs", "1"])
    figures = results()
    assert figures["periphery.gap.needed_ps"] == 540
    assert figures[f"periphery.gap.corner.{'ss_hot' if first > second else 'ss_cold'}"] == 1


def test_study_reads_a_fourfold_miss_that_never_comes_as_the_window(fake_study, capsys):
    fake_study["periphery_fourfold_ss_cold_key1"] = {"periphery.segment.word0_missed": 0,
                                                     "periphery.segment.from_line_ns": 2.0,
                                                     "periphery.segment.from_eval_ns": 2.0}
    runner.main(["periphery", "--jobs", "1"])
    figures = results()
    assert "fourfold keeper ss_cold: no miss while EVAL was high (2.0 ns)" in capsys.readouterr().out
    assert figures["periphery.fourfold.ss_cold.missed"] == 0 and figures["periphery.fourfold.sf_cold.missed"] == 1
    assert "periphery.fourfold.ss_cold.change_pct" not in figures
    assert figures["periphery.fourfold.aims_search_delay"] == 1
    assert figures["periphery.fourfold.aim_corner.ss_cold"] == 1


def test_study_resizes_an_extracted_cell_for_a_given_size(fake_study, capsys):
    shutil.copy(CASES / "precharge.spice", common.PEX / "tincup_precharge.spice")
    shutil.copy(CASES / "sldriver.spice", common.PEX / "tincup_sldriver.spice")
    runner.main(["periphery", "--jobs", "1", "--size", "driver_n=150,130"])
    figures = results()
    assert (figures["periphery.extracted.sldriver"], figures["periphery.resized.sldriver"]) == (1, 1)
    assert (figures["periphery.extracted.precharge"], figures["periphery.resized.precharge"]) == (1, 0)
    assert "resized to the given sizes" in capsys.readouterr().out
    copy = driver_cell((common.BUILD / "periphery" / "tincup_sldriver.sized.spice").read_text())
    common.check_driver(copy, {**CHOSEN, "driver_n": (0.15, 0.13)})
    top = (common.BUILD / "runs" / "periphery_segment_tt_key0" / "top.cir").read_text()
    assert "tincup_sldriver.sized.spice" in top and f".param tgap={periphery_study.EVAL_GAP_NS:g}n" in top


def test_study_checks_the_extraction_against_sizes_before_resizing(fake_study, capsys):
    text = (CASES / "sldriver.spice").read_text().replace("w=4e-07", "w=3e-07")
    (common.PEX / "tincup_sldriver.spice").write_text(text)
    with pytest.raises(SystemExit):
        runner.main(["periphery", "--jobs", "1", "--size", "driver_n=300,130"])
    assert "devices of driver_n are 0.600 um wide" in capsys.readouterr().err


def test_study_adds_the_extracted_driver_wire_to_the_hand_figure(fake_study):
    (common.PEX / "tincup_sldriver.spice").write_text(wired_driver())
    runner.main(["periphery", "--jobs", "1"])
    wired = results()
    (common.PEX / "tincup_sldriver.spice").unlink()
    runner.main(["periphery", "--jobs", "1"])
    bare = results()
    assert wired["periphery.hand.c_driver_sl_ff"] - bare["periphery.hand.c_driver_sl_ff"] == pytest.approx(2.1)
    assert wired["periphery.hand.c_eval_ff"] - bare["periphery.hand.c_eval_ff"] == pytest.approx(0.8)


def test_stack_order_candidate_needs_the_extracted_driver(fake_study):
    runner.main(["periphery", "--jobs", "1"])
    assert "periphery.candidate.EVAL_at_output.total_fj_per_bit" not in results()
    shutil.copy(CASES / "sldriver.spice", common.PEX / "tincup_sldriver.spice")
    runner.main(["periphery", "--jobs", "1"])
    assert "periphery.candidate.EVAL_at_output.total_fj_per_bit" in results()
    copy = (common.BUILD / "periphery" / f"tincup_sldriver.candidate{len(periphery_study.CANDIDATES)}.spice").read_text()
    assert "X$8 TRUEB EVAL TRUE1" in copy


# SHORT FORM
def test_short_study_runs_the_chosen_sizes_and_no_candidate(fake_study):
    runner.main(["periphery", "--short", "--jobs", "1"])
    folders = {path.name for path in (common.BUILD / "ci" / "runs").iterdir()}
    assert {"periphery_trip_tt", "periphery_keeper_111111", "periphery_segment_sf_cold_key1",
            "periphery_fourfold_ss_cold_key0", "periphery_timing_ff_hot_r0", "periphery_false_fs_hot_key1",
            "periphery_leakage_X_gated", "periphery_energy_101010_match", "periphery_charge_111111",
            "periphery_overlap", "periphery_devcap"} <= folders
    assert not any(name.startswith("periphery_candidate") for name in folders)
    lines = (common.BUILD / "ci" / "periphery.txt").read_text().splitlines()
    figures = {key: float(value) for key, value in (line.split(" = ") for line in lines)}
    assert "periphery.candidate.chosen.total_fj_per_bit" in figures
    assert not [key for key in figures if key.startswith("periphery.candidate.")
                and not key.startswith("periphery.candidate.chosen.")]

    runner.main(["periphery", "--jobs", "1"])
    assert any(path.name.startswith("periphery_candidate") for path in (common.BUILD / "runs").iterdir())



# MISS PLACEMENTS
def test_each_placement_of_the_misses_is_reported(fake_study):
    runner.main(["periphery", "--jobs", "1"])
    figures = results()
    for key in periphery_study.PERIPHERY_ENERGY_KEYS:
        for name in periphery_study.PLACEMENTS:
            assert figures[f"periphery.energy.key{key}.{name}.total_fj_per_bit"] < \
                figures[f"periphery.energy.key{key}.total_fj_per_bit"]
            assert figures[f"periphery.energy.key{key}.{name}.ratio_ml"] == pytest.approx(1.08, abs=0.01)


def test_one_word_missing_that_draws_more_than_both_fails(fake_study, capsys):
    fake_study[r"periphery_energy_111111_word1"] = {"periphery.energy.cycle2.sense_fj": 40.0}
    fails(capsys, "word1 missing draws more than both words missing")


@pytest.mark.parametrize("scale, listed", [(1.19 / 1.08, False), (1.21 / 1.08, True), (0.81 / 1.08, False),
                                           (0.79 / 1.08, True)])
def test_placement_ml_just_inside_and_past_the_agreement(fake_study, capsys, scale, listed):
    fake_study[r"periphery_energy_101010_word0"] = {"periphery.energy.cycle2.ml_fj": ML_FJ / 2 * scale}
    if listed:
        fails(capsys, "word0 missing: ml is")
    else:
        runner.main(["periphery", "--jobs", "1"])
        assert results()["periphery.energy.key101010.word0.ratio_ml"] == pytest.approx(1.08 * scale, abs=0.005)


def test_a_placement_with_the_wrong_count_of_missing_words_fails(fake_study, capsys):
    fake_study[r"periphery_energy_111111_word0"] = {"periphery.energy.cycle2.missed_words": 2}
    fails(capsys, "periphery_energy_111111_word0")
