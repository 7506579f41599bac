import math
import shutil
import subprocess
from pathlib import Path

import pytest

import study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

common = study.module("common")
review_study = study.module("review")
runner = study.module("run")

KNOWN_ML_FF = 3.0  # per bit in sizing_known_cap.spice
KNOWN_SL_FF = 1.5
KNOWN_VDD = 1.2
KNOWN_DELAY_NS = 0.200  # MISS at 1.425 ns less the search lines at 1.225 ns

CELL_LOGS = {
    "cell_snm_tt": "snm.hold_mv = 488.1\nsnm.read_mv = 209.4\n",
    "cell_writetrip_tt": "write.trip_zero_mv = 423\nwrite.trip_one_mv = 430\nwrite.trip_mv = 423\n",
    "cell_writetime_tt": "write.time_zero_ns = 0.035\nwrite.time_one_ns = 0.03\nwrite.time_ns = 0.035\n",
}


def job(name, **figures):
    made = common.Job(name, "segment6.spice", "tt", {})
    made.figures = figures
    return made


def delay_jobs(stem, first, second, suffix=""):
    return [job(f"{stem}_key0{suffix}", **{"segment.delay_ns": first}),
            job(f"{stem}_key1{suffix}", **{"segment.delay_ns": second})]


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """Serve each run its log from a table instead of running ngspice."""
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(common, "ROOT", tmp_path)
    monkeypatch.setattr(common, "BUILD", tmp_path / "build" / "sizing")
    schematic = tmp_path / "build" / "schematic"
    schematic.mkdir(parents=True)
    shutil.copy(ROOT / "build" / "schematic" / "tincup_bit.spice", schematic)
    logs = {}
    monkeypatch.setattr(common, "simulate", lambda folder, top, timeout=None: logs[folder.name])
    return logs


def results(name):
    lines = (common.BUILD / f"{name}.txt").read_text().splitlines()
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


# WORST, LEAST AND GREATEST
@pytest.mark.parametrize("first, second", [(0.21, 0.34), (0.34, 0.21)])
def test_worse_key_is_the_slower_sense(first, second):
    assert common.worse_key(delay_jobs("segment_w0.150_tt", first, second),
                            "segment_w0.150_tt") == 0.34


@pytest.mark.parametrize("first, second", [(0.19, 0.25), (0.25, 0.19)])
def test_worse_key_of_a_mismatch_sample(first, second):
    jobs = delay_jobs("review_search_ss_cold", 0.5, 0.5)
    jobs += delay_jobs("review_search_ss_cold", first, second, suffix="_s12")
    assert common.worse_key(jobs, "review_search_ss_cold", suffix="_s12") == 0.25


@pytest.mark.parametrize("first, second", [(0.21, 0.34), (0.34, 0.21)])
def test_segment_study_reports_each_pair_and_the_worse(fake_ngspice, first, second):
    fake_ngspice["segment_w0.150_tt_key0"] = f"segment.delay_ns = {first}\nsegment.lost_states = 0\n"
    fake_ngspice["segment_w0.150_tt_key1"] = f"segment.delay_ns = {second}\nsegment.lost_states = 0\n"
    for state in ("one", "x"):
        fake_ngspice[f"cap_0.150_tt_{state}"] = (
            "cap.ml_ff_per_bit = 0.56\ncap.sl_ff_per_bit = 0.26\n"
            "cap.ml_energy_fj_per_bit = 0.81\ncap.lost_states = 0\n")
    runner.main(["segment", "--width", "0.15", "--corner", "tt", "--jobs", "1"])
    figures = results("segment")
    assert figures["segment.w0.15.tt.delay_pair_a_ns"] == first
    assert figures["segment.w0.15.tt.delay_pair_b_ns"] == second
    assert figures["segment.w0.15.tt.delay_ns"] == 0.34


