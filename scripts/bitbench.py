#!/usr/bin/env python3
"""Figures of the bit benches, from the curves that their decks leave in SIGNOFF_DIR."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

HALVES = {1: ("d1", "d1b"), 2: ("d2", "d2b")}
STORAGE = ("d1", "d1b", "d2", "d2b")
LOST = 0.1  # share of the swing that a held node may stray from its rail


class BenchError(Exception):
    pass


# READING
def read_table(path, names):
    """Rows of a wrdata file as named columns, the first being the scale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path.name} line {number}: {len(fields)} columns, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number}: cannot read '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name} line {number}: value not finite")
        rows.append(values)
    if len(rows) < 3:
        raise BenchError(f"{path.name}: {len(rows)} rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def check_sweep(name, scale, start, stop):
    """A sweep must run in order over the whole range that the deck asked for."""
    tolerance = 1e-3 * max(abs(stop - start), 1e-12)
    if np.any(np.diff(scale) <= 0):
        raise BenchError(f"{name}: sweep out of order")
    if abs(scale[0] - start) > tolerance or abs(scale[-1] - stop) > tolerance:
        raise BenchError(f"{name}: sweep covers {scale[0]:g} to {scale[-1]:g}, expected {start:g} to {stop:g}")


# LARGEST SQUARE
def lobes(forward, backward, closure=0.01):
    """Sides of the largest squares in both lobes of a butterfly.

    forward holds points (x, f(x)) of the inverter from x to y, backward points (g(y), y) of the
    inverter from y to x. In axes turned by 45 degrees, u = (x - y)/sqrt(2) runs along both curves,
    and the gap in v = (x + y)/sqrt(2) between them is the diagonal of a square with one corner on
    each curve. Returns (side where forward lies above, side where backward lies above), 0 where
    there is no lobe.
    """
    turned = []
    for points in (forward, backward):
        x, y = (np.asarray(values, dtype=float) for values in zip(*points))
        u, v = (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)
        order = np.argsort(u)
        u, v = u[order], v[order]
        if np.any(np.diff(u) <= 0):
            raise BenchError("transfer curve is not monotonic")
        turned.append((u, v))

    (u_forward, v_forward), (u_backward, v_backward) = turned
    low, high = max(u_forward[0], u_backward[0]), min(u_forward[-1], u_backward[-1])
    if high <= low:
        raise BenchError("transfer curves do not overlap")
    grid = np.union1d(u_forward, u_backward)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_forward, v_forward) - np.interp(grid, u_backward, v_backward)

    # A lobe lies between two crossings of the curves. An end of the common range closes it only
    # where the curves meet there, as at a stable point on the rail; otherwise the gap beyond a
    # lone crossing of a monostable pair would read as a lobe.
    span = max(np.ptp(np.concatenate((v_forward, v_backward))), 1e-12)
    sides = [0.0, 0.0]
    signs = np.sign(gap)
    edges = [0] + [index for index in range(1, len(gap)) if signs[index] != signs[index - 1]] + [len(gap)]
    for start, stop in zip(edges, edges[1:]):
        sign = signs[start]
        if sign == 0:
            continue
        opens = start > 0 or abs(gap[0]) <= closure * span
        closes = stop < len(gap) or abs(gap[-1]) <= closure * span
        if opens and closes:
            side = np.abs(gap[start:stop]).max() / math.sqrt(2)
            index = 0 if sign > 0 else 1
            sides[index] = max(sides[index], side)
    return tuple(sides)


def stray(values, rail, supply):
    return bool(np.any(np.abs(values - rail) > LOST * supply))


# SNM BENCH
def snm(folder, supply):
    names = ("force",) + STORAGE
    figures, lost = {}, set()
    for bias in ("hold", "read"):
        sides = []
        for half, (node, complement) in HALVES.items():
            curves = {}
            for forced in (node, complement):
                table = read_table(folder / f"snm_{bias}_{forced}.txt", names)
                check_sweep(f"snm_{bias}_{forced}", table["force"], 0.0, supply)
                curves[forced] = table

                # the other half holds 1 on its true node
                other, other_complement = HALVES[3 - half]
                if stray(table[other], supply, supply):
                    lost.add(other)
                if stray(table[other_complement], 0.0, supply):
                    lost.add(other_complement)

            forward = list(zip(curves[node][node], curves[node][complement]))
            backward = list(zip(curves[complement][node], curves[complement][complement]))
            side = min(lobes(forward, backward))
            figures[f"{bias}_half{half}_mv"] = 1e3 * side
            sides.append(side)
        figures[f"{bias}_mv"] = 1e3 * min(sides)
    figures["lost_states"] = len(lost)
    return figures


