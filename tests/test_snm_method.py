import math

import pytest

from study import ROOT, simulate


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