def test_one_lost_state_fails_the_study(fake_ngspice, capsys):
    fake_ngspice["segment_w0.150_tt_key0"] = "segment.delay_ns = 0.21\nsegment.lost_states = 0\n"
    fake_ngspice["segment_w0.150_tt_key1"] = "segment.delay_ns = 0.22\nsegment.lost_states = 1\n"
    for state in ("one", "x"):
        fake_ngspice[f"cap_0.150_tt_{state}"] = (
            "cap.ml_ff_per_bit = 0.56\ncap.sl_ff_per_bit = 0.26\n"
            "cap.ml_energy_fj_per_bit = 0.81\ncap.lost_states = 0\n")
    with pytest.raises(SystemExit) as stop:
        runner.main(["segment", "--width", "0.15", "--corner", "tt", "--jobs", "1"])
    assert stop.value.code not in (0, None)
    assert "storage nodes left their rail" in capsys.readouterr().err
    assert not (common.BUILD / "segment.txt").exists()


@pytest.mark.parametrize("samples", [[1.0, 4.0], [4.0, 1.0]])
def test_spread_of_samples(samples):
    stats = dict(common.spread(samples, count=2))
    assert stats["n"] == 2
    assert stats["min"] == 1.0
    assert stats["max"] == 4.0
    assert stats["mean"] == 2.5
    assert stats["sigma"] == pytest.approx(1.5 * math.sqrt(2))  # sample, not population


def test_spread_keeps_the_requested_order():
    order = ("n", "mean", "sigma", "min", "max")
    assert [key for key, _ in common.spread([3.0, 1.0], order=order, count=2)] == list(order)


def test_spread_refuses_a_short_sample_set():
    with pytest.raises(common.MeasurementError, match="19 samples"):
        common.spread([1.0] * 19)


@pytest.mark.parametrize("reverse", [False, True])
def test_readable_stops_at_the_first_parted_level(reverse):
    levels = [0.0, 0.02, 0.04, 0.06]
    if reverse:
        levels.reverse()
    hold = {0.0: 400.0, 0.02: 300.0, 0.04: 200.0, 0.06: 100.0}
    ends = {0.0: 1.0, 0.02: 2.0, 0.04: 9.0, 0.06: 1.0}
    grid = review_study.readable({level: hold[level] for level in levels},
                           {level: ends[level] for level in levels})
    assert grid == {0.0: 400.0, 0.02: 300.0}
    assert max(grid) == 0.02


@pytest.mark.parametrize("reverse", [False, True])
def test_retention_limit_takes_the_first_crossing(reverse):
    points = [(0.50, 100.0), (0.52, 50.0), (0.54, 70.0), (0.56, 40.0)]
    if reverse:
        points.reverse()
    assert review_study.retention_limit(dict(points)) == pytest.approx(0.516)


def test_retention_limit_beyond_the_readable_levels():
    assert math.isnan(review_study.retention_limit({0.5: 100.0, 0.52: 80.0}))


def test_retention_limit_below_the_lowest_level():
    with pytest.raises(common.MeasurementError, match="lowest level"):
        review_study.retention_limit({0.5: 50.0, 0.52: 40.0})


# OUTPUT PARSING
def test_parse_takes_only_the_figure_lines():
    log = ("Node                                   Voltage\n"
           "x0.d1                                      1.2\n"
           "tmiss               =  1.362773e-09\n"
           "qml                 =  -2.15946e-14 from=  5.00000e-10 to=  1.50000e-09\n"
           "segment.delay_ns = 0.137773\n"
           "retention.end_mv.v840 = 3.5e-05\n"
           "Note: Simulation executed from .control section \n")
    assert common.parse(log) == {"segment.delay_ns": 0.137773, "retention.end_mv.v840": 3.5e-05}


@pytest.mark.parametrize("log, message", [
    ("segment.delay_ns = 0.1.3\n", "cannot read"),
    ("segment.delay_ns = \n", "cannot read"),
    ("segment.delay_ns = 0.1 0.2\n", "cannot read"),
    ("segment.delay_ns 0.13\n", "cannot read"),
    ("segment.delay_ns = nan\n", "not finite"),
    ("segment.delay_ns = -nan\n", "not finite"),
    ("segment.delay_ns = inf\n", "not finite"),
    ("segment.delay_ns = 1e999\n", "not finite"),
    ("segment.delay_ns = 0.1\nsegment.delay_ns = 0.2\n", "printed twice"),
    ("Error: measure  tmiss  when(WHEN) : out of interval\nsegment.delay_ns = 2\n", "tmiss"),
    ("Error: &tmiss: no such variable.\n", "no such variable"),
    ("doAnalyses: TRAN: Timestep too small; error: cannot continue\n", "Timestep"),
])
def test_parse_refuses(log, message):
    with pytest.raises(common.MeasurementError, match=message):
        common.parse(log)


