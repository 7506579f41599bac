from pathlib import Path

import klayout.db as db
import pytest

import drawing
from drawing import klayout, labels, region
from tincup import tech
from tincup.cells import bit, footer
from tincup.floorplan import SIZES

ROOT = Path(__file__).resolve().parents[1]
NAME = "tincup_footer"
PORTS = {"VGND": "Metal3", "ACT": "Metal2", "RET": "Metal2", "VDD": "Metal1", "VSS": "Metal1"}
ROWS = footer.rows()
CLEARANCE = 210  # Metal3 space around the tracks that pass over the cell


def build(folder, *settings):
    return drawing.build(folder, NAME, *settings)


def load(path):
    return drawing.load(path, NAME)


def width_of(layout, top):
    return top.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"])).width()


def passing_tracks():
    """Metal3 tracks that cross the cell: (centre, half width)."""
    return [(y, 145) for y in ROWS["word"]] + [(ROWS["match"], 100)]


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = build(folder)
    assert result.returncode == 0, result.stderr
    layout, top = load(folder / f"{NAME}.gds")
    return layout, top, width_of(layout, top)


# FLOORPLAN
def test_height_is_the_bit_height(cell):
    layout, top, width = cell
    boundary = top.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    assert (boundary.left, boundary.bottom, boundary.top) == (0, 0, bit.height())
    assert bit.height() == 7400 and width > 0


def test_rails_sit_at_the_bit_rows(cell):
    layout, top, width = cell
    metal = region(layout, top, "Metal1")
    rails = {"VDD": (0, bit.height()), "VSS": (2780, 4620)}
    assert ROWS["substrate"] == rails["VSS"]
    for net, heights in rails.items():
        for y in heights:
            assert (db.Region(db.Box(0, y - 150, width, y + 150)) - metal).is_empty(), (net, y)
        placed = sorted(point.y for name, layer, point in labels(layout, top) if name == net)
        assert placed == sorted(heights), net


def test_well_covers_the_bit_well_rows(cell):
    layout, top, width = cell
    well = region(layout, top, "NWell")
    top_edge = bit.height()
    for box in (db.Box(0, -390, width, ROWS["well"]), db.Box(0, top_edge - ROWS["well"], width, top_edge + 390)):
        assert (db.Region(box) - well).is_empty(), box


def test_virtual_ground_reaches_the_left_edge_at_both_heights(cell):
    layout, top, width = cell
    metal = region(layout, top, "Metal3")
    assert ROWS["ground"] == (780, 6620)
    for y in ROWS["ground"]:
        line = metal.interacting(db.Region(db.Box(0, y - 1, 1, y + 1)))
        assert line.count() == 1, y
        assert (line.bbox().left, line.bbox().bottom, line.bbox().top) == (0, y - 145, y + 145)
    placed = sorted(point.y for name, layer, point in labels(layout, top) if name == "VGND")
    assert placed == list(ROWS["ground"])


def test_virtual_ground_lines_are_joined_in_the_cell(cell):
    layout, top, width = cell
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ["Metal2", "Via2", "Metal3"]
    layers = {name: extractor.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in names}
    for lower, upper in zip(names, names[1:]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers["Metal3"])
    extractor.extract_netlist()
    nets = {extractor.probe_net(layers["Metal3"], db.DPoint(0.1, y / 1000)).cluster_id for y in ROWS["ground"]}
    assert len(nets) == 1


def test_virtual_ground_stays_inside_the_word(cell):
    layout, top, width = cell
    for name in ("Metal2", "Metal3"):
        ground = region(layout, top, name).interacting(
            db.Region(db.Box(0, ROWS["ground"][0] - 1, 1000, ROWS["ground"][0] + 1)))
        assert ground.bbox().bottom > 0 and ground.bbox().top < bit.height(), name


