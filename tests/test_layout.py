import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tincup import floorplan
from tincup.cells import bit, compare, store

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["tincup_store", "tincup_compare", "tincup_bit", "tincup_tap"]
PORTS = {
    "tincup_store": "BL BLB WL D DB VDD VGND VSS",
    "tincup_compare": "ML SL SLB D1 D2 VGND VSS",
    "tincup_bit": "BL1 BL1B BL2 BL2B WL SL SLB ML VDD VGND VSS",
    "tincup_tap": "VDD VSS",
}
TEXT_LAYERS = {(8, 25), (10, 25), (30, 25)}
BOUNDARY = (189, 4)


def build(folder, *settings):
    """Run the generators under klayout -zz; returns the finished process."""
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz", "-r", str(ROOT / "scripts" / "build_gds.py"), "-rd", f"out={folder}"]
    for setting in settings:
        command += ["-rd", setting]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = build(folder, f"cells={' '.join(CELLS)}")
    assert result.returncode == 0, result.stderr
    return folder


# PITCH AND PORTS
@pytest.mark.parametrize("name", CELLS)
def test_width_is_the_bit_pitch(built, name):
    layout, cell = read(built / f"{name}.gds", name)
    boundary = cell.bbox_per_layer(layout.layer(*BOUNDARY))
    assert boundary.left == 0 and boundary.width() == floorplan.COLUMN_WIDTH


@pytest.mark.parametrize("name", CELLS)
def test_every_port_is_labelled_on_metal_in_the_top_cell(built, name):
    layout, cell = read(built / f"{name}.gds", name)
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in TEXT_LAYERS:
            labels |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    assert labels == set(PORTS[name].split())


def test_two_runs_write_the_same_gds(built, tmp_path):
    assert build(tmp_path, f"cells={' '.join(CELLS)}").returncode == 0
    for name in CELLS:
        assert (tmp_path / f"{name}.gds").read_bytes() == (built / f"{name}.gds").read_bytes(), name


# TILER
def test_tiler_places_the_parts_at_their_abutment_points(built):
    layout, cell = read(built / "tincup_bit.gds", "tincup_bit")
    found = {}
    for instance in cell.each_inst():
        found.setdefault(instance.cell.name, []).append(instance.trans)
    lower, middle = store.geometry()["height"], compare.geometry()["height"]
    assert sorted((t.disp.x, t.disp.y, t.rot) for t in found["tincup_store"]) == [
        (0, lower + middle, 0), (floorplan.COLUMN_WIDTH, lower, 2)]
    assert [(t.disp.x, t.disp.y, t.rot) for t in found["tincup_compare"]] == [(0, lower, 0)]
    assert bit.height() == 2 * lower + middle

    # The parts' boundaries meet edge to edge and fill the bit's.
    boundary = layout.layer(*BOUNDARY)
    boxes = sorted((instance.bbox_per_layer(boundary) for instance in cell.each_inst()), key=lambda box: box.bottom)
    assert [box.bottom for box in boxes[1:]] == [box.top for box in boxes[:-1]]
    assert boxes[0].bottom == 0 and boxes[-1].top == bit.height()
    assert all(box.left == 0 and box.right == floorplan.COLUMN_WIDTH for box in boxes)


# BAD INPUTS
def test_a_size_below_the_kit_minimum_fails(tmp_path):
    result = build(tmp_path, "cells=tincup_store", "sizes=access=0.1u/0.13u")
    assert result.returncode != 0
    assert "below the kit's minimum" in result.stderr
    assert not (tmp_path / "tincup_store.gds").exists()


def test_a_garbled_size_fails(tmp_path):
    result = build(tmp_path, "cells=tincup_compare", "sizes=compare=wide/0.13u")
    assert result.returncode != 0
    assert "cannot read 'wide' as a length" in result.stderr


def test_a_size_off_the_contact_grid_fails(tmp_path):
    result = build(tmp_path, "cells=tincup_store", "sizes=pulldown=0.205u/0.13u")
    assert result.returncode != 0
    assert "multiple of 10 nm" in result.stderr


def test_an_unknown_technology_fails(tmp_path):
    result = build(tmp_path, "cells=tincup_store", "tech=nokit")
    assert result.returncode != 0
    assert "unknown technology 'nokit'" in result.stderr


def test_an_unknown_cell_fails(tmp_path):
    result = build(tmp_path, "cells=tincup_nothing")
    assert result.returncode != 0
    assert "no generator for 'tincup_nothing'" in result.stderr


# HELPERS
def probe(kind, width, fingers):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz", "-r", str(ROOT / "tests" / "cases" / "fingers.py"),
               "-rd", f"kind={kind}", "-rd", f"width={width}", "-rd", f"fingers={fingers}"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout.strip().splitlines()[-1])


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_fingers_place_gates_between_shared_contacts(kind):
    one, three = probe(kind, "0.3u", 1), probe(kind, "0.3u", 3)
    assert one["gates"] == [1000] and len(one["contacts"]) == 2
    assert three["gates"][0] == 1000 and len(three["gates"]) == 3 and len(three["contacts"]) == 4
    assert all(left < gate < right for left, gate, right in zip(three["contacts"], three["gates"], three["contacts"][1:]))
    assert three["width"] == 300


@pytest.mark.parametrize("name", CELLS)
def test_every_shape_is_on_the_manufacturing_grid(built, name):
    layout, cell = read(built / f"{name}.gds", name)
    off = []
    for index in layout.layer_indexes():
        for shape in cell.begin_shapes_rec(index).each():
            box = shape.shape().bbox().transformed(shape.trans())
            if any(value % 5 for value in (box.left, box.bottom, box.right, box.top)):
                off.append((layout.get_info(index).to_s(), box.to_s()))
    assert not off, off[:5]