@pytest.mark.parametrize("log, message", [
    ("snm.hold_mv = 488.1\n", "cell_snm_tt printed no snm.read_mv"),
    ("snm.hold_mv = 488.1\nsnm.read_mv = 2O9.4\n", "cell_snm_tt: cannot read '2O9.4'"),
], ids=["missing", "garbled"])
def test_bad_figure_fails_the_study(fake_ngspice, capsys, log, message):
    fake_ngspice.update(CELL_LOGS)
    fake_ngspice["cell_snm_tt"] = log
    with pytest.raises(SystemExit) as stop:
        runner.main(["cell", "--corner", "tt", "--jobs", "1"])
    assert stop.value.code not in (0, None)
    assert message in capsys.readouterr().err
    assert not (common.BUILD / "cell.txt").exists()


def test_complete_logs_pass_the_study(fake_ngspice):
    fake_ngspice.update(CELL_LOGS)
    runner.main(["cell", "--corner", "tt", "--jobs", "1"])
    assert results("cell")["cell.tt.snm.read_mv"] == 209.4


# NGSPICE PROCESS
def test_exit_code_fails(monkeypatch, tmp_path):
    def finished(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, "segment.delay_ns = 0.1\n", "")
    monkeypatch.setattr(subprocess, "run", finished)
    with pytest.raises(common.MeasurementError, match="exit 1"):
        common.simulate(tmp_path, "top.cir")


def test_time_out_fails(monkeypatch, tmp_path):
    def hung(*args, **kwargs):
        raise subprocess.TimeoutExpired(args, kwargs["timeout"], output=b"partial\n")
    monkeypatch.setattr(subprocess, "run", hung)
    with pytest.raises(common.MeasurementError, match="timed out after 5 s"):
        common.simulate(tmp_path, "top.cir", timeout=5)
    assert (tmp_path / "ngspice.log").read_text() == "partial\n"


# SIMULATIONS
def test_charge_method_returns_the_known_capacitance(tmp_path):
    figures = common.parse(common.simulate(tmp_path, CASES / "sizing_known_cap.spice", timeout=60))
    assert figures["cap.ml_ff_per_bit"] == pytest.approx(KNOWN_ML_FF, rel=0.05)
    assert figures["cap.sl_ff_per_bit"] == pytest.approx(KNOWN_SL_FF, rel=0.05)
    assert figures["cap.ml_energy_fj_per_bit"] == pytest.approx(KNOWN_ML_FF * KNOWN_VDD**2, rel=0.05)


def test_delay_runs_from_the_search_edge_to_the_rising_miss(tmp_path):
    figures = common.parse(common.simulate(tmp_path, CASES / "sizing_known_delay.spice", timeout=60))
    assert figures["segment.delay_ns"] == pytest.approx(KNOWN_DELAY_NS, abs=0.001)


# SHORT FORM
SEGMENT_LOG = "segment.delay_ns = 0.2\nsegment.lost_states = 0\n"
CAP_LOG = "cap.ml_ff_per_bit = 0.56\ncap.sl_ff_per_bit = 0.26\ncap.ml_energy_fj_per_bit = 0.81\ncap.lost_states = 0\n"


def short_folders():
    return {path.name for path in (common.BUILD / "ci" / "runs").iterdir()}


