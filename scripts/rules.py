#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tincup import tech  # noqa: E402

TAP_DISTANCE = 10.0  # um, half of the kit's LU.a and LU.b
CIRCLE_POINTS = 64


class RulesError(Exception):
    pass


def load(path, name):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}") from error
    if not layout.has_cell(name):
        raise RulesError(f"{path} has no cell {name}")
    return layout, layout.cell(name)


def shapes(layout, cell, layer, own=False):
    """Merged shapes of one layer, flattened, or only the cell's own."""
    index = layout.find_layer(*tech.LAYERS[layer])
    if index is None:
        return db.Region()
    if own:
        return db.Region(cell.shapes(index)).merged()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def where(polygon, dbu):
    centre = polygon.bbox().center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


# TAPS AND GATES
def features(layout, cell):
    layer = {name: shapes(layout, cell, name) for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell")}
    activ, poly, contacts, implant, well = (layer[name] for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell"))
    return {
        "gates": (activ & poly).merged(),
        "well": well,
        "ptap": (((activ & implant) - well) - poly).merged().interacting(contacts),
        "ntap": (((activ - implant) & well) - poly).merged().interacting(contacts),
    }


def reach(taps, distance):
    """Every point within distance (dbu) of a tap. The circle is inscribed, so the reach is never overstated."""
    if taps.is_empty():
        return db.Region()
    steps = [2 * math.pi * index / CIRCLE_POINTS for index in range(CIRCLE_POINTS)]
    circle = db.Polygon([db.Point(round(distance * math.cos(step)), round(distance * math.sin(step))) for step in steps])
    return taps.minkowski_sum(circle).merged()


def tap_distance(found, distance, dbu):
    """Gates with any part farther than distance (dbu) from a contacted tap of their own well."""
    gates, well = found["gates"], found["well"]
    messages = []
    for gate in gates.overlapping(well).not_inside(well).each():
        messages.append(f"gate at {where(gate, dbu)} straddles an NWell edge")

    nmos = gates.outside(well)
    for gate in nmos.interacting(nmos - reach(found["ptap"], distance)).each():
        messages.append(f"NMOS gate at {where(gate, dbu)} is farther than {distance * dbu:g} um from a ptap")

    # A PMOS counts only the ntaps of its own NWell.
    for island in well.each():
        inside = db.Region(island)
        pmos = gates.inside(inside)
        if pmos.is_empty():
            continue
        covered = reach(found["ntap"].interacting(inside), distance)
        for gate in pmos.interacting(pmos - covered).each():
            messages.append(f"PMOS gate at {where(gate, dbu)} is farther than {distance * dbu:g} um "
                            f"from an ntap of its NWell")
    return messages


# GUARD RING
def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def ring_around(taps, content):
    """A tap polygon with a hole that holds every part of content, or None."""
    for polygon in taps.each():
        for hole in holes(polygon):
            if (content - db.Region(hole)).is_empty():
                return polygon
    return None


def guard_ring(layout, cell, found):
    outline = shapes(layout, cell, "prBoundary", own=True)
    if outline.is_empty():
        return [f"{cell.name} has no prBoundary of its own"]
    content = outline + found["gates"]
    inner = ring_around(found["ptap"], content)
    if inner is None:
        return ["no closed p+ guard ring around the prBoundary and every device"]
    if ring_around(found["ntap"], db.Region(inner).merged()) is None:
        return ["no closed n+ guard ring around the p+ ring"]
    return []


def check(path, name, distance, ring=True):
    layout, cell = load(path, name)
    found = features(layout, cell)
    messages = tap_distance(found, round(distance / layout.dbu), layout.dbu)
    return messages + guard_ring(layout, cell, found) if ring else messages


def main(argv=None):
    parser = argparse.ArgumentParser(description="The project's tap-distance and guard-ring rules on one cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--tap-distance", type=float, default=TAP_DISTANCE, metavar="UM")
    parser.add_argument("--no-ring", action="store_true", help="a cell that is no block: the tap distance only")
    settings = parser.parse_args(argv)
    if not math.isfinite(settings.tap_distance) or settings.tap_distance <= 0:
        print(f"rules: tap distance {settings.tap_distance} must be a positive length in um")
        print("RULES FAIL")
        return 2

    try:
        messages = check(settings.gds, settings.cell, settings.tap_distance, not settings.no_ring)
    except RulesError as error:
        print(f"rules: {error}")
        print("RULES FAIL")
        return 2
    for message in messages:
        print(message)
    print("RULES FAIL" if messages else "RULES PASS")
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())
