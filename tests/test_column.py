from pathlib import Path

import pytest

import study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "column"

common = study.module("common")
column_study = study.module("column")
runner = study.module("run")

VDD = 1.2
KNOWN_ML_F = 12e-15  # per match line in known_tile.spice
KNOWN_LINE_F = 2e-15  # per search line, both words
KNOWN_PREB_F = 3e-15  # added on PREB by the bench below
BIT_ML_F = 2e-15  # per bit in bit.spice
BIT_SL_F = 1e-15
BIT_SLB_F = 1e-15
SIZES = ["w0.150", "w0.075", "w0.300", "w0.300ng2"]


def known_bench(folder, deck, keys, stored, **extra):
    """A deck on known_tile.spice with ideal switches for every MOS device, run at vdd = 1.2 V."""
    folder.mkdir(parents=True, exist_ok=True)
    params = {**{key: common.um(value) for key, value in common.PERIPHERY.items()},
              **{f"k{bit}": keys[bit] for bit in common.BITS}, **common.stored_params(stored),
              "kick_near": 0, "kick_far": 0}
    params.update({key: value for key, value in extra.items() if not key.startswith("line")})
    lines = ["column known capacitances", f".param vdd={VDD}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += [f".include {CASES / 'standins.spice'}", f".include {CASES / 'known_tile.spice'}",
              f".include {ROOT / 'sizing' / 'column_tile.spice'}", f".include {ROOT / 'sizing' / deck}"]
    lines += [value for key, value in extra.items() if key.startswith("line")]
    (folder / "top.cir").write_text("\n".join(lines + [".end"]) + "\n")
    return common.parse(common.simulate(folder, folder / "top.cir", timeout=60))


def per_bit_fj(farads, count=1):
    return count * farads * VDD**2 * 1e15 / 12


# KNOWN CAPACITORS
def test_energy_reads_c_v2_of_each_known_line(tmp_path):
    figures = known_bench(tmp_path, "column_energy.spice", *common.energy_pattern("111111"),
                          line_preb=f"CPREB preb 0 {KNOWN_PREB_F}")
    assert figures["column.cycle2.ml_fj_per_bit"] == pytest.approx(per_bit_fj(KNOWN_ML_F, 2), rel=0.02)
    assert figures["column.cycle2.sl_fj_per_bit"] == pytest.approx(per_bit_fj(KNOWN_LINE_F, 6), rel=0.02)
    assert figures["column.cycle2.preb_fj_per_bit"] == pytest.approx(per_bit_fj(KNOWN_PREB_F), rel=0.02)
    assert figures["column.cycle2.missed_words"] == 2
    assert figures["column.lost_states"] == 0


def test_one_cycle_window_fails_the_cross_check(tmp_path):
    figures = known_bench(tmp_path, "column_energy.spice", *common.energy_pattern("000000"))
    hand = per_bit_fj(KNOWN_ML_F, 2)
    assert column_study.agrees(figures["column.cycle2.ml_fj_per_bit"], hand)
    assert not column_study.agrees(figures["column.cycle1.ml_fj_per_bit"], hand)


def test_charge_run_reads_the_known_capacitance(tmp_path):
    figures = known_bench(tmp_path, "column_charge.spice", *common.energy_pattern("000001"))
    assert figures["column.cap.ml0_ff"] == pytest.approx(KNOWN_ML_F * 1e15, rel=0.02)
    assert figures["column.cap.ml1_ff"] == pytest.approx(KNOWN_ML_F * 1e15, rel=0.02)
    assert figures["column.cap.sl0_ff"] == pytest.approx(KNOWN_LINE_F * 1e15, rel=0.02)
    assert figures["column.cap.slb1_ff"] == pytest.approx(KNOWN_LINE_F * 1e15, rel=0.02)
    assert abs(figures["column.cap.slb0_ff"]) < 0.01


# DELAY AND KICK
# MISS0 rises at 0.3 ns, before the search, falls at 0.9 ns and rises again at 1.4 ns. The search
# line crosses 50% at 1.225 ns, so the delay is 0.200 ns.
MISS0 = "VMISS0 miss0 0 PWL(0 0 0.3n 0 0.35n {vdd} 0.9n {vdd} 0.95n 0 1.4n 0 1.45n {vdd})"


