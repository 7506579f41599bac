from pathlib import Path

import klayout.db as db
import pytest

import drawing
from drawing import klayout, labels, region
from tincup import tech
from tincup.cells import bit, precharge

ROOT = Path(__file__).resolve().parents[1]
NAME = "tincup_precharge"
PORTS = {"ML": "Metal3", "PREB": "Metal2", "MISS": "Metal3", "VDD": "Metal1", "VSS": "Metal1"}
ROWS = precharge.rows()


def build(folder, *settings):
    return drawing.build(folder, NAME, *settings)


def load(path):
    return drawing.load(path, NAME)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = build(folder)
    assert result.returncode == 0, result.stderr
    layout, top = load(folder / f"{NAME}.gds")
    width = top.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"])).width()
    return layout, top, width


# FLOORPLAN
def test_height_is_the_bit_height(cell):
    layout, top, width = cell
    boundary = top.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    assert (boundary.left, boundary.bottom, boundary.top) == (0, 0, bit.height())
    assert width > 0


def test_rails_sit_at_the_bit_rows(cell):
    layout, top, width = cell
    metal = region(layout, top, "Metal1")
    rails = {"VDD": (0, bit.height()), "VSS": ROWS["substrate"]}
    assert rails["VSS"] == (2780, 4620)
    for net, heights in rails.items():
        for y in heights:
            assert (db.Region(db.Box(0, y - 150, width, y + 150)) - metal).is_empty(), (net, y)
        placed = sorted(point.y for name, layer, point in labels(layout, top) if name == net)
        assert placed == sorted(heights), net


def test_well_covers_the_bit_well_rows(cell):
    layout, top, width = cell
    well = region(layout, top, "NWell")
    for box in (db.Box(0, -390, width, ROWS["well"]), db.Box(0, bit.height() - ROWS["well"], width, bit.height() + 390)):
        assert (db.Region(box) - well).is_empty(), box


def test_match_line_reaches_the_left_edge(cell):
    layout, top, width = cell
    metal = region(layout, top, "Metal3")
    assert ROWS["match"] == 3215
    edge = metal.interacting(db.Region(db.Box(0, 3214, 1, 3216)))
    assert edge.count() == 1
    assert edge.bbox().bottom == 3115 and edge.bbox().top == 3315
    assert [point.y for name, layer, point in labels(layout, top) if name == "ML"] == [3215]


def test_miss_reaches_the_right_edge(cell):
    layout, top, width = cell
    metal = region(layout, top, "Metal3")
    edge = metal.interacting(db.Region(db.Box(width - 1, precharge.MISS_LINE - 1, width, precharge.MISS_LINE + 1)))
    assert edge.count() == 1 and edge.bbox().right == width


def test_preb_runs_the_full_height_on_metal2(cell):
    layout, top, width = cell
    x = precharge.PREB_TRACK
    track = region(layout, top, "Metal2").interacting(db.Region(db.Box(x - 1, 0, x + 1, 1)))
    assert track.bbox().bottom <= 0 and track.bbox().top >= bit.height()
    assert [name for name, layer, point in labels(layout, top) if point.x == x and layer == "Metal2"] == ["PREB"]


def test_word_line_tracks_are_clear(cell):
    layout, top, width = cell
    metal = region(layout, top, "Metal3")
    for y in ROWS["word"]:
        keep_out = db.Region(db.Box(0, y - 145 - 210, width, y + 145 + 210))
        assert (metal & keep_out).is_empty(), y


def test_no_metal3_near_the_virtual_ground_at_the_left_edge(cell):
    layout, top, width = cell
    metal = region(layout, top, "Metal3")
    for y in (780, bit.height() - 780):
        assert (metal & db.Region(db.Box(0, y - 145 - 210, 210, y + 145 + 210))).is_empty(), y


