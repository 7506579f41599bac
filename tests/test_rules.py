import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tincup import draw, tech
from tincup.cells import guard

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "scripts" / "rules.py"
OUTLINE = (0, 0, 60000, 60000)
CENTRE = 30000


# SMALL LAYOUTS (nm)
class Block:
    def __init__(self, outline=OUTLINE):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("block")
        if outline:
            self.box("prBoundary", *outline)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*tech.LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))

    def gate(self, x, y, well=False):
        """A one-finger device whose gate spans x to x + 130 and y - 150 to y + 150."""
        self.box("Activ", x - 400, y - 150, x + 530, y + 150)
        self.box("GatPoly", x, y - 330, x + 130, y + 330)
        if well:
            self.box("pSD", x - 700, y - 450, x + 830, y + 450)

    def tap(self, x0, x1, y, kind, contacted=True):
        self.box("Activ", x0, y - 500, x1, y + 500)
        if kind == "ptap":
            self.box("pSD", x0 - 30, y - 530, x1 + 30, y + 530)
        if contacted:
            centre = (x0 + x1) // 2
            self.box("Cont", centre - 80, y - 80, centre + 80, y + 80)

    def frame(self, layer, inner, outer, gap=False):
        (ix0, iy0, ix1, iy1), (ox0, oy0, ox1, oy1) = inner, outer
        self.box(layer, ox0, oy0, ox1, iy0)
        self.box(layer, ox0, iy1, ox1, oy1)
        self.box(layer, ix1, iy0, ox1, iy1)
        if gap:
            middle = (iy0 + iy1) // 2
            self.box(layer, ox0, iy0, ix0, middle - 500)
            self.box(layer, ox0, middle + 500, ix0, iy1)
        else:
            self.box(layer, ox0, iy0, ix0, iy1)

    def ring(self, p_ring=True, n_ring=True, p_gap=False, n_gap=False):
        """The guard generator's rings around the outline."""
        shapes = guard.rings(OUTLINE)
        if p_ring:
            inner, outer = shapes["ptap"]
            self.frame("Activ", inner, outer, gap=p_gap)
            self.frame("pSD", guard.grown(inner, -30), guard.grown(outer, 30))
            self.box("Cont", outer[0] + 70, outer[1] + 70, outer[0] + 230, outer[1] + 230)
        if n_ring:
            inner, outer = shapes["ntap"]
            self.frame("Activ", inner, outer)
            self.frame("NWell", *shapes["well"], gap=n_gap)
            self.box("Cont", outer[0] + 70, outer[1] + 70, outer[0] + 230, outer[1] + 230)

    def write(self, path):
        self.layout.write(str(path))
        return path


def rules(path, *options, cell="block"):
    return subprocess.run([sys.executable, str(RULES), str(path), cell, *options], capture_output=True, text=True,
                          timeout=120)


def passes(result):
    lines = result.stdout.splitlines()
    assert lines and lines[-1] in ("RULES PASS", "RULES FAIL"), result.stdout + result.stderr
    assert (lines[-1] == "RULES PASS") == (result.returncode == 0), result.stdout
    return result.returncode == 0


def guarded():
    """A block with one NMOS and one PMOS beside taps of their own, inside both rings."""
    block = Block()
    block.gate(CENTRE, CENTRE)
    block.tap(CENTRE - 2000, CENTRE - 1000, CENTRE, "ptap")
    block.box("NWell", CENTRE - 3000, CENTRE + 3000, CENTRE + 3000, CENTRE + 8000)
    block.gate(CENTRE, CENTRE + 5000, well=True)
    block.tap(CENTRE - 2000, CENTRE - 1000, CENTRE + 5000, "ntap")
    return block


# GUARD RING
def test_ring_present_passes(tmp_path):
    block = guarded()
    block.ring()
    assert passes(rules(block.write(tmp_path / "ring.gds")))


@pytest.mark.parametrize("ring, message", [({"p_ring": False}, "no closed p+ guard ring"),
                                           ({"n_ring": False}, "no closed n+ guard ring")])
def test_ring_removed_fails(tmp_path, ring, message):
    block = guarded()
    block.ring(**ring)
    result = rules(block.write(tmp_path / "removed.gds"))
    assert not passes(result) and message in result.stdout


@pytest.mark.parametrize("ring, message", [({"p_gap": True}, "no closed p+ guard ring"),
                                           ({"n_gap": True}, "no closed n+ guard ring")])
def test_ring_with_a_gap_fails(tmp_path, ring, message):
    block = guarded()
    block.ring(**ring)
    result = rules(block.write(tmp_path / "gap.gds"))
    assert not passes(result) and message in result.stdout


