import pytest

from study import ROOT, VDD, simulate

CASES = ROOT / "tests" / "cases"
MARGIN_MV = 20.0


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