def test_delay_runs_from_the_search_edge_to_the_rising_miss(tmp_path):
    figures = known_bench(tmp_path, "column_delay.spice", *common.delay_pattern(1), line_miss=MISS0,
                          line_word1="VMISS1 miss1 0 0")
    assert figures["column.delay_ns"] == pytest.approx(0.200, abs=0.001)
    assert figures["column.false_misses"] == 0
    assert figures["column.ml_energy_fj_per_bit"] == pytest.approx(KNOWN_ML_F * VDD**2 * 1e15 / 6, rel=0.02)


def test_a_rising_miss_in_the_matching_word_is_counted(tmp_path):
    figures = known_bench(tmp_path, "column_delay.spice", *common.delay_pattern(0), line_miss=MISS0,
                          line_word1="VMISS1 miss1 0 PWL(0 0 2n 0 2.05n {vdd})")
    assert figures["column.false_misses"] == 1


@pytest.mark.parametrize("near, far", [(0.25e-15, 0.05e-15), (0.05e-15, 0.25e-15)])
def test_kick_is_the_largest_over_the_zero_nodes(tmp_path, near, far):
    figures = known_bench(tmp_path, "column_kick.spice", *column_study.kick_pattern(1), kick_near=near, kick_far=far)
    assert figures["column.kick.word0.above_vss_mv"] == pytest.approx(300, rel=0.02)
    assert figures["column.kick.word0.above_vgnd_mv"] == pytest.approx(300, rel=0.02)
    assert figures["column.kick.word1.above_vss_mv"] < 1
    assert figures["column.kick.missed_words"] == 2
    # The 0.3 V kick stays on its node, which only an off switch holds.
    assert figures["column.lost_states"] == 1


# NETLISTS
def bit_text():
    return (CASES / "bit.spice").read_text()


def standin():
    return common.Tile(common.standin_tile(bit_text()))


def test_standin_has_the_tile_ports_and_flat_names():
    tile = standin()
    assert tile.ports == common.TILE_PORTS
    assert len(tile.devices) == 12 * 8
    assert len(tile.compare_devices()) == 48
    assert tile.compare_size() == (0.15, 1)
    nets = {net for _, terminals, _, _ in tile.devices for net in terminals}
    assert {"XW1B5_D2", "XW0B3_XCOMPARE_NA", "ML1", "VGND0", "SLB5", "BL2B_3"} <= nets


def test_wire_sums_every_capacitor_on_the_net():
    tile = standin()
    assert tile.wire("ML0") == pytest.approx(6 * BIT_ML_F)
    assert tile.wire("sl3") == pytest.approx(2 * BIT_SL_F)
    assert tile.wire("SLB3") == pytest.approx(2 * BIT_SLB_F)
    assert tile.coupling(["SL2", "SLB2", "ML0"]) == pytest.approx(0.5e-15)


@pytest.mark.parametrize("text, value", [("0.194072f", 0.194072e-15), ("1e-15", 1e-15), ("2F", 2e-15),
                                         ("3meg", 3e6), (".5p", 0.5e-12)])
def test_spice_value(text, value):
    assert common.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.1.2f", "f", "", "1e", "2 f"])
def test_spice_value_refuses(text):
    with pytest.raises(common.MeasurementError, match="SPICE value"):
        common.spice_value(text)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("SL0 VGND0 0.75f", "SL0 VGND0 0.7.5f"), "SPICE value"),
    (lambda text: text.replace("Cext_11_xw0b0 VDD VSS 0.4f", "R1 VDD VSS 1k"), "only kit devices and capacitors"),
    (lambda text: text.replace("xcompare_NB", "xcompare_NC"), "no net"),
    (lambda text: text.replace("D2B", "D2X"), "no net XW0B0_D2B"),
    (lambda text: text.replace(".ends", ""), "cannot read the netlist"),
], ids=["garbled value", "resistor", "middle node", "storage node", "unclosed"])
def test_tile_refuses_a_garbled_netlist(change, message):
    with pytest.raises(common.MeasurementError, match=message):
        common.Tile(change(common.standin_tile(bit_text())))


def test_tile_refuses_another_port_order():
    text = common.standin_tile(bit_text()).replace("ML0 ML1", "ML1 ML0", 1)
    with pytest.raises(common.MeasurementError, match="has the ports"):
        common.Tile(text)


def test_standin_refuses_a_bit_with_other_ports():
    with pytest.raises(common.MeasurementError, match="has the ports"):
        common.standin_tile(bit_text().replace("ML VDD VGND VSS", "ML VDD VSS VGND", 1))