def test_device_outside_the_ring_fails(tmp_path):
    block = guarded()
    block.ring()
    block.gate(-6000, CENTRE)
    block.tap(-8000, -7000, CENTRE, "ptap")
    result = rules(block.write(tmp_path / "outside.gds"))
    assert not passes(result) and "no closed p+ guard ring" in result.stdout


def test_block_without_a_boundary_fails(tmp_path):
    block = guarded()
    block.cell.shapes(block.layout.layer(*tech.LAYERS["prBoundary"])).clear()
    block.ring()
    result = rules(block.write(tmp_path / "outline.gds"))
    assert not passes(result) and "no prBoundary" in result.stdout


def test_guard_generator_closes_both_rings(tmp_path):
    layout = draw.new_layout()
    ring = guard.build(layout, box=OUTLINE)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    top.shapes(layout.layer(*tech.LAYERS["prBoundary"])).insert(db.Box(*OUTLINE))
    layout.write(str(tmp_path / "guard.gds"))
    assert passes(rules(tmp_path / "guard.gds"))


def test_guard_generator_refuses_an_empty_box():
    with pytest.raises(ValueError, match="cannot draw a guard ring"):
        guard.build(draw.new_layout(), box=(0, 0, 0, 5000))


# TAP DISTANCE
def distance_case(tmp_path, distance, well=False, ring=True):
    """One device whose far gate edge stands distance (nm) from the near edge of one tap, straight across."""
    block = Block()
    if ring:
        block.ring()
    kind = "ntap" if well else "ptap"
    if well:
        block.box("NWell", CENTRE - 14000, CENTRE - 3000, CENTRE + 3000, CENTRE + 3000)
    block.gate(CENTRE, CENTRE, well=well)
    block.tap(CENTRE + 130 - distance - 1000, CENTRE + 130 - distance, CENTRE, kind)
    return block.write(tmp_path / f"{kind}_{distance}.gds")


@pytest.mark.parametrize("well", [False, True], ids=["nmos", "pmos"])
def test_device_just_inside_the_distance_passes(tmp_path, well):
    assert passes(rules(distance_case(tmp_path, 9999, well)))
    assert passes(rules(distance_case(tmp_path, 10000, well)))


@pytest.mark.parametrize("well", [False, True], ids=["nmos", "pmos"])
def test_device_just_outside_the_distance_fails(tmp_path, well):
    result = rules(distance_case(tmp_path, 10001, well))
    assert not passes(result)
    assert f"{'PMOS' if well else 'NMOS'} gate at (30.065, 30.000) um is farther than 10 um" in result.stdout


def test_device_far_from_its_tap_fails(tmp_path):
    result = rules(distance_case(tmp_path, 15000))
    assert not passes(result) and "NMOS gate" in result.stdout


def test_tap_distance_option(tmp_path):
    path = distance_case(tmp_path, 12000)
    assert not passes(rules(path))
    assert passes(rules(path, "--tap-distance", "12"))
    assert not passes(rules(path, "--tap-distance", "11.999"))


@pytest.mark.parametrize("value", ["0", "-5", "nan", "ten"])
def test_bad_tap_distance_fails(tmp_path, value):
    result = rules(distance_case(tmp_path, 2000), f"--tap-distance={value}")
    assert result.returncode != 0 and "RULES PASS" not in result.stdout


@pytest.mark.parametrize("near_left", [True, False])
def test_nearest_tap_counts_in_either_order(tmp_path, near_left):
    block = Block()
    block.ring()
    block.gate(CENTRE, CENTRE)
    near, far = (CENTRE - 3000, CENTRE - 2000), (CENTRE + 14000, CENTRE + 15000)
    if not near_left:
        near, far = (CENTRE + 2130, CENTRE + 3130), (CENTRE - 15000, CENTRE - 14000)
    block.tap(*near, CENTRE, "ptap")
    block.tap(*far, CENTRE, "ptap")
    assert passes(rules(block.write(tmp_path / "two_taps.gds")))


@pytest.mark.parametrize("far_left", [True, False])
def test_far_device_fails_in_either_order(tmp_path, far_left):
    block = Block()
    block.ring()
    block.tap(CENTRE - 500, CENTRE + 500, CENTRE, "ptap")
    near, far = CENTRE + 2000, CENTRE - 12000
    if not far_left:
        near, far = CENTRE - 2000, CENTRE + 12000
    block.gate(near, CENTRE)
    block.gate(far, CENTRE)
    result = rules(block.write(tmp_path / "two_devices.gds"))
    violations = result.stdout.splitlines()[:-1]
    assert not passes(result)
    assert violations == [f"NMOS gate at ({(far + 65) / 1000:.3f}, 30.000) um is farther than 10 um from a ptap"]


