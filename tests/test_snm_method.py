import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from study import ROOT, simulate

CONFIG = "signoff/tincup_cells.toml"
AGREEMENT = 0.02
WHOLE_SWEEP = ROOT / "tests" / "faults" / "snm_whole_sweep.patch"


def square_side(inputs, outputs):
    """Side of the largest square in one lobe of a symmetric butterfly, from one inverter's transfer curve.

    In axes turned by 45 degrees, u = (x - y)/sqrt(2) grows along the curve, and the mirrored curve is the
    same with u negated, so the lobe's diagonal at u is v(u) - v(-u).
    """
    turned = sorted(((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in zip(inputs, outputs))
    us, vs = [u for u, _ in turned], [v for _, v in turned]

    def v_at(u):
        for index in range(1, len(us)):
            if us[index] >= u:
                share = (u - us[index - 1]) / (us[index] - us[index - 1])
                return vs[index - 1] + share * (vs[index] - vs[index - 1])
        raise ValueError(f"u = {u} is off the curve")

    reach = min(-us[0], us[-1])
    return max(0.0, *((v_at(u) - v_at(-u)) / math.sqrt(2) for u in (-reach * step / 400 for step in range(1, 400))))


def test_square_side_of_a_known_butterfly():
    # An ideal inverter that switches from 1 to 0 at 0.5 between 0.4 and 0.6 leaves a 0.4 square.
    inputs = [index / 1000 for index in range(1001)]
    outputs = [1.0 if x <= 0.4 else 0.0 if x >= 0.6 else 1.0 - (x - 0.4) / 0.2 for x in inputs]
    assert square_side(inputs, outputs) == pytest.approx(0.4, abs=0.005)


@pytest.mark.parametrize("bias", ["hold", "read"])
def test_butterfly_snm_agrees_with_the_transfer_curve(tmp_path, bias):
    study = simulate(tmp_path / "study", ROOT / "sizing" / "snm.spice")
    simulate(tmp_path / "vtc", ROOT / "tests" / "cases" / "snm_vtc.spice")
    rows = [line.split() for line in (tmp_path / "vtc" / "vtc.txt").read_text().splitlines() if line.strip()]
    inputs = [float(row[0]) for row in rows]
    outputs = [float(row[1 if bias == "hold" else 2]) for row in rows]
    expected = 1e3 * square_side(inputs, outputs)
    assert study[f"snm.{bias}_mv"] == pytest.approx(expected, rel=0.03)


# THREE COMPUTATIONS AT THE CORNERS
def transfer_curve_snm(folder, corner):
    simulate(folder, ROOT / "tests" / "cases" / "snm_vtc.spice", corner)
    rows = [line.split() for line in (folder / "vtc.txt").read_text().splitlines() if line.strip()]
    inputs = [float(row[0]) for row in rows]
    return {bias: 1e3 * square_side(inputs, [float(row[column]) for row in rows])
            for bias, column in (("hold", 1), ("read", 2))}


def signoff_bench_snm(corner):
    deck = ROOT / "build" / "benches" / "snm.spice"
    assert deck.is_file(), "build/benches/snm.spice is missing; run make benches"
    result = subprocess.run(["signoff", "sim", CONFIG, "snm", "--corner", corner, "--schematic", "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"snm {corner}:")), "")
    figures = dict(re.findall(r"(\w+)=([-+\d.eE]+)", line))
    assert {"hold_mv", "read_mv"} <= set(figures), result.stdout[-2000:]
    return {"hold": float(figures["hold_mv"]), "read": float(figures["read_mv"])}


def disagreements(study, bench, curve):
    """Pairs of the three SNM computations that differ by more than AGREEMENT, per bias."""
    found = []
    for bias in ("hold", "read"):
        values = {"study": study[f"snm.{bias}_mv"], "sign-off bench": bench[bias], "transfer curve": curve[bias]}
        for first, second in (("study", "sign-off bench"), ("study", "transfer curve"),
                              ("sign-off bench", "transfer curve")):
            if values[first] != pytest.approx(values[second], rel=AGREEMENT):
                found.append(f"{bias}: {first} {values[first]:.1f} mV, {second} {values[second]:.1f} mV")
    return found


@pytest.mark.parametrize("corner", ["tt", "ff_hot", "fs_hot"])
def test_study_bench_and_transfer_curve_agree(tmp_path, corner):
    study = simulate(tmp_path / "study", ROOT / "sizing" / "snm.spice", corner)
    assert disagreements(study, signoff_bench_snm(corner), transfer_curve_snm(tmp_path / "vtc", corner)) == []


def test_whole_sweep_formula_fails_the_agreement(tmp_path):
    # ff_hot is where the tail past the stable point is largest (243 against 154 mV read SNM)
    copy = Path(shutil.copytree(ROOT / "sizing", tmp_path / "sizing"))
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(WHOLE_SWEEP)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    study = simulate(tmp_path / "study", copy / "snm.spice", "ff_hot", bench_cells=copy / "benchcells.spice")
    found = disagreements(study, signoff_bench_snm("ff_hot"), transfer_curve_snm(tmp_path / "vtc", "ff_hot"))
    assert any(line.startswith("read: study") for line in found), found


def test_disagreement_is_found_in_either_order():
    curve = {"hold": 400.0, "read": 150.0}
    assert disagreements({"snm.hold_mv": 400.0, "snm.read_mv": 153.1}, curve, curve) != []
    assert disagreements({"snm.hold_mv": 400.0, "snm.read_mv": 150.0}, {"hold": 400.0, "read": 153.1}, curve) != []
    assert disagreements({"snm.hold_mv": 400.0, "snm.read_mv": 152.9}, curve, curve) == []
