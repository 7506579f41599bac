import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
CONFIG = ROOT / "signoff" / "tincup_cells.toml"
VDD = 1.2

spec = importlib.util.spec_from_file_location("bitbench", ROOT / "scripts" / "bitbench.py")
bitbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bitbench)


# SYNTHETIC CURVES
def step(x, threshold, width=1e-3):
    """An ideal inverter from VDD to 0 around threshold."""
    return VDD * np.clip((threshold + width / 2 - x) / width, 0, 1)


def write_snm_case(folder, thresholds):
    """The eight sweeps of the snm bench for step inverters.

    thresholds[bias][half] is (threshold of the true node's inverter, threshold of the complement's).
    The half not under test holds 1.
    """
    folder.mkdir(parents=True, exist_ok=True)
    force = np.linspace(0, VDD, 1201)
    for bias in ("hold", "read"):
        for half, (node, complement) in bitbench.HALVES.items():
            into_complement, into_node = thresholds[bias][half]
            for forced in (node, complement):
                columns = {"d1": VDD, "d1b": 0.0, "d2": VDD, "d2b": 0.0}
                columns[forced] = force
                other = complement if forced == node else node
                columns[other] = step(force, into_complement if forced == node else into_node)
                table = np.column_stack([force] + [np.broadcast_to(columns[name], force.shape) for name in bitbench.STORAGE])
                np.savetxt(folder / f"snm_{bias}_{forced}.txt", table)
    return folder


def run(bench, folder, supply=VDD):
    return getattr(bitbench, bench)(Path(folder), supply)


def copy_case(name, tmp_path):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


# LARGEST SQUARE
def test_known_square_of_ideal_curves():
    # an inverter from 1 to 0 between 0.4 and 0.6 leaves a 0.4 square in each lobe
    x = np.linspace(0, 1, 1001)
    y = np.clip((0.6 - x) / 0.2, 0, 1)
    low, high = bitbench.lobes(list(zip(x, y)), list(zip(y, x)))
    assert low == pytest.approx(0.4, abs=2e-3)
    assert high == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("weak", [1, 2])
@pytest.mark.parametrize("order", [(0.45, 0.75), (0.75, 0.45)])
def test_unequal_lobes_give_the_smaller_square(tmp_path, order, weak):
    strong = (0.6, 0.6)
    thresholds = {bias: {1: strong, 2: strong} for bias in ("hold", "read")}
    thresholds["read"][weak] = order
    figures = run("snm", write_snm_case(tmp_path, thresholds))

    # lobes of step inverters are min(t1, VDD - t2) and min(t2, VDD - t1)
    assert figures["read_mv"] == pytest.approx(450, abs=3)
    assert figures[f"read_half{weak}_mv"] == pytest.approx(450, abs=3)
    assert figures[f"read_half{3 - weak}_mv"] == pytest.approx(600, abs=3)
    assert figures["hold_mv"] == pytest.approx(600, abs=3)
    assert figures["lost_states"] == 0


def test_lobe_just_under_the_limit(tmp_path):
    thresholds = {bias: {1: (0.6, 0.6), 2: (0.6, 0.6)} for bias in ("hold", "read")}
    thresholds["read"][2] = (0.059, 0.059)
    figures = run("snm", write_snm_case(tmp_path, thresholds))
    assert 58 < figures["read_mv"] < 60


def test_monostable_pair_has_no_lobe():
    # shallow inverters cross once, and the gap beyond that crossing is no lobe
    x = np.linspace(0, 1, 1001)
    forward = list(zip(x, 0.55 - 0.1 * x))
    backward = list(zip(0.55 - 0.1 * x, x))
    assert bitbench.lobes(forward, backward) == (0.0, 0.0)


def test_lobe_lost_to_an_offset():
    # the backward inverter's threshold moved past the forward one's, so only one lobe is left
    x = np.linspace(0, 1, 1001)
    forward = list(zip(x, np.clip((0.3 - x) / 0.1, 0, 1)))
    backward = list(zip(np.clip((0.3 - x) / 0.1, 0, 1) * 0.15, x))
    assert min(bitbench.lobes(forward, backward)) == 0


