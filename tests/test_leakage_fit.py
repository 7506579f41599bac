import math
from pathlib import Path

import numpy
import pytest

from tincup.leakage import (CRITICAL_CURRENT, MIN_POINTS, Fit, LeakageError, extremes, fit, fitted_ratio, frame,
                            kind, read_raw)

ROOT = Path(__file__).resolve().parents[1]
SWEEP = ROOT / "tests" / "cases" / "leakage" / "sweep_raw.txt"

WIDTH, LENGTH = 0.15, 0.13
VTH = 0.45
PARAMETERS = {  # vto, n', lambda', eta
    "sg13_lv_nmos": (0.35, 1.4, 0.2, 0.04),
    "sg13_lv_pmos": (0.37, 1.45, 0.18, 0.05),
}
TEMPERATURES = (27.0, 125.0)


def equation(parameters, temp, vgs, vds, vsb):
    vto, slope, body, dibl = parameters
    vt = 1.380649e-23 / 1.602176634e-19 * (temp + 273.15)
    amplitude = CRITICAL_CURRENT * WIDTH / LENGTH
    return (amplitude * math.exp((vgs - vto - body * vsb + dibl * vds) / (slope * vt))
            * (1.0 - math.exp(-vds / vt)))


def sweep(parameters, temp, gates=numpy.linspace(-0.3, 0.2, 11), drains=(0.025, 0.05, 0.1, 0.3, 0.6, 1.2),
          bulks=(0.0, 0.25, 0.5, 1.0)):
    return [(float(vgs), vds, vsb, equation(parameters, temp, float(vgs), vds, vsb), VTH)
            for vgs in gates for vds in drains for vsb in bulks]


def fits(temp):
    return {kind(model, WIDTH, LENGTH): fit(sweep(parameters, temp), model, WIDTH, LENGTH, temp)
            for model, parameters in PARAMETERS.items()}


# KNOWN PARAMETERS COME BACK
@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("model", sorted(PARAMETERS))
def test_fit_recovers_the_parameters_of_its_data(model, temp):
    points = sweep(PARAMETERS[model], temp)
    result = fit(points, model, WIDTH, LENGTH, temp)
    vto, slope, body, dibl = PARAMETERS[model]
    assert result.vto == pytest.approx(vto, rel=0.01)
    assert result.slope == pytest.approx(slope, rel=0.01)
    assert result.body == pytest.approx(body, rel=0.01)
    assert result.dibl == pytest.approx(dibl, rel=0.01)
    assert result.points == len(points)


def test_fit_current_is_the_equation():
    parameters = PARAMETERS["sg13_lv_nmos"]
    device = Fit("sg13_lv_nmos", WIDTH, LENGTH, 125.0, *parameters)
    assert device.a == pytest.approx(CRITICAL_CURRENT * WIDTH / LENGTH)
    assert device.current(-0.1, 0.6, 0.3) == pytest.approx(equation(parameters, 125.0, -0.1, 0.6, 0.3), rel=1e-6)


# SIMULATED OVER FITTED
OFF_DEVICES = [
    ("sg13_lv_nmos", 0.0, 1.2, 0.0),
    ("sg13_lv_nmos", -0.05, 0.6, 0.3),
    ("sg13_lv_pmos", 0.0, 1.2, 0.0),
    ("sg13_lv_pmos", 0.0, 0.025, 1.0),
]


def off_devices(temp, factor):
    return [{"model": model, "width": WIDTH, "length": LENGTH, "vgs": vgs, "vds": vds, "vsb": vsb,
             "channel": factor * equation(PARAMETERS[model], temp, vgs, vds, vsb)}
            for model, vgs, vds, vsb in OFF_DEVICES]


@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("factor, low, high", [
    (2.1, 2.0, math.inf),
    (1.9, 0.5, 2.0),
    (0.55, 0.5, 2.0),
    (0.45, 0.0, 0.5),
])
def test_ratio_lands_on_the_right_side_of_each_limit(temp, factor, low, high):
    devices = off_devices(temp, factor)
    simulated, fitted, ratio = fitted_ratio(devices, fits(temp))
    assert simulated == pytest.approx(sum(device["channel"] for device in devices))
    assert low < ratio < high
    assert ratio == pytest.approx(simulated / fitted)


def test_ratio_needs_a_fit_for_every_device():
    devices = off_devices(27.0, 1.0)
    devices[0] = dict(devices[0], model="sg13_hv_nmos")
    with pytest.raises(LeakageError, match="no fit"):
        fitted_ratio(devices, fits(27.0))


def test_ratio_needs_a_device():
    with pytest.raises(LeakageError):
        fitted_ratio([], fits(27.0))


# LARGEST AND LEAST RATIO
RATIOS = [("tt_cold", 1.2), ("ff_hot", 3.4), ("ss_cold", 0.6), ("tt_hot", 1.7)]


@pytest.mark.parametrize("order", [RATIOS, RATIOS[::-1]], ids=["forward", "reversed"])
def test_extremes_picks_the_largest_and_least_ratio(order):
    assert extremes(dict(order)) == (("ff_hot", 3.4), ("ss_cold", 0.6))