def test_word_lines_cross_untouched_when_drawn(tmp_path):
    path = tmp_path / f"{NAME}.gds"
    result = klayout(ROOT / "tests" / "cases" / "precharge_word_lines.py", f"out={path}")
    assert result.returncode == 0, result.stderr
    layout, top = load(path)
    width = top.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"])).width()
    metal = region(layout, top, "Metal3")
    vias = region(layout, top, "Via2") + region(layout, top, "Via3")
    for y in ROWS["word"]:
        band = metal & db.Region(db.Box(0, y - 145 - 210, width, y + 145 + 210))
        assert [polygon.bbox() for polygon in band.each()] == [db.Box(0, y - 145, width, y + 145)]
        assert (vias & band).is_empty()


def test_every_port_is_labelled_on_metal_in_the_top_cell(cell):
    layout, top, width = cell
    found = labels(layout, top)
    assert {name for name, _, _ in found} == set(PORTS)
    for name, layer, point in found:
        assert layer == PORTS[name], name
        assert not region(layout, top, layer).interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty(), name


# SIZES
def test_the_widest_and_longest_sizes_build(tmp_path):
    sizes = "precharge=2u/2u keeper=2u/2u sense_p=2u/2u sense_n=2u/2u"
    result = build(tmp_path, f"sizes={sizes}")
    assert result.returncode == 0, result.stderr
    layout, top = load(tmp_path / f"{NAME}.gds")
    assert top.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"])).height() == bit.height()


def test_a_size_below_the_kit_minimum_fails(tmp_path):
    result = build(tmp_path, "sizes=keeper=0.1u/1u")
    assert result.returncode != 0
    assert "below the kit's minimum" in result.stderr
    assert not (tmp_path / f"{NAME}.gds").exists()


def test_a_length_below_the_kit_minimum_fails(tmp_path):
    result = build(tmp_path, "sizes=sense_n=0.15u/0.12u")
    assert result.returncode != 0
    assert "below the kit's minimum" in result.stderr


def test_a_missing_role_fails():
    layout = db.Layout()
    layout.technology_name = tech.TECHNOLOGY
    sizes = {role: (150, 130) for role in precharge.ROLES if role != "keeper"}
    with pytest.raises(ValueError, match="no size for keeper"):
        precharge.build(layout, sizes)


# FINGERS
def test_a_width_within_the_limit_is_one_finger():
    assert precharge.split(880, 880) == [(1, 880)]


def test_a_width_just_over_the_limit_splits_into_equal_fingers():
    assert precharge.split(890, 880) == [(2, 445)]


@pytest.mark.parametrize("width", [1990, 1970, 1810])
def test_an_uneven_width_splits_into_fingers_one_step_apart(width):
    groups = precharge.split(width, 880)
    assert sum(count * finger for count, finger in groups) == width
    assert all(finger <= 880 and finger % tech.GRID == 0 for _, finger in groups)
    assert len(groups) == 2 and groups[1][1] - groups[0][1] == tech.GRID


def test_every_width_of_the_range_splits_within_both_limits():
    limits = precharge.limits()
    for limit in limits.values():
        for width in range(150, 2001, 10):
            groups = precharge.split(width, limit)
            assert sum(count * finger for count, finger in groups) == width
            assert all(precharge.allowed(finger) and finger <= limit for _, finger in groups), width


def test_an_off_grid_width_over_the_limit_fails():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        precharge.split(1993, 880)


# COMPACT ROW
def test_every_device_stands_below_the_lower_substrate_rail(cell):
    layout, top, width = cell
    activ = region(layout, top, "Activ")
    ties = [db.Box(0, y - 150, width, y + 150) for y in (0, bit.height(), *ROWS["substrate"])]
    devices = activ - db.Region(ties)
    assert not devices.is_empty()
    assert devices.bbox().top < ROWS["substrate"][0] - 150


def test_precharge_and_keeper_share_one_match_line_drain(cell):
    layout, top, width = cell
    pmos_row = region(layout, top, "Activ") & db.Region(db.Box(0, 300, width, ROWS["well"]))
    assert pmos_row.count() == 1  # precharge, keeper and sense PMOS on one diffusion
    contacts = region(layout, top, "Cont") & pmos_row
    assert contacts.count() == 4  # VDD, the shared ML drain, the shared VDD source and MISS