def test_halved_copy_changes_only_the_compare_devices():
    tile = standin()
    copy = common.Tile(tile.text(compare=(0.075, 1)))
    assert [(name, first, second) for name, first, second, _ in copy.capacitors] == \
        [(name, first, second) for name, first, second, _ in tile.capacitors]
    assert [value for *_, value in copy.capacitors] == pytest.approx([value for *_, value in tile.capacitors])
    for (name, nets, model, params), (_, _, _, before) in zip(copy.devices, tile.devices):
        if name in tile.compare_devices():
            assert (params["w"], params["ng"]) == ("7.5e-08", "1")
            assert {key: params[key] for key in ("l", "as", "ad")} == {key: before[key] for key in ("l", "as", "ad")}
        else:
            assert params == before
    assert common.Tile(tile.text(compare=(0.3, 2))).compare_size() == (0.3, 2)


def test_devices_only_copy_has_no_capacitor():
    tile = standin()
    bare = tile.text(capacitors=False)
    assert "Cext" not in bare
    assert bare.count("sg13_lv_nmos") == len(tile.devices)


def test_tile_of_unlike_compare_devices_is_refused():
    text = common.standin_tile(bit_text()).replace("X$2_xw1b4 VGND1 SLB4 xw1b4_xcompare_NA VSS sg13_lv_nmos w=1.5e-07",
                                                   "X$2_xw1b4 VGND1 SLB4 xw1b4_xcompare_NA VSS sg13_lv_nmos w=3e-07")
    with pytest.raises(common.MeasurementError, match="not alike"):
        common.Tile(text).compare_size()


