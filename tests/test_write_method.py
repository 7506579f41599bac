import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([\w.]+)\s*=\s*(\S+)")
VDD = 1.2
MARGIN_MV = 20.0


def sizing():
    spec = importlib.util.spec_from_file_location("sizing_run", ROOT / "sizing" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate(folder, deck, **extra):
    """Run a deck at tt with the study's chosen sizes and return its printed figures."""
    study = sizing()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    params = {**study.compare_params(study.COMPARE_WIDTH, study.COMPARE_WIDTH),
              **study.store_params(study.STORE), **extra}
    lines = ["write cross-check", ".lib cornerMOSlv.lib mos_tt", ".temp 27", f".param vdd={VDD}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += [f".include {ROOT / 'sizing' / 'cells.spice'}", f".include {deck}", ".end"]
    (folder / "top.cir").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "top.cir"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # ngspice exits 0 after an error inside .control, so the log is searched too
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error", log), log[-2000:]
    return {match[1]: float(match[2]) for match in map(FIGURE.match, result.stdout.splitlines()) if match}


def first_crossing(times, values, level, after=0.0, rising=None):
    """Time at which values first passes level after the given time, linearly interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1] - level, values[index] - level
        if (rising is not False and low < 0 <= high) or (rising is not True and low > 0 >= high):
            return times[index - 1] + (times[index] - times[index - 1]) * low / (low - high)
    raise AssertionError(f"no crossing of {level} after {after}")


def test_first_crossing_of_a_known_ramp():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert first_crossing(times, values, 0.5) == pytest.approx(0.5)
    assert first_crossing(times, values, 0.5, rising=False) == pytest.approx(1.5)
    assert first_crossing(times, values, 0.5, after=1.0, rising=True) == pytest.approx(2.5)


# WRITE TRIP
def test_write_trip_agrees_with_a_long_write_pulse(tmp_path):
    study = simulate(tmp_path / "study", ROOT / "sizing" / "writetrip.spice")
    trip = study["write.trip_mv"]
    assert 0 < trip < 1e3 * VDD, study

    check = simulate(tmp_path / "check", CASES / "write_trip_check.spice",
                     trip=f"{trip:.3f}m", margin=f"{MARGIN_MV:.0f}m")
    low, high = 0.1 * VDD, 0.9 * VDD
    states = {name: check[name] for name in ("zero_below", "zero_above", "one_below", "one_above")}

    # Below the trip level both directions flip, above it neither does.
    assert states["zero_below"] < low, states
    assert states["zero_above"] > high, states
    assert states["one_below"] > high, states
    assert states["one_above"] < low, states


# WRITE TIME
def test_write_time_agrees_with_the_waveforms(tmp_path):
    study = simulate(tmp_path / "study", ROOT / "sizing" / "writetime.spice")
    simulate(tmp_path / "check", CASES / "write_time_check.spice")
    text = (tmp_path / "check" / "waves.txt").read_text().splitlines()
    names = text[0].split()
    columns = list(zip(*(map(float, line.split()) for line in text[1:] if line.strip())))
    waves = dict(zip(names, columns))
    times = waves["time"]

    word_line = first_crossing(times, waves["v(wl)"], VDD / 2, rising=True)
    differences = {pair: [a - b for a, b in zip(waves[f"v(x1.{pair})"], waves[f"v(x1.{pair}b)"])]
                   for pair in ("d1", "d2")}
    zero = first_crossing(times, differences["d1"], 0.0) - word_line
    one = first_crossing(times, differences["d2"], 0.0) - word_line
    measured = {"write.time_zero_ns": 1e9 * zero, "write.time_one_ns": 1e9 * one,
                "write.time_ns": 1e9 * max(zero, one)}

    for name, value in measured.items():
        assert study[name] == pytest.approx(value, rel=0.05, abs=0.003), (name, study[name], value)
