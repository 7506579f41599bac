import importlib.util
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from tincup.leakage import CRITICAL_CURRENT

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "pex" / "tincup_bit.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
TT = {"corner": "tt", "temp": 27.0, "vdd": 1.2}

spec = importlib.util.spec_from_file_location("leakage_bench", ROOT / "scripts" / "leakage.py")
leakage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leakage)


def header(folder, corner=TT):
    path = folder / "header.spice"
    path.write_text(f"* {corner['corner']}\n.lib {MODELS / 'cornerMOSlv.lib'} mos_tt\n.temp {corner['temp']}\n"
                    f".param vdd={corner['vdd']}\n")
    return path


def run(folder):
    assert EXTRACTED.is_file(), "build/pex/tincup_bit.spice is missing; run make pex"
    return leakage.bench(folder, header(folder), EXTRACTED, TT["corner"], TT["temp"], TT["vdd"])


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    return run(tmp_path_factory.mktemp("leak_tt"))


def case(report, name):
    (found,) = [item for item in report["cases"] if item["case"] == name]
    return found


# MISSING STACKS (design review DR15)
@pytest.mark.parametrize("name", ["0/high/key1", "1/low/key0", "0/mask/key1"])
def test_a_missing_stack_reads_leakage_on_the_match_line(report, name):
    missing = case(report, name)
    assert missing["ml"] == 0.0
    assert abs(missing["sources"]["ML"]) < 100e-12


def test_a_match_line_held_high_on_a_miss_reads_the_stack(tmp_path, monkeypatch):
    # The bench without the DR15 fix: ML stays at vdd where the key misses, so a whole stack conducts.
    monkeypatch.setattr(leakage, "misses", lambda state, search: False)
    wrong = run(tmp_path)
    assert case(wrong, "0/high/key1")["sources"]["ML"] > 1e-6


def test_matching_and_masked_cases_hold_the_match_line_high(report):
    for item in report["cases"]:
        expected = 0.0 if (item["state"], item["search"]) in (("0", "key1"), ("1", "key0")) else TT["vdd"]
        assert item["ml"] == expected, item["case"]


# ONE OPERATING POINT OUTSIDE THE FIT CODE
def test_fitted_equation_of_one_off_pull_down_outside_the_fit_code(report):
    device = next(device for device in case(report, "X/mask/off")["devices"]
                  if leakage.role(device["nets"]) == "pull-down D1B")
    assert device["off"] and device["vds"] == pytest.approx(TT["vdd"], abs=1e-3)
    (parameters,) = [item for item in report["fits"]
                     if item["model"] == device["model"] and item["width"] == round(device["width"], 4)]
    vt = 1.380649e-23 * (TT["temp"] + 273.15) / 1.602176634e-19
    amplitude = CRITICAL_CURRENT * parameters["width"] / parameters["length"]
    exponent = (device["vgs"] - parameters["vto"] - parameters["body"] * device["vsb"]
                + parameters["dibl"] * device["vds"]) / (parameters["slope"] * vt)
    expected = amplitude * math.exp(exponent) * (1 - math.exp(-device["vds"] / vt))
    assert device["fitted"] == pytest.approx(expected, rel=1e-6)
    assert device["channel"] == pytest.approx(expected, rel=0.25)


def test_device_currents_add_up_to_each_source(report):
    checked = 0
    for item in report["cases"]:
        for port, current in item["sources"].items():
            if abs(current) < 1e-12:
                continue
            assert item["device_sum"][port] == pytest.approx(current, rel=0.02), f"{item['case']} {port}"
            checked += 1
    assert checked >= 4 * len(report["cases"])


def test_the_supply_is_what_the_sinks_take(report):
    for item in report["cases"]:
        sunk = -sum(current for current in item["sources"].values() if current < 0)
        assert item["supply"] == pytest.approx(sunk, rel=0.02), item["case"]


def test_equation_4_finds_its_devices_in_the_mask_state(report):
    counts, means, predicted, simulated = leakage.equation_4(case(report, "X/mask/off"), TT["vdd"])
    assert counts == leakage.EQUATION_4
    assert predicted == pytest.approx(simulated, rel=0.01)


def test_every_device_has_a_role(report):
    roles = sorted(leakage.role(device["nets"]) for device in report["cases"][0]["devices"])
    assert roles == sorted([f"{kind} {node}" for kind in ("access", "pull-down", "pull-up")
                            for node in leakage.STORAGE] + ["data D1", "data D2", "search SL", "search SLB"])


def test_fit_ratio_and_lost_states_at_tt(report):
    assert 0.5 < report["least"][1] <= report["largest"][1] < 2.0
    assert sum(item["lost"] for item in report["cases"]) == 0


# NETLISTS THE BENCH REFUSES
def test_a_netlist_without_the_bit_fails():
    with pytest.raises(leakage.BenchError, match="no .subckt tincup_bit"):
        leakage.cell_devices(".subckt other A B\nX1 A B A B sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_a_resistor_in_the_bit_fails():
    text = EXTRACTED.read_text().replace("\n.ends", "\nR1 VDD VSS 1meg\n.ends")
    with pytest.raises(leakage.BenchError, match="only kit devices and capacitors"):
        leakage.cell_devices(text)


def test_ports_in_another_order_fail():
    text = EXTRACTED.read_text().replace(".subckt tincup_bit BL1 BL1B", ".subckt tincup_bit BL1B BL1")
    with pytest.raises(leakage.BenchError, match="the bench drives"):
        leakage.cell_devices(text)


def test_a_failed_simulation_stops_the_bench(tmp_path, monkeypatch):
    broken = tmp_path / "header.spice"
    broken.write_text(f".lib {tmp_path / 'missing' / 'cornerMOSlv.lib'} mos_tt\n.temp 27\n.param vdd=1.2\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": broken, "SIGNOFF_NETLIST": EXTRACTED,
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SystemExit) as stop:
        leakage.main(["bench"])
    assert stop.value.code not in (0, None)


def test_a_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        leakage.main(["bench"])
    assert stop.value.code not in (0, None)


# REPORT
def corner_folders(report, folder, corners):
    for corner in corners:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "leak.json").write_text(json.dumps({**report, "corner": corner}))
    return folder


def test_report_writes_every_corner(report, tmp_path):
    source = corner_folders(report, tmp_path / "runs", leakage.CORNERS)
    tables, plot = tmp_path / "tables.rst", tmp_path / "fit.svg"
    leakage.main(["report", str(source), "--tables", str(tables), "--plot", str(plot)])
    text = tables.read_text()
    assert text.startswith(".. Generated by python3 scripts/leakage.py report")
    assert all(f"\n{corner} " in text for corner in leakage.CORNERS)
    assert plot.read_text().count("<circle") > 10


def test_report_fails_on_a_missing_corner(report, tmp_path):
    source = corner_folders(report, tmp_path / "runs", leakage.CORNERS[:-1])
    with pytest.raises(SystemExit, match="tt_hot/leak.json is missing"):
        leakage.main(["report", str(source), "--tables", str(tmp_path / "t.rst"), "--plot", str(tmp_path / "p.svg")])


def test_report_fails_on_a_garbled_run(report, tmp_path):
    source = corner_folders(report, tmp_path / "runs", leakage.CORNERS)
    (source / "ss_hot" / "leak.json").write_text('{"corner": "ss_hot", "cases": [')
    with pytest.raises(SystemExit, match="cannot read"):
        leakage.main(["report", str(source), "--tables", str(tmp_path / "t.rst"), "--plot", str(tmp_path / "p.svg")])
    shutil.rmtree(source)
