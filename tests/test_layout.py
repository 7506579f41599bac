import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tincup import floorplan, tech
from tincup.cells import bit, compare, store, tile

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["tincup_store", "tincup_compare", "tincup_bit", "tincup_tap"]
PORTS = {
    "tincup_store": "BL BLB WL D DB VDD VGND VSS",
    "tincup_compare": "ML SL SLB D1 D2 VGND VSS",
    "tincup_bit": "BL1 BL1B BL2 BL2B WL SL SLB ML VDD VGND VSS",
    "tincup_tap": "VDD VSS",
}
TEXT_LAYERS = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}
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
    result = build(folder, f"cells={' '.join(CELLS + ['tincup_tile'])}")
    assert result.returncode == 0, result.stderr
    return folder


METALS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}


def label_nets(path, name):
    """The metal net under each top-cell label, as a cluster id, connected through the metals and vias only."""
    layout, cell = read(path, name)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {metal: extractor.make_layer(layout.layer(*tech.LAYERS[metal]), metal) for metal in METALS}
    for lower, upper in zip(METALS, METALS[1:]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers[METALS[-1]])
    extractor.extract_netlist()
    nets = {}
    for metal, (number, datatype) in LABELS.items():
        for shape in cell.shapes(layout.layer(number, datatype)).each(db.Shapes.STexts):
            point = shape.text.trans.disp.to_dtype(layout.dbu)
            net = extractor.probe_net(layers[metal], point)
            assert net is not None, f"label {shape.text.string} sits on no {metal}"
            nets.setdefault(shape.text.string, set()).add(net.cluster_id)
    return nets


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


# TWO-WORD TILE (design review DR13)
def test_each_word_of_the_tile_has_its_own_virtual_ground(built):
    nets = label_nets(built / "tincup_tile.gds", "tincup_tile")
    assert len(nets["VGND0"]) == 1 and len(nets["VGND1"]) == 1
    assert nets["VGND0"] != nets["VGND1"]


def test_word_nets_of_the_tile_stay_apart_and_column_nets_join(built):
    nets = label_nets(built / "tincup_tile.gds", "tincup_tile")
    assert nets["ML0"] != nets["ML1"] and nets["WL0"].isdisjoint(nets["WL1"])
    for column in range(tile.BITS):
        assert len(nets[f"BL1_{column}"]) == 1 and len(nets[f"SL{column}"]) == 1
    assert len(nets["VDD"]) == 3 and len(nets["VSS"]) == 4  # rails that the level above joins


def test_tile_places_odd_words_mirrored(built):
    layout, cell = read(built / "tincup_tile.gds", "tincup_tile")
    placed = sorted((instance.trans.disp.y, instance.trans.is_mirror()) for instance in cell.each_inst())
    assert placed == [(0, False)] * tile.BITS + [(2 * bit.height(), True)] * tile.BITS