# WRITE BENCH
# Phases of the trip sweep, as laid out in tb_write: the falling bit line, the half and the
# value that the half holds before the phase.
PHASES = ((0.0, 1.0, "bl1", 1, 1), (2.0, 3.0, "bl1b", 1, 0), (5.0, 6.0, "bl2", 2, 1), (7.0, 8.0, "bl2b", 2, 0))
HELD = {1: (0.0, 4.0), 2: (5.0, 9.0)}  # spans where the other half holds 1 with its data on its bit lines


def trip_level(level, difference, start_sign):
    """Bit-line level at the first crossing of the storage pair, or None if it never flips."""
    for index in range(1, len(difference)):
        if np.sign(difference[index]) == -start_sign or difference[index] == 0:
            before, after = difference[index - 1], difference[index]
            share = before / (before - after) if before != after else 0.0
            return level[index - 1] + share * (level[index] - level[index - 1])
    return None


def crossing(time, difference, start, stop):
    """First time in [start, stop] at which a storage pair crosses, or None."""
    inside = (time > start) & (time <= stop)
    if not inside.any():
        raise BenchError("no samples inside the word-line pulse")
    moments = np.concatenate(([start], time[inside]))
    gaps = np.concatenate(([np.interp(start, time, difference)], difference[inside]))
    start_sign = np.sign(gaps[0])
    for index in range(1, len(gaps)):
        if np.sign(gaps[index]) != start_sign:
            share = gaps[index - 1] / (gaps[index - 1] - gaps[index])
            return moments[index - 1] + share * (moments[index] - moments[index - 1])
    return None


def edges(time, signal, level):
    """Times at which signal passes level, rising and falling, in order."""
    rising, falling = [], []
    for index in range(1, len(signal)):
        before, after = signal[index - 1] - level, signal[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            (rising if after >= 0 else falling).append(moment)
    return rising, falling


def write(folder, supply):
    figures, lost = {}, set()

    # trip levels
    trip = read_table(folder / "write_trip.txt", ("w", "bl1", "bl1b", "bl2", "bl2b") + STORAGE)
    check_sweep("write_trip", trip["w"], 0.0, 9.0)
    levels = []
    for start, stop, line, half, value in PHASES:
        span = (trip["w"] >= start) & (trip["w"] <= stop)
        node, complement = HALVES[half]
        difference = trip[node][span] - trip[complement][span]
        # A half that an earlier phase failed to write starts this one in the wrong state, and
        # the phase counts as a write that never happened.
        level = None
        if np.sign(difference[0]) == (1 if value else -1):
            level = trip_level(trip[line][span], difference, 1 if value else -1)
        level = 0.0 if level is None else level
        figures[f"trip_{line}_mv"] = 1e3 * level
        levels.append(level)
    figures["trip_mv"] = 1e3 * min(levels)

    for half, (start, stop) in HELD.items():
        other = HALVES[3 - half]
        span = (trip["w"] >= start) & (trip["w"] <= stop)
        if stray(trip[other[0]][span], supply, supply):
            lost.add(other[0])
        if stray(trip[other[1]][span], 0.0, supply):
            lost.add(other[1])

    # write times
    timing = read_table(folder / "write_time.txt", ("time", "wl") + STORAGE)
    time = timing["time"]
    rising, falling = edges(time, timing["wl"], supply / 2)
    if len(rising) != 2 or len(falling) != 2:
        raise BenchError(f"write_time: {len(rising)} word-line rises and {len(falling)} falls, expected 2 and 2")
    times = {}
    ends = (time[np.searchsorted(time, rising[1]) - 1], time[-1])
    for pulse, (rise, end) in enumerate(zip(rising, ends), 1):
        # A write is searched for until the next word-line rise, or the end of the run. One that
        # never happens counts as that whole window, which is longer than the 2 ns pulse.
        for half, (node, complement) in HALVES.items():
            moment = crossing(time, timing[node] - timing[complement], rise, end)
            times[(pulse, half)] = (end - rise) if moment is None else moment - rise

        # pulse 1 writes 0 into both halves, pulse 2 writes 1
        written = {"d1": 0.0, "d1b": supply, "d2": 0.0, "d2b": supply}
        if pulse == 2:
            written = {node: supply - level for node, level in written.items()}
        index = np.searchsorted(time, rising[1]) - 1 if pulse == 1 else len(time) - 1
        for node, level in written.items():
            if abs(timing[node][index] - level) > LOST * supply:
                lost.add(node)

    figures["time_zero_ns"] = 1e9 * max(times[(1, 1)], times[(1, 2)])
    figures["time_one_ns"] = 1e9 * max(times[(2, 1)], times[(2, 2)])
    figures["time_ns"] = 1e9 * max(times.values())
    figures["lost_states"] = len(lost)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("snm", "write"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    if not arguments.dir or arguments.vdd is None:
        parser.error("SIGNOFF_DIR and SIGNOFF_VDD, or --dir and --vdd, are needed")

    try:
        figures = (snm if arguments.bench == "snm" else write)(Path(arguments.dir), float(arguments.vdd))
    except BenchError as error:
        print(f"bitbench {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
