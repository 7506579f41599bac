import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tincup import floorplan, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sldriver"
NAME = "tincup_sldriver"

# TRUTH TABLE
# State k of the deck has EVAL = bit 2, SK = bit 1 and SM = bit 0.
EXPECTED = {}
for state in range(8):
    evaluate, key, mask = state >> 2 & 1, state >> 1 & 1, state & 1
    EXPECTED[f"sl_{state}"] = bool(evaluate and key and not mask)
    EXPECTED[f"slb_{state}"] = bool(evaluate and not key and not mask)

HIGH, LOW = 0.9, 0.1  # of VDD
CORNERS = {"tt": ("tt", 1.20, 27), "ss_cold": ("ss", 1.08, -40), "ff_hot": ("ff", 1.32, 125)}
FIGURE = re.compile(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$")


def read_levels(text):
    """The line levels that the deck prints, by name. A missing, repeated or unreadable level is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in EXPECTED:
            continue
        if match[1] in found:
            raise ValueError(f"{match[1]} is printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"cannot read {match[1]} = {match[2]}") from None
    missing = sorted(set(EXPECTED) - set(found))
    if missing:
        raise ValueError(f"no level for {', '.join(missing)}")
    return found


def wrong_levels(levels, vdd):
    """Names of the levels on the wrong side of their limit."""
    return sorted(name for name, high in EXPECTED.items()
                  if (levels[name] < HIGH * vdd if high else levels[name] > LOW * vdd))


def simulate(folder, netlist, corner):
    """Run the truth-table deck on a netlist of the driver; returns its levels and the supply."""
    process, vdd, temperature = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    lines = [f"{NAME} truth table at {corner}", f".lib cornerMOSlv.lib mos_{process}", f".temp {temperature}",
             f".param vdd={vdd}", f".include {netlist}", f".include {CASES / 'truth.spice'}", ".end"]
    (folder / "top.cir").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "top.cir"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # ngspice exits 0 after an error inside .control, so the log is searched too
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise RuntimeError(f"ngspice failed at {corner}, see {folder / 'ngspice.log'}")
    return read_levels(result.stdout), vdd


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    result = subprocess.run([str(ROOT / "scripts" / "netlist.sh"), "-o", str(folder), NAME], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / f"{NAME}.spice"


@pytest.mark.parametrize("corner", CORNERS)
def test_every_input_state_drives_the_right_line(netlist, tmp_path, corner):
    levels, vdd = simulate(tmp_path / corner, netlist, corner)
    assert wrong_levels(levels, vdd) == []


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        simulate(tmp_path, tmp_path / "none.spice", "tt")


# LEVEL CHECK
def levels_of(case):
    return read_levels((CASES / case).read_text())


def test_good_levels_pass():
    assert wrong_levels(levels_of("levels_good.txt"), 1.2) == []


@pytest.mark.parametrize("case, name", [("levels_high_short.txt", "sl_6"), ("levels_low_over.txt", "slb_3")])
def test_a_level_just_past_its_limit_fails(case, name):
    assert wrong_levels(levels_of(case), 1.2) == [name]


@pytest.mark.parametrize("case, message", [("levels_missing.txt", "no level for slb_5"),
                                           ("levels_garbled.txt", "cannot read sl_2"),
                                           ("levels_twice.txt", "sl_4 is printed twice")])
def test_a_bad_printout_fails(case, message):
    with pytest.raises(ValueError, match=message):
        levels_of(case)


# LAYOUT
PORTS = {"EVAL": "Metal3", "SK": "Metal2", "SM": "Metal2", "SL": floorplan.SEARCH_LAYER, "SLB": floorplan.SEARCH_LAYER,
         "VDD": "Metal1", "VSS": "Metal1"}
BIT_LINES = ("BL1", "BL1B", "BL2", "BL2B")
VARIANTS = {"SIZES": "", "smallest drivers": "driver_n=0.3u/0.13u driver_p=0.3u/0.13u",
            "largest drivers": "driver_n=4u/0.13u driver_p=4u/0.13u"}


def build(folder, *settings):
    """Run the generator under klayout -zz; returns the finished process."""
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz", "-r", str(ROOT / "scripts" / "build_gds.py"), "-rd", f"out={folder}",
               "-rd", f"cells={NAME}"]
    for setting in settings:
        command += ["-rd", setting]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module", params=VARIANTS.values(), ids=VARIANTS.keys())
def drawn(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = build(folder, f"sizes={request.param}")
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(folder / f"{NAME}.gds"))
    cell = layout.cell(NAME)
    return layout, cell, cell.bbox_per_layer(layout.layer(189, 4))


def region(drawn, name):
    layout, cell, _ = drawn
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def labels(drawn):
    """(text, layer name, position) of every label in the top cell."""
    layout, cell, _ = drawn
    found = []
    for layer in sorted(set(PORTS.values())):
        for shape in cell.shapes(layout.layer(*tech.LAYERS[f"{layer}.text"])).each(db.Shapes.STexts):
            displacement = shape.text.trans.disp
            found.append((shape.text.string, layer, db.Point(displacement.x, displacement.y)))
    return found


def test_width_is_the_bit_pitch(drawn):
    _, _, boundary = drawn
    assert boundary.left == 0 and boundary.bottom == 0 and boundary.width() == floorplan.COLUMN_WIDTH


def test_every_port_is_labelled_on_its_metal_in_the_top_cell(drawn):
    found = labels(drawn)
    assert sorted(text for text, _, _ in found) == sorted(PORTS)
    for text, layer, point in found:
        assert layer == PORTS[text], text
        assert region(drawn, layer).interacting(db.Region(db.Box(point, point).enlarged(1))), text


@pytest.mark.parametrize("name", ["SL", "SLB"])
def test_search_line_leaves_through_the_top_edge_on_the_search_layer(drawn, name):
    _, _, boundary = drawn
    point = next(point for text, _, point in labels(drawn) if text == name)
    line = next(polygon.bbox() for polygon in region(drawn, floorplan.SEARCH_LAYER).each()
                if polygon.bbox().contains(point))
    assert line.center().x == floorplan.search(name) and line.width() == 200
    assert line.top == boundary.top


def test_bit_line_tracks_are_free(drawn):
    _, _, boundary = drawn
    metal2 = region(drawn, "Metal2")
    keep_out = tech.METAL_WIDTH // 2 + 210  # a Metal2 line on the track, at the Metal2 space
    for name in BIT_LINES:
        x = floorplan.track(name)
        track = db.Region(db.Box(x - keep_out, boundary.bottom, x + keep_out, boundary.top))
        assert (metal2 & track).is_empty(), name


def test_inputs_reach_their_edges(drawn):
    _, _, boundary = drawn
    found = {text: point for text, _, point in labels(drawn)}
    for name in ("SK", "SM"):
        pin = next(polygon.bbox() for polygon in region(drawn, "Metal2").each() if polygon.bbox().contains(found[name]))
        assert pin.bottom <= boundary.bottom, name  # a wire from below meets it
    evaluate = next(polygon.bbox() for polygon in region(drawn, "Metal3").each()
                    if polygon.bbox().contains(found["EVAL"]))
    assert evaluate.left <= boundary.left and evaluate.right >= boundary.right
    assert found["VSS"].y == boundary.bottom and found["VDD"].y == boundary.top


# BAD SIZES
@pytest.mark.parametrize("sizes, message", [
    ("driver_n=0.605u/0.13u", "does not split into 2 fingers"),
    ("inverter_p=0.3u/0.13u driver_p=0.8u/0.13u", "must be equally wide or one of them under 0.3u"),
])
def test_a_size_the_driver_cannot_draw_fails(tmp_path, sizes, message):
    result = build(tmp_path, f"sizes={sizes}")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / f"{NAME}.gds").exists()