@pytest.mark.parametrize("value", [0, 0.0, -1.3, math.nan, math.inf, "1.5", None])
def test_extremes_refuses_a_ratio_that_is_not_a_positive_number(value):
    with pytest.raises(LeakageError):
        extremes({"tt_cold": 1.2, "ff_hot": value})


def test_extremes_refuses_an_empty_mapping():
    with pytest.raises(LeakageError):
        extremes({})


# SWEEPS THE FIT REFUSES
def test_fit_refuses_an_empty_sweep():
    with pytest.raises(LeakageError):
        fit([], "sg13_lv_nmos", WIDTH, LENGTH, 27.0)


@pytest.mark.parametrize("point", [
    (0.0, 1.2, 0.0, 1e-12),
    (0.0, 1.2, 0.0, 1e-12, VTH, 0.0),
    (0.0, 1.2, "0.0", 1e-12, VTH),
    "abcde",
    (0.0, 1.2, 0.0, math.nan, VTH),
    (math.nan, 1.2, 0.0, 1e-12, VTH),
    0.0,
])
def test_fit_refuses_a_garbled_point(point):
    points = sweep(PARAMETERS["sg13_lv_nmos"], 27.0)
    points.insert(7, point)
    with pytest.raises(LeakageError, match="five finite numbers"):
        fit(points, "sg13_lv_nmos", WIDTH, LENGTH, 27.0)


def test_fit_refuses_too_few_points_below_threshold():
    points = sweep(PARAMETERS["sg13_lv_nmos"], 27.0)
    points = points[:MIN_POINTS - 1] + [(vgs, vds, vsb, current, vgs + 0.05)
                                         for vgs, vds, vsb, current, _ in points[MIN_POINTS - 1:]]
    with pytest.raises(LeakageError, match="lie below threshold"):
        fit(points, "sg13_lv_nmos", WIDTH, LENGTH, 27.0)


@pytest.mark.parametrize("name, held", [
    ("V_GS", {"gates": [-0.2]}),
    ("V_DS", {"drains": [0.6]}),
    ("V_SB", {"bulks": [0.0]}),
])
def test_fit_refuses_a_sweep_with_one_level(name, held):
    points = sweep(PARAMETERS["sg13_lv_nmos"], 27.0, **held)
    assert len(points) >= MIN_POINTS
    with pytest.raises(LeakageError, match=f"values of {name}"):
        fit(points, "sg13_lv_nmos", WIDTH, LENGTH, 27.0)


def test_fit_refuses_a_current_that_falls_with_gate_voltage():
    points = [(vgs, vds, vsb, equation(PARAMETERS["sg13_lv_nmos"], 27.0, -vgs, vds, vsb), vth)
              for vgs, vds, vsb, _, vth in sweep(PARAMETERS["sg13_lv_nmos"], 27.0)]
    with pytest.raises(LeakageError, match="falls"):
        fit(points, "sg13_lv_nmos", WIDTH, LENGTH, 27.0)


# RAW FILES
def test_raw_file_reads_back_its_values():
    plots = read_raw(SWEEP.read_text())
    assert len(plots) == 1
    plot = plots[0]
    assert len(plot) == 10
    assert plot["v(v-sweep)"] == [-0.3, -0.275, -0.25]
    assert plot["i(@n.xt0.nsg13_lv_nmos[ids])"] == [2.257752633405152e-13, 3.765316984627220e-13,
                                                    6.091141673518615e-13]
    assert plot["v(@n.xt2.nsg13_lv_pmos[vth])"] == [3.883810920223748e-01, 3.883912984802620e-01,
                                                    3.884028668334127e-01]
    assert plot["v(dn)"] == [0.025, 0.025, 0.025]
    assert plot["v(gn)"] == plot["v(v-sweep)"]


def without_values(text):
    return text.replace("Values:\n", "")


def truncated(text):
    return "\n".join(text.splitlines()[:-3]) + "\n"


def with_a_letter(text):
    return text.replace("6.091141673518615e-13", "6.09114l673518615e-13")


def without_point_count(text):
    return text.replace("No. Points: 3\n", "")


def emptied(text):
    return ""


@pytest.mark.parametrize("damage", [without_values, truncated, with_a_letter, without_point_count, emptied])
def test_damaged_raw_file_is_refused(damage):
    text = SWEEP.read_text()
    assert damage(text) != text
    with pytest.raises(LeakageError):
        read_raw(damage(text))


# DEVICE FRAME
@pytest.mark.parametrize("model, terminals, expected", [
    ("sg13_lv_nmos", (0.8, 0.3, 0.2, 0.0), (0.1, 0.6, 0.2)),
    ("sg13_lv_pmos", (0.0, 1.2, 1.2, 1.2), (0.0, 1.2, 0.0)),
    ("sg13_lv_pmos", (0.3, 0.9, 1.0, 1.2), (0.1, 0.7, 0.2)),
])
def test_frame_is_the_same_whichever_terminal_is_the_drain(model, terminals, expected):
    drain, gate, source, bulk = terminals
    assert frame(model, drain, gate, source, bulk) == pytest.approx(expected)
    assert frame(model, source, gate, drain, bulk) == pytest.approx(expected)


def test_frame_refuses_an_unknown_model():
    with pytest.raises(LeakageError):
        frame("sg13_lv_res", 1.2, 0.0, 0.0, 0.0)