# SMALL HELPERS
@pytest.mark.parametrize("simulated, passes", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_agreement_is_held_within_20_percent(simulated, passes):
    assert column_study.agrees(simulated, 1.0) is passes


def test_agreement_refuses_a_zero_hand_figure():
    with pytest.raises(common.MeasurementError, match="hand figure"):
        common.agreement(1.0, 0.0)


@pytest.mark.parametrize("values", [{"111111": 5.9, "101010": 6.1}, {"101010": 6.1, "111111": 5.9}])
def test_worst_is_the_largest(values):
    assert common.worst(values) == ("101010", 6.1)


def test_key_bits_start_at_bit_0_on_the_right():
    assert common.key_bits("000011") == [1, 1, 0, 0, 0, 0]
    with pytest.raises(common.MeasurementError, match="six bits"):
        common.key_bits("00011")


# THE STUDY ON FAKE LOGS
def column_logs(energy=None, delay=None, charge=None, kick=None):
    """Logs for every run of the study, with round figures that pass."""
    energy, delay, charge, kick = energy or {}, delay or {}, charge or {}, kick or {}
    logs = {}
    corners = {"w0.150": column_study.COLUMN_DELAY_CORNERS}
    for size in SIZES:
        for corner in corners.get(size, column_study.COLUMN_HALVED_CORNERS):
            for sense in (0, 1):
                name = f"column_delay_{size}_{corner}_key{sense}"
                figures = {"column.delay_ns": 0.4, "column.ml_energy_fj_per_bit": 2.0, "column.false_misses": 0,
                           "column.lost_states": 0, **delay.get(name, {})}
                logs[name] = figures
    for key in column_study.ENERGY_KEYS:
        name = f"column_charge_{key}"
        figures = {f"column.cap.{line}{bit}_ff": 0.5 for bit in common.BITS for line in ("sl", "slb")}
        logs[name] = {**figures, "column.cap.ml0_ff": 6.0, "column.cap.ml1_ff": 6.0, "column.lost_states": 0,
                      **charge.get(name, {})}
        name = f"column_energy_{key}"
        figures = {"column.lost_states": 0}
        for cycle, ml in ((1, 0.0), (2, 4.32 * 1.1)):
            terms = {"ml": ml, "sl": 1.8 * 1.1, "sense": 0.4, "preb": 0.2, "cells": 0.0, "bitlines": 0.0}
            terms["total"] = sum(terms.values())
            figures.update({f"column.cycle{cycle}.{term}_fj_per_bit": value for term, value in terms.items()})
            figures[f"column.cycle{cycle}.missed_words"] = 2
        logs[name] = {**figures, **energy.get(name, {})}
    for corner in column_study.COLUMN_KICK_CORNERS:
        for sense in (0, 1):
            name = f"column_kick_{corner}_key{sense}"
            figures = {f"column.kick.word{word}.{figure}": value for word in common.WORDS
                       for figure, value in (("vgnd_mv", 80.0), ("above_vss_mv", 75.0), ("above_vgnd_mv", 7.0))}
            logs[name] = {**figures, "column.kick.missed_words": 2, "column.lost_states": 0, **kick.get(name, {})}
    return {name: "".join(f"{key} = {value}\n" for key, value in figures.items()) for name, figures in logs.items()}


@pytest.fixture
def fake_study(monkeypatch, tmp_path):
    """The column study with its runs served from a table, on the extracted-bit stand-in of bit.spice."""
    study.scratch_root(monkeypatch, tmp_path, CASES / "bit.spice")
    logs = {}
    monkeypatch.setattr(common, "simulate", lambda folder, top, timeout=None: logs[folder.name])
    return logs


def results():
    lines = (common.BUILD / "column.txt").read_text().splitlines()
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def run_study(logs, **changes):
    logs.update(column_logs(**changes))
    runner.main(["column", "--jobs", "1"])
    return results()


def test_study_reports_the_hand_figure_beside_the_simulated_one(fake_study):
    figures = run_study(fake_study)
    prefix = "column.energy.key111111"
    assert figures["column.standin"] == 1
    assert figures[f"{prefix}.hand_ml_fj_per_bit"] == pytest.approx(4.32, rel=1e-3)  # 2 x (12 + 6) fF
    assert figures[f"{prefix}.hand_sl_fj_per_bit"] == pytest.approx(1.8, rel=1e-3)  # 6 x (2 + 0.5) fF
    assert figures[f"{prefix}.ratio_ml"] == pytest.approx(1.1, rel=1e-3)
    assert figures[f"{prefix}.one_cycle.ratio_ml"] == 0
    assert figures["column.lost_states"] == 0


def test_study_takes_the_real_tile_when_it_exists(fake_study):
    (common.PEX / "tincup_tile.spice").write_text(common.standin_tile(bit_text()))
    assert run_study(fake_study)["column.standin"] == 0


def test_study_fails_without_its_netlist(fake_study, capsys):
    (common.PEX / "tincup_bit.spice").unlink()
    fake_study.update(column_logs())
    with pytest.raises(SystemExit) as stop:
        runner.main(["column", "--jobs", "1"])
    assert stop.value.code not in (0, None)
    assert "cannot be simulated" in capsys.readouterr().err
    assert not (common.BUILD / "column.txt").exists()


@pytest.mark.parametrize("first, second", [(6.0, 6.4), (6.4, 6.0)])
def test_study_takes_the_worse_key(fake_study, first, second):
    totals = {"111111": first, "000000": second, "101010": 5.0, "010101": 5.5}
    energy = {f"column_energy_{key}": {"column.cycle2.total_fj_per_bit": total} for key, total in totals.items()}
    figures = run_study(fake_study, energy=energy)
    assert figures["column.energy.fj_per_bit"] == 6.4
    assert figures["column.energy.worst_key"] == (63 if first > second else 0)


@pytest.mark.parametrize("first, second", [(0.45, 0.52), (0.52, 0.45)])
def test_study_takes_the_slower_key_sense(fake_study, first, second):
    delay = {"column_delay_w0.150_ss_cold_key0": {"column.delay_ns": first},
             "column_delay_w0.150_ss_cold_key1": {"column.delay_ns": second},
             "column_delay_w0.075_ss_cold_key0": {"column.delay_ns": 0.6}}
    figures = run_study(fake_study, delay=delay)
    assert figures["column.delay.ss_cold.delay_ns"] == 0.52
    assert figures["column.halved.w0.15.ss_cold.unhalved_delay_ns"] == 0.52
    assert figures["column.halved.w0.15.ss_cold.change_pct"] == pytest.approx(100 * (0.6 / 0.52 - 1), rel=1e-3)


@pytest.mark.parametrize("first, second", [(7.0, 9.5), (9.5, 7.0)])
def test_study_takes_the_larger_kick(fake_study, first, second):
    kick = {"column_kick_sf_cold_key0": {"column.kick.word0.above_vgnd_mv": first},
            "column_kick_sf_cold_key1": {"column.kick.word0.above_vgnd_mv": second}}
    assert run_study(fake_study, kick=kick)["column.kick.sf_cold.word0.above_vgnd_mv"] == 9.5


@pytest.mark.parametrize("changes, message", [
    ({"energy": {"column_energy_101010": {"column.cycle2.sl_fj_per_bit": 1.8 * 1.201}}}, "sl is 1.201"),
    ({"energy": {"column_energy_000000": {"column.cycle2.ml_fj_per_bit": 4.32 * 0.799}}}, "ml is 0.799"),
    ({"energy": {"column_energy_010101": {"column.cycle1.ml_fj_per_bit": 4.32 * 0.85}}}, "one-cycle window passes"),
    ({"energy": {"column_energy_111111": {"column.cycle2.missed_words": 1}}}, "missed_words = 1"),
    ({"delay": {"column_delay_w0.300_sf_cold_key1": {"column.delay_ns": 2.0}}}, "no miss within"),
    ({"delay": {"column_delay_w0.150_tt_key0": {"column.false_misses": 1}}}, "false_misses = 1"),
    ({"kick": {"column_kick_fs_hot_key1": {"column.lost_states": 2}}}, "storage nodes left their rail"),
], ids=["sl past 20%", "ml past 20%", "one cycle agrees", "word kept", "no miss", "false miss", "lost state"])
def test_study_fails(fake_study, capsys, changes, message):
    fake_study.update(column_logs(**changes))
    with pytest.raises(SystemExit) as stop:
        runner.main(["column", "--jobs", "1"])
    assert stop.value.code not in (0, None)
    assert message in capsys.readouterr().err
    assert not (common.BUILD / "column.txt").exists()


@pytest.mark.parametrize("log, message", [
    ("column.cap.ml0_ff = 6.0\n", "printed no column.cap.ml1_ff"),
    ("column.cap.ml0_ff = 6.0\ncolumn.cap.ml1_ff = 6,0\n", "cannot read '6,0'"),
], ids=["missing", "garbled"])
def test_study_fails_on_a_bad_charge_log(fake_study, capsys, log, message):
    fake_study.update(column_logs())
    fake_study["column_charge_111111"] = log + "column.lost_states = 0\n"
    with pytest.raises(SystemExit):
        runner.main(["column", "--jobs", "1"])
    assert message in capsys.readouterr().err


# SHORT FORM
def test_short_form_keeps_the_halving_at_the_drawn_size():
    attempts = column_study.halved_attempts((0.15, 1), short=True)
    assert attempts == {"w0.15": ((0.15, 1), (0.075, 1))}
    assert column_study.halved_attempts((0.15, 1), short=False) == column_study.HALVED_ATTEMPTS


def test_short_study_runs_no_other_compare_width(fake_study):
    fake_study.update(column_logs())
    runner.main(["column", "--short", "--jobs", "1"])
    folders = {path.name for path in (common.BUILD / "ci" / "runs").iterdir()}
    assert {"column_delay_w0.150_tt_key0", "column_delay_w0.075_ss_cold_key1", "column_energy_111111",
            "column_charge_010101", "column_kick_fs_hot_key0"} <= folders
    assert not any("w0.300" in name for name in folders)
    lines = (common.BUILD / "ci" / "column.txt").read_text().splitlines()
    figures = {key: float(value) for key, value in (line.split(" = ") for line in lines)}
    assert "column.halved.w0.15.sf_cold.change_pct" in figures
    assert not any(key.startswith(("column.halved.w0.30", "column.halved.ng2")) for key in figures)


@pytest.mark.parametrize("changes, message", [
    ({"energy": {"column_energy_000000": {"column.cycle2.ml_fj_per_bit": 4.32 * 0.799}}}, "ml is 0.799"),
    ({"delay": {"column_delay_w0.075_sf_cold_key1": {"column.delay_ns": 2.0}}}, "no miss within"),
    ({"delay": {"column_delay_w0.150_tt_key0": {"column.false_misses": 1}}}, "false_misses = 1"),
    ({"kick": {"column_kick_fs_hot_key1": {"column.lost_states": 2}}}, "storage nodes left their rail"),
], ids=["ml past 20%", "no miss", "false miss", "lost state"])
def test_short_study_fails(fake_study, capsys, changes, message):
    fake_study.update(column_logs(**changes))
    with pytest.raises(SystemExit) as stop:
        runner.main(["column", "--short", "--jobs", "1"])
    assert stop.value.code not in (0, None)
    assert message in capsys.readouterr().err
    assert not (common.BUILD / "ci" / "column.txt").exists()