def short_results(name):
    lines = (common.BUILD / "ci" / f"{name}.txt").read_text().splitlines()
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def test_short_segment_runs_the_chosen_width_only(fake_ngspice):
    fake_ngspice.update({f"segment_w0.150_tt_key{key}": SEGMENT_LOG for key in (0, 1)})
    fake_ngspice.update({f"cap_0.150_tt_{state}": CAP_LOG for state in ("one", "x")})
    runner.main(["segment", "--short", "--corner", "tt", "--jobs", "1"])
    assert short_folders() == {"segment_w0.150_tt_key0", "segment_w0.150_tt_key1", "cap_0.150_tt_one",
                               "cap_0.150_tt_x"}
    figures = short_results("segment")
    assert figures["segment.w0.15.tt.delay_ns"] == 0.2
    assert not any(key.startswith("segment.w0.30") for key in figures)
    assert not (common.BUILD / "segment.txt").exists()


def test_short_halved_keeps_the_chosen_width_only(fake_ngspice):
    names = {f"segment_{case}0.150_{corner}_key{key}" for case in ("clean", "both", "search", "data")
             for corner in ("ss_cold", "sf_cold") for key in (0, 1)}
    fake_ngspice.update(dict.fromkeys(names, SEGMENT_LOG))
    runner.main(["halved", "--short", "--jobs", "1"])
    assert short_folders() == names
    figures = short_results("halved")
    assert figures["halved.w0.15.drawable"] == 0
    assert not any(key.startswith("halved.w0.30") for key in figures)


def test_short_segment_fails_on_a_lost_state(fake_ngspice, capsys):
    fake_ngspice["segment_w0.150_tt_key0"] = SEGMENT_LOG
    fake_ngspice["segment_w0.150_tt_key1"] = "segment.delay_ns = 0.22\nsegment.lost_states = 1\n"
    fake_ngspice.update({f"cap_0.150_tt_{state}": CAP_LOG for state in ("one", "x")})
    with pytest.raises(SystemExit) as stop:
        runner.main(["segment", "--short", "--corner", "tt", "--jobs", "1"])
    assert stop.value.code not in (0, None)
    assert "storage nodes left their rail" in capsys.readouterr().err
    assert not (common.BUILD / "ci" / "segment.txt").exists()


def test_short_segment_fails_on_a_missing_figure(fake_ngspice, capsys):
    fake_ngspice.update({f"segment_w0.150_tt_key{key}": SEGMENT_LOG for key in (0, 1)})
    fake_ngspice["cap_0.150_tt_one"] = CAP_LOG.replace("cap.ml_ff_per_bit = 0.56\n", "")
    fake_ngspice["cap_0.150_tt_x"] = CAP_LOG
    with pytest.raises(SystemExit):
        runner.main(["segment", "--short", "--corner", "tt", "--jobs", "1"])
    assert "printed no cap.ml_ff_per_bit" in capsys.readouterr().err
    assert not (common.BUILD / "ci" / "segment.txt").exists()


def test_ci_runs_every_study_with_a_chosen_size_in_short_form(monkeypatch, fake_ngspice):
    build = common.BUILD
    seen = []

    def recorder(name):
        return lambda args: seen.append((name, args.short, common.BUILD))

    monkeypatch.setattr(runner, "STUDIES", {name: recorder(name) for name in runner.STUDIES})
    runner.main(["ci", "--jobs", "1"])
    assert [name for name, _, _ in seen] == ["segment", "halved", "cell", "mismatch", "review", "column",
                                             "periphery", "footer"]
    assert all(short and folder == build / "ci" for _, short, folder in seen)
    assert (build / "ci" / "cells.spice").is_file()
    assert common.BUILD == build

    seen.clear()
    runner.main(["all", "--jobs", "1"])
    assert [name for name, _, _ in seen] == list(runner.STUDIES)
    assert not any(short or folder != build for _, short, folder in seen)


def test_storage_has_no_short_form(fake_ngspice, capsys):
    with pytest.raises(SystemExit) as stop:
        runner.main(["storage", "--short"])
    assert stop.value.code == 2
    assert "storage has no short form" in capsys.readouterr().err


def test_runner_refuses_an_unknown_study_from_the_command_line():
    # The script must parse its arguments when run, not only when imported.
    result = subprocess.run(["python3", "sizing/run.py", "nostudy"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 2
    assert "invalid choice" in result.stderr
