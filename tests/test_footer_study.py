from pathlib import Path

import pytest

import study

common = study.module("common")
footer_study = study.module("footer")

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "footer"
SIZES = {"footer_main": (2.0, 0.13), "footer_diode": (0.3, 0.13), "footer_retain": (0.3, 0.13)}


def fake_run(figures, name="fake"):
    run = common.Job(name, "footer_static.spice", "tt", {})
    run.figures = dict(figures)
    return run


def butterflies(values, gaps=None):
    figures = {}
    for index, (bit, half) in enumerate((bit, half) for bit in common.BITS for half in (1, 2)):
        figures[f"footer.snm.b{bit}.h{half}.hold_mv"] = values[index]
        figures[f"footer.snm.b{bit}.h{half}.end_mv"] = (gaps or [0.0] * 12)[index]
    return fake_run(figures)


# LIMITS
@pytest.mark.parametrize("leak, penalty, snm, failing", [
    (50.0, 25.0, 60.0, []),
    (50.1, 25.0, 60.0, ["retention leakage"]),
    (50.0, 25.1, 60.0, ["footer penalty"]),
    (50.0, 25.0, 59.9, ["retention SNM"]),
])
def test_limits_fail_just_past_each_row(leak, penalty, snm, failing):
    failures = footer_study.limit_failures(leak, penalty, snm)
    assert len(failures) == len(failing)
    for text, start in zip(failures, failing):
        assert text.startswith(start)


def test_penalty_is_gated_over_ungated_less_one():
    assert footer_study.penalty_pct(1.1, 1.0) == pytest.approx(10.0)
    with pytest.raises(common.MeasurementError):
        footer_study.penalty_pct(1.1, 0.0)


def test_leakage_ratio_is_retention_over_strapped():
    run = fake_run({"footer.static.retention.total_na": 0.8, "footer.static.strapped.total_na": 2.0})
    assert footer_study.leakage_pct(run) == pytest.approx(40.0)
    run.figures["footer.static.strapped.total_na"] = 0.0
    with pytest.raises(common.MeasurementError, match="strapped"):
        footer_study.leakage_pct(run)


def test_leakage_ratio_needs_both_figures():
    with pytest.raises(common.MeasurementError, match="printed no"):
        footer_study.leakage_pct(fake_run({"footer.static.retention.total_na": 0.8}))


# WORST AND LEAST
@pytest.mark.parametrize("first, second", [(30.0, 40.0), (40.0, 30.0)])
def test_worst_and_least_pick_either_order(first, second):
    values = {"a": first, "b": second}
    assert common.worst(values)[1] == 40.0
    assert footer_study.least(values)[1] == 30.0
    assert common.worst(values)[0] != footer_study.least(values)[0]


def test_least_of_nothing_fails():
    with pytest.raises(common.MeasurementError):
        footer_study.least({})


@pytest.mark.parametrize("weak", [0, 11])
def test_weakest_half_is_taken(weak):
    values = [300.0] * 12
    values[weak] = 120.0
    snm, half = footer_study.retention_snm(butterflies(values))
    assert snm == 120.0
    assert half == ("b0h1" if weak == 0 else "b5h2")


def test_butterfly_with_parted_ends_fails():
    gaps = [0.0] * 12
    gaps[4] = common.END_GAP_MV + 0.1
    with pytest.raises(common.MeasurementError, match="cannot be read"):
        footer_study.retention_snm(butterflies([300.0] * 12, gaps))


def test_missing_butterfly_fails():
    run = butterflies([300.0] * 12)
    del run.figures["footer.snm.b3.h2.hold_mv"]
    with pytest.raises(common.MeasurementError, match="printed no"):
        footer_study.retention_snm(run)


# SEARCH RUNS
def test_a_miss_that_never_comes_fails():
    run = fake_run({"footer.search.false_misses": 0, "footer.search.delay_ns": common.DELAY_WINDOW_NS})
    with pytest.raises(common.MeasurementError, match="no miss"):
        footer_study.searched_delay(run)


def test_a_false_miss_fails():
    run = fake_run({"footer.search.false_misses": 1, "footer.search.delay_ns": 0.5})
    with pytest.raises(common.MeasurementError, match="false_misses"):
        footer_study.searched_delay(run)


# LOGS
def test_footer_log_is_read():
    figures = footer_study.FooterJob.read(None, (CASES / "static.log").read_text())
    assert figures["footer.static.retention.total_na"] == 0.8


@pytest.mark.parametrize("log, message", [
    ("no_lost_states.log", "lost_states"),
    ("ngspice_error.log", "could not evaluate|ngspice reported"),
    ("garbled.log", "cannot read"),
])
def test_footer_log_refuses(log, message):
    with pytest.raises(common.MeasurementError, match=message):
        footer_study.FooterJob.read(None, (CASES / log).read_text())


# NETLISTS
def test_extracted_footer_matches_sizes_with_fingers_summed():
    footer_study.check_footer((CASES / "footer.spice").read_text(), SIZES)


@pytest.mark.parametrize("role, size", [("footer_main", (1.0, 0.13)), ("footer_diode", (0.3, 0.26)),
                                        ("footer_retain", (0.15, 0.13))])
def test_extracted_footer_refuses_other_sizes(role, size):
    with pytest.raises(common.MeasurementError, match=role):
        footer_study.check_footer((CASES / "footer.spice").read_text(), {**SIZES, role: size})