def test_tap_without_contact_does_not_count(tmp_path):
    block = Block()
    block.ring()
    block.gate(CENTRE, CENTRE)
    block.tap(CENTRE - 2000, CENTRE - 1000, CENTRE, "ptap", contacted=False)
    result = rules(block.write(tmp_path / "uncontacted.gds"))
    assert not passes(result) and "NMOS gate" in result.stdout


def test_pmos_counts_only_the_ntaps_of_its_own_well(tmp_path):
    block = Block()
    block.ring()
    block.box("NWell", CENTRE - 1000, CENTRE - 1000, CENTRE + 1000, CENTRE + 1000)
    block.gate(CENTRE, CENTRE, well=True)
    block.box("NWell", CENTRE - 5000, CENTRE - 1000, CENTRE - 2000, CENTRE + 1000)
    block.tap(CENTRE - 4000, CENTRE - 3000, CENTRE, "ntap")
    result = rules(block.write(tmp_path / "other_well.gds"))
    assert not passes(result) and "PMOS gate" in result.stdout


def test_gate_across_a_well_edge_fails(tmp_path):
    block = Block()
    block.ring()
    block.box("NWell", CENTRE + 65, CENTRE - 2000, CENTRE + 3000, CENTRE + 2000)
    block.gate(CENTRE, CENTRE)
    block.tap(CENTRE - 2000, CENTRE - 1000, CENTRE, "ptap")
    result = rules(block.write(tmp_path / "straddle.gds"))
    assert not passes(result) and "straddles an NWell edge" in result.stdout


# INPUTS
def test_missing_layout_fails(tmp_path):
    result = rules(tmp_path / "absent.gds")
    assert result.returncode != 0 and result.stdout.splitlines()[-1] == "RULES FAIL"


@pytest.mark.parametrize("content", [b"", b"this is no GDS stream\n" * 40], ids=["empty", "garbled"])
def test_unreadable_layout_fails(tmp_path, content):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    result = rules(path)
    assert result.returncode != 0 and result.stdout.splitlines()[-1] == "RULES FAIL"


def test_missing_cell_fails(tmp_path):
    result = rules(distance_case(tmp_path, 2000), cell="other")
    assert result.returncode != 0 and "has no cell other" in result.stdout


# RING TILE
@pytest.fixture(scope="module")
def ringtile(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ringtile")
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "scripts" / "build_gds.py"), "-rd",
                             "cells=tincup_ringtile", "-rd", f"out={folder}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return folder / "tincup_ringtile.gds"


def test_ringtile_passes_the_rules(ringtile):
    assert passes(rules(ringtile, cell="tincup_ringtile"))


def test_ringtile_devices_sit_within_one_micron_of_their_ties(ringtile):
    assert passes(rules(ringtile, "--tap-distance", "1", cell="tincup_ringtile"))
    assert not passes(rules(ringtile, "--tap-distance", "0.1", cell="tincup_ringtile"))


def test_ringtile_schematic_is_the_one_its_writer_makes(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "ringtile_schematic.py"), str(tmp_path / "ring.sch")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "ring.sch").read_text() == (ROOT / "xschem" / "tincup_ringtile.sch").read_text()


def test_ringtile_netlist_has_two_bits_on_one_word(tmp_path):
    result = subprocess.run(["bash", str(ROOT / "scripts" / "netlist.sh"), "-o", str(tmp_path), "tincup_ringtile"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "tincup_ringtile.spice").read_text()
    body = text.split(".subckt tincup_ringtile", 1)[1].split(".ends", 1)[0]
    bits = [line.split() for line in body.splitlines() if line.startswith("xb")]
    assert [words[0] for words in bits] == ["xb0", "xb1"]
    for column, words in enumerate(bits):
        assert words[1:] == [f"BL1_{column}", f"BL1B_{column}", f"BL2_{column}", f"BL2B_{column}", "WL", f"SL{column}",
                             f"SLB{column}", "ML", "VDD", "VGND", "VSS", "tincup_bit"]


# CELLS THAT ARE NO BLOCK
def test_no_ring_option_leaves_out_only_the_ring(tmp_path):
    block = guarded()
    path = block.write(tmp_path / "open.gds")
    assert not passes(rules(path))
    assert passes(rules(path, "--no-ring"))


def test_no_ring_option_still_checks_the_tap_distance(tmp_path):
    result = rules(distance_case(tmp_path, 10005, ring=False), "--no-ring")
    assert not passes(result)