def test_held_half_that_strays_counts(tmp_path):
    thresholds = {bias: {1: (0.6, 0.6), 2: (0.6, 0.6)} for bias in ("hold", "read")}
    write_snm_case(tmp_path, thresholds)
    table = np.loadtxt(tmp_path / "snm_hold_d1.txt")
    table[-1, 3] = 0.8 * VDD  # d2 sags 20% at the end of the sweep
    np.savetxt(tmp_path / "snm_hold_d1.txt", table)
    assert run("snm", tmp_path)["lost_states"] == 1


# RECORDED RUNS
def test_recorded_snm_run_at_tt():
    figures = run("snm", CASES / "snm_tt")
    assert figures["hold_mv"] == pytest.approx(488.3, abs=0.2)
    assert figures["read_mv"] == pytest.approx(209.3, abs=0.2)
    assert figures["lost_states"] == 0


def test_recorded_write_run_at_tt():
    figures = run("write", CASES / "write_tt")
    assert figures["trip_mv"] == pytest.approx(423.0, abs=0.2)
    assert figures["time_ns"] == pytest.approx(0.0547, abs=0.001)
    assert figures["lost_states"] == 0


# WRITE PICKS
def shift_flip(folder, line, level):
    """Move the flip of the half under test in one trip phase to the bit-line level given."""
    names = ("w", "bl1", "bl1b", "bl2", "bl2b") + bitbench.STORAGE
    table = np.loadtxt(folder / "write_trip.txt")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    start, stop, _, half, value = next(phase for phase in bitbench.PHASES if phase[2] == line)
    node, complement = bitbench.HALVES[half]
    span = (columns["w"] >= start) & (columns["w"] <= stop)
    flipped = span & (columns[line] < level)
    kept = span & ~flipped
    high, low = (node, complement) if value else (complement, node)
    table[kept, names.index(high)], table[kept, names.index(low)] = VDD, 0.0
    table[flipped, names.index(high)], table[flipped, names.index(low)] = 0.0, VDD
    np.savetxt(folder / "write_trip.txt", table)


def test_trip_just_under_the_limit(tmp_path):
    folder = copy_case("write_tt", tmp_path)
    shift_flip(folder, "bl2b", 0.059)
    figures = run("write", folder)
    assert 55 < figures["trip_mv"] < 60
    assert figures["trip_bl2b_mv"] == figures["trip_mv"]


def test_write_that_never_flips_gives_zero_trip(tmp_path):
    folder = copy_case("write_tt", tmp_path)
    shift_flip(folder, "bl1", -1.0)
    figures = run("write", folder)
    assert figures["trip_mv"] == 0
    assert figures["trip_bl2_mv"] == pytest.approx(423.0, abs=0.2)


def delay_write(folder, half, pulse, delay):
    """Hold one half's storage nodes at their old levels until delay after the word line's rise."""
    table = np.loadtxt(folder / "write_time.txt")
    time, wl = table[:, 0], table[:, 1]
    rise = bitbench.edges(time, wl, VDD / 2)[0][pulse - 1]
    node, complement = bitbench.HALVES[half]
    old = (VDD, 0.0) if pulse == 1 else (0.0, VDD)
    late = (time >= rise) & (time < rise + delay)
    columns = ("time", "wl") + bitbench.STORAGE
    table[late, columns.index(node)], table[late, columns.index(complement)] = old
    np.savetxt(folder / "write_time.txt", table)


def test_write_just_past_the_limit(tmp_path):
    folder = copy_case("write_tt", tmp_path)
    delay_write(folder, 2, 2, 2.02e-9)
    figures = run("write", folder)
    assert 2.0 < figures["time_ns"] < 2.1
    assert figures["time_one_ns"] == figures["time_ns"]