def test_match_and_word_line_tracks_are_clear(cell):
    layout, top, width = cell
    metal = region(layout, top, "Metal3")
    assert ROWS["match"] == 3215 and ROWS["word"] == (2345, 5055)
    for y, half in passing_tracks():
        keep_out = db.Region(db.Box(0, y - half - CLEARANCE, width, y + half + CLEARANCE))
        assert (metal & keep_out).is_empty(), y


def test_feed_through_wires_cross_untouched_when_drawn(tmp_path):
    path = tmp_path / f"{NAME}.gds"
    result = klayout(ROOT / "tests" / "cases" / "footer_feed_through.py", f"out={path}")
    assert result.returncode == 0, result.stderr
    layout, top = load(path)
    width = width_of(layout, top)
    metal = region(layout, top, "Metal3")
    vias = region(layout, top, "Via2") + region(layout, top, "Via3")
    for y, half in passing_tracks():
        band = metal & db.Region(db.Box(0, y - half - CLEARANCE, width, y + half + CLEARANCE))
        assert [polygon.bbox() for polygon in band.each()] == [db.Box(0, y - half, width, y + half)]
        assert (vias & band).is_empty()


@pytest.mark.parametrize("net", ["ACT", "RET"])
def test_controls_run_the_full_height_on_metal2(cell, net):
    layout, top, width = cell
    [point] = [point for name, layer, point in labels(layout, top) if name == net]
    track = region(layout, top, "Metal2").interacting(db.Region(db.Box(point, point).enlarged(1)))
    assert track.bbox().bottom <= 0 and track.bbox().top >= bit.height()


def test_every_port_is_labelled_on_metal_in_the_top_cell(cell):
    layout, top, width = cell
    found = labels(layout, top)
    assert {name for name, _, _ in found} == set(PORTS)
    for name, layer, point in found:
        assert layer == PORTS[name], name
        assert not region(layout, top, layer).interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty(), name


# SIZES
@pytest.mark.parametrize("sizes", [
    "footer_main=4u/0.5u footer_diode=1u/0.5u footer_retain=0.15u/0.13u",
    "footer_main=0.5u/0.13u footer_diode=0.15u/0.3u footer_retain=1u/0.13u",
])
def test_the_ends_of_the_size_range_build(tmp_path, sizes):
    result = build(tmp_path, f"sizes={sizes}")
    assert result.returncode == 0, result.stderr
    layout, top = load(tmp_path / f"{NAME}.gds")
    assert top.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"])).height() == bit.height()


def test_a_size_below_the_kit_minimum_fails(tmp_path):
    result = build(tmp_path, "sizes=footer_diode=0.1u/0.13u")
    assert result.returncode != 0
    assert "below the kit's minimum" in result.stderr
    assert not (tmp_path / f"{NAME}.gds").exists()


def test_a_missing_role_fails():
    layout = db.Layout()
    layout.technology_name = tech.TECHNOLOGY
    sizes = {role: (300, 130) for role in footer.ROLES if role != "footer_retain"}
    with pytest.raises(ValueError, match="no size for footer_retain"):
        footer.build(layout, sizes)


# FINGERS
def test_the_drawn_fingers_add_up_to_each_size():
    for role in footer.ROLES:
        assert sum(footer.fingers(role)) == SIZES[role][0], role


def test_fingers_are_equal_where_the_grid_allows():
    assert footer.fingers("footer_main") == [500] * 4
    sizes = dict(SIZES, footer_main=(4000, 500), footer_diode=(1000, 130))
    assert footer.fingers("footer_main", sizes) == [800] * 5
    assert footer.fingers("footer_diode", sizes) == [500] * 2


def test_every_finger_fits_its_row():
    limits = footer.limits()
    for width in range(500, 4001, 10):
        fingers = footer.fingers("footer_main", dict(SIZES, footer_main=(width, 130)))
        assert sum(fingers) == width and max(fingers) <= limits["main"], width
    for width in range(150, 1001, 10):
        fingers = footer.fingers("footer_diode", dict(SIZES, footer_diode=(width, 130)))
        assert sum(fingers) == width and max(fingers) <= limits["stack"], width