@pytest.mark.parametrize("change, message", [
    (("X$2 VSS RET INNER", "X$2 VSS RET VGND"), "no footer role"),
    (("X$1 INNER VGND VGND VSS sg13_lv_nmos w=3e-07 l=1.3e-07\n", ""), "no footer_diode"),
    (("Cext_1 VGND VSS 1f", "R1 VGND VSS 1k"), "only kit devices"),
    ((".subckt tincup_footer VGND ACT RET VDD VSS", ".subckt tincup_footer VGND ACT RET VSS"), "ports"),
])
def test_extracted_footer_refuses_a_garbled_netlist(change, message):
    text = (CASES / "footer.spice").read_text().replace(*change)
    with pytest.raises(common.MeasurementError, match=message):
        footer_study.check_footer(text, SIZES)


def test_deleted_diode_copy_drops_only_the_diode():
    for path in (CASES / "footer.spice", ROOT / "sizing" / "footer_cell.spice"):
        drawn = path.read_text()
        text = footer_study.without_diode(drawn)
        assert "VGND VGND" not in text.upper()
        assert len(text.splitlines()) == len(drawn.splitlines()) - 1
        assert text.count("ACT") == drawn.count("ACT")


def test_deleted_diode_copy_needs_a_diode():
    text = footer_study.without_diode((CASES / "footer.spice").read_text())
    with pytest.raises(common.MeasurementError, match="gated by VGND"):
        footer_study.without_diode(text)


def test_cut_tile_gives_every_inverter_of_word_0_its_own_gate():
    tile = common.Tile(common.standin_tile((CASES / "bit.spice").read_text()))
    text = footer_study.cut_tile(tile)
    for bit in common.BITS:
        for half in (1, 2):
            assert text.count(f" XW0B{bit}_G{half} ") == 2
            assert text.count(f" XW0B{bit}_G{half}B ") == 2
    assert "XW1B0_G1" not in text


def test_cut_tile_refuses_a_missing_inverter_device():
    tile = common.Tile(common.standin_tile((CASES / "bit.spice").read_text()))
    pullup = next(device for device in tile.devices
                  if device[1][1] == "XW0B2_D1" and "XW0B2_D1B" in device[1] and device[2] == "sg13_lv_pmos")
    tile.devices.remove(pullup)
    with pytest.raises(common.MeasurementError, match="XW0B2_G1"):
        footer_study.cut_tile(tile)


# SIZES AND CORNERS
def test_footer_sizes_come_from_the_floorplan_with_overrides():
    sizes = footer_study.footer_sizes({"footer_main": (1000, 130)})
    assert sizes["footer_main"] == (1.0, 0.13)
    assert set(sizes) == set(footer_study.FOOTER_ROLES)


@pytest.mark.parametrize("change, message", [({"footer_diode": (100, 130)}, "below"),
                                             ({"footer_retain": 300}, "not a")])
def test_footer_sizes_refuse_a_bad_entry(change, message):
    with pytest.raises(common.MeasurementError, match=message):
        footer_study.footer_sizes(change)


def test_footer_sizes_refuse_a_missing_role(monkeypatch):
    table = {key: value for key, value in common.floorplan.SIZES.items() if key != "footer_retain"}
    monkeypatch.setattr(common.floorplan, "SIZES", table)
    with pytest.raises(common.MeasurementError, match="footer_retain"):
        footer_study.footer_sizes()


def test_corners_come_from_the_limits_file():
    assert footer_study.signoff_corners() == list(common.CORNERS)


@pytest.mark.parametrize("name, message", [("unknown_corner.toml", "tt_warm"), ("garbled.toml", "cannot read"),
                                           ("missing.toml", "cannot read")])
def test_corners_refuse(name, message):
    with pytest.raises(common.MeasurementError, match=message):
        footer_study.signoff_corners(CASES / name)


@pytest.mark.parametrize("width, fingers", [(0.5, 1), (1.0, 2), (2.0, 4), (0.15, 1)])
def test_schematic_main_switch_has_fingers_as_drawn(width, fingers):
    params = footer_study.footer_params({**SIZES, "footer_main": (width, 0.13)})
    assert params["ng_footer_main"] == fingers
    assert params["w_footer_main"] == common.um(width)


# SHORT FORM
def chosen_footer():
    return footer_study.Footer(ROOT / "tile.spice", ROOT / "cut.spice", ROOT / "precharge.spice",
                               ROOT / "footer.spice", footer_study.footer_sizes())


def test_short_form_has_no_footer_candidate():
    sizes = footer_study.footer_sizes()
    assert footer_study.footer_candidates(sizes, short=True) == {}
    full = footer_study.footer_candidates(sizes, short=False)
    assert "main 1.0" in full and full["main 1.0"]["footer_main"] == (1.0, 0.13)


def test_short_form_runs_the_chosen_footer_only():
    footer = chosen_footer()
    corners = ["tt", "ss_hot"]
    names = {job.name for job in footer_study.footer_jobs(footer, corners, ROOT / "nodiode.spice")}
    names |= {job.name for job in footer_study.candidate_jobs(
        footer, corners, footer_study.footer_candidates(footer.sizes, short=True))}
    assert {"footer_static_tt_X", "footer_nodiode_ss_hot_0", "footer_search_tt_gated_key1",
            "footer_search_ss_hot_ungated_key0", "footer_bounce_tt"} <= names
    assert not any(name.startswith("footer_candidate") for name in names)
    candidates = footer_study.candidate_jobs(footer, corners, footer_study.footer_candidates(footer.sizes, False))
    assert "footer_candidate1_tt_hot_X" in {job.name for job in candidates}