def test_write_that_never_happens_is_longer_than_the_pulse(tmp_path):
    folder = copy_case("write_tt", tmp_path)
    delay_write(folder, 1, 1, 1e-6)
    figures = run("write", folder)
    assert figures["time_ns"] > 2.0
    assert figures["lost_states"] == 2


# BROKEN INPUT
@pytest.mark.parametrize("bench, name", [("snm", "snm_read_d2b.txt"), ("write", "write_time.txt"), ("write", "write_trip.txt")])
def test_missing_curve_fails(tmp_path, bench, name):
    folder = copy_case(f"{bench}_tt", tmp_path)
    (folder / name).unlink()
    with pytest.raises(bitbench.BenchError, match="missing"):
        run(bench, folder)


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:2], "rows"),
    (lambda lines: lines[:5] + ["0.1 0.2 O.3 0.4 0.5"] + lines[6:], "cannot read"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "columns"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[2], "nan", 1)] + lines[6:], "not finite"),
    (lambda lines: lines[: len(lines) // 2], "sweep covers"),
    (lambda lines: lines[:5] + lines[7:8] + lines[6:7] + lines[8:], "out of order"),
])
def test_garbled_curve_fails(tmp_path, garble, message):
    folder = copy_case("snm_tt", tmp_path)
    path = folder / "snm_hold_d1b.txt"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(bitbench.BenchError, match=message):
        run("snm", folder)


def test_script_exits_non_zero_and_prints_no_figure(tmp_path):
    folder = copy_case("snm_tt", tmp_path)
    (folder / "snm_hold_d1.txt").unlink()
    result = subprocess.run(["python3", str(ROOT / "scripts" / "bitbench.py"), "snm", "--dir", str(folder), "--vdd", "1.2"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout


# AGAINST THE SIZING STUDY
STUDY = {"hold_mv": 488.4, "read_mv": 209.4}  # tt, from the study's butterfly (tests/test_snm_method.py)


def test_schematic_snm_at_tt_matches_the_study():
    deck = ROOT / "build" / "benches" / "snm.spice"
    assert deck.is_file(), "build/benches/snm.spice is missing; run make benches"
    result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "snm", "--corner", "tt", "--schematic",
                             "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = next((line for line in result.stdout.splitlines() if line.startswith("snm tt:")), "")
    figures = dict(re.findall(r"(\w+)=([-+\d.eE]+)", line))
    for name, expected in STUDY.items():
        assert name in figures, result.stdout[-2000:]
        assert float(figures[name]) == pytest.approx(expected, rel=0.03)


def datasheet_hold_snm(corner="tt", vdd="1.2", temperature="27"):
    """Hold SNM in mV at one condition of the bit's CACE datasheet (doc/datasheet/tincup_bit.md)."""
    text = (ROOT / "doc" / "datasheet" / "tincup_bit.md").read_text()
    section = text.split("## Static noise margin", 1)[1]
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[:3] == [vdd, corner, temperature]:
            return float(cells[3])
    raise AssertionError(f"the datasheet has no hold SNM at {corner}, {vdd} V, {temperature} C")


def test_extracted_hold_snm_agrees_with_the_datasheet():
    # CACE runs the schematic, with the kit's default junction areas, and rounds to 1 mV; sign-off runs the
    # extracted bit, whose drawn junctions and wire capacitance leave a DC butterfly almost unchanged.
    result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "snm", "--corner", "tt",
                             "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = next((line for line in result.stdout.splitlines() if line.startswith("snm tt:")), "")
    figures = dict(re.findall(r"(\w+)=([-+\d.eE]+)", line))
    assert "hold_mv" in figures, result.stdout[-2000:]
    assert float(figures["hold_mv"]) == pytest.approx(datasheet_hold_snm(), rel=0.05)


def test_datasheet_reader_refuses_a_missing_condition():
    with pytest.raises(AssertionError, match="no hold SNM"):
        datasheet_hold_snm(corner="nokit")
