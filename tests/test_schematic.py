import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from tincup.cells import footer
from tincup.cells.sldriver import FINGERS
from tincup.floorplan import SIZES

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "scripts" / "netlist.sh"
CELLS = ["tincup_store", "tincup_compare", "tincup_bit", "tincup_precharge", "tincup_sldriver", "tincup_footer"]

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# EXPECTED CELLS
PORTS = {
    "tincup_store": "BL BLB WL D DB VDD VGND VSS".split(),
    "tincup_compare": "ML SL SLB D1 D2 VGND VSS".split(),
    "tincup_bit": "BL1 BL1B BL2 BL2B WL SL SLB ML VDD VGND VSS".split(),
    "tincup_precharge": "ML PREB MISS VDD VSS".split(),
    "tincup_sldriver": "EVAL SK SM SL SLB VDD VSS".split(),
    "tincup_footer": "VGND ACT RET VDD VSS".split(),
}

def size(role):
    """A device size of the layout generators, in um, so that schematic and layout share one table."""
    width, length = SIZES[role]
    return width / 1000, length / 1000


def finger(role):
    """One finger of a driver's output device, which the schematic shows as a device of its own."""
    width, length = size(role)
    return round(width / FINGERS, 4), length


def drawn(role):
    """Every drawn finger of a footer device, which the schematic shows as a device of its own."""
    length = SIZES[role][1] / 1000
    return [(finger / 1000, length) for finger in footer.fingers(role)]


# model, drain and source, gate, body, W (um), L (um)
DEVICES = {
    "tincup_store": [
        (NMOS, {"BL", "D"}, "WL", "VSS", *size("access")),
        (NMOS, {"BLB", "DB"}, "WL", "VSS", *size("access")),
        (NMOS, {"D", "VGND"}, "DB", "VSS", *size("pulldown")),
        (NMOS, {"DB", "VGND"}, "D", "VSS", *size("pulldown")),
        (PMOS, {"D", "VDD"}, "DB", "VDD", *size("pullup")),
        (PMOS, {"DB", "VDD"}, "D", "VDD", *size("pullup")),
    ],
    "tincup_compare": [
        (NMOS, {"ML", "NA"}, "D1", "VSS", *size("compare")),
        (NMOS, {"NA", "VGND"}, "SLB", "VSS", *size("compare")),
        (NMOS, {"ML", "NB"}, "D2", "VSS", *size("compare")),
        (NMOS, {"NB", "VGND"}, "SL", "VSS", *size("compare")),
    ],
    "tincup_precharge": [
        (PMOS, {"ML", "VDD"}, "PREB", "VDD", *size("precharge")),
        (PMOS, {"ML", "VDD"}, "MISS", "VDD", *size("keeper")),
        (PMOS, {"MISS", "VDD"}, "ML", "VDD", *size("sense_p")),
        (NMOS, {"MISS", "VSS"}, "ML", "VSS", *size("sense_n")),
    ],
    "tincup_sldriver": [
        (NMOS, {"SKB", "VSS"}, "SK", "VSS", *size("inverter_n")),
        (PMOS, {"SKB", "VDD"}, "SK", "VDD", *size("inverter_p")),
        (NMOS, {"SMB", "VSS"}, "SM", "VSS", *size("inverter_n")),
        (PMOS, {"SMB", "VDD"}, "SM", "VDD", *size("inverter_p")),
        (NMOS, {"TRUEB", "TRUE1"}, "SK", "VSS", *size("nand_n")),
        (NMOS, {"TRUE1", "TRUE2"}, "SMB", "VSS", *size("nand_n")),
        (NMOS, {"TRUE2", "VSS"}, "EVAL", "VSS", *size("nand_n")),
        (PMOS, {"TRUEB", "VDD"}, "EVAL", "VDD", *size("nand_p")),
        (PMOS, {"TRUEB", "VDD"}, "SK", "VDD", *size("nand_p")),
        (PMOS, {"TRUEB", "VDD"}, "SMB", "VDD", *size("nand_p")),
        (NMOS, {"COMPB", "COMP1"}, "SMB", "VSS", *size("nand_n")),
        (NMOS, {"COMP1", "COMP2"}, "SKB", "VSS", *size("nand_n")),
        (NMOS, {"COMP2", "VSS"}, "EVAL", "VSS", *size("nand_n")),
        (PMOS, {"COMPB", "VDD"}, "EVAL", "VDD", *size("nand_p")),
        (PMOS, {"COMPB", "VDD"}, "SKB", "VDD", *size("nand_p")),
        (PMOS, {"COMPB", "VDD"}, "SMB", "VDD", *size("nand_p")),
        *[(NMOS, {"SL", "VSS"}, "TRUEB", "VSS", *finger("driver_n"))] * FINGERS,
        *[(PMOS, {"SL", "VDD"}, "TRUEB", "VDD", *finger("driver_p"))] * FINGERS,
        *[(NMOS, {"SLB", "VSS"}, "COMPB", "VSS", *finger("driver_n"))] * FINGERS,
        *[(PMOS, {"SLB", "VDD"}, "COMPB", "VDD", *finger("driver_p"))] * FINGERS,
    ],
    "tincup_footer": [
        *[(NMOS, {"VGND", "VSS"}, "ACT", "VSS", *size) for size in drawn("footer_main")],
        *[(NMOS, {"VGND", "INNER"}, "VGND", "VSS", *size) for size in drawn("footer_diode")],
        *[(NMOS, {"INNER", "VSS"}, "RET", "VSS", *size) for size in drawn("footer_retain")],
    ],
}

INSTANCES = {
    "xstore1": ("tincup_store", "BL1 BL1B WL D1 D1B VDD VGND VSS".split()),
    "xstore2": ("tincup_store", "BL2 BL2B WL D2 D2B VDD VGND VSS".split()),
    "xcompare": ("tincup_compare", "ML SL SLB D1 D2 VGND VSS".split()),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# NETLIST PARSING
def parse(path):
    """Return {subckt name: (ports, cards)} with each card a list of tokens."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1]
            subckts[current] = (tokens[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            subckts[current][1].append(tokens)
    return subckts


def split_card(tokens):
    nodes = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return tokens[0], nodes[:-1], nodes[-1], params


def to_um(value):
    value = value.lower()
    if value[-1] in SCALE:
        return float(value[:-1]) * SCALE[value[-1]] * 1e6
    return float(value) * 1e6


def flatten(subckts, name):
    devices = []
    for tokens in subckts[name][1]:
        _, _, master, _ = split_card(tokens)
        if master in subckts:
            devices += flatten(subckts, master)
        else:
            devices.append(master)
    return devices


def run_netlist(*arguments, cwd=ROOT, script=NETLIST):
    return subprocess.run([str(script), *arguments], cwd=cwd, capture_output=True, text=True)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("schematic")
    result = run_netlist("-o", str(out), *CELLS)
    assert result.returncode == 0, result.stderr
    return {cell: parse(out / f"{cell}.spice") for cell in CELLS}


# PORTS
@pytest.mark.parametrize("cell", CELLS)
def test_ports(netlists, cell):
    assert cell in netlists[cell]
    ports, _ = netlists[cell][cell]
    assert ports == PORTS[cell]


# LEAF DEVICES
@pytest.mark.parametrize("cell", ["tincup_store", "tincup_compare", "tincup_precharge", "tincup_sldriver",
                                  "tincup_footer"])
def test_devices(netlists, cell):
    _, cards = netlists[cell][cell]
    found = []
    for tokens in cards:
        name, nodes, model, params = split_card(tokens)
        assert len(nodes) == 4, name
        drain, gate, source, body = nodes
        assert params.get("ng") == "1" and params.get("m") == "1", name
        found.append((model, frozenset({drain, source}), gate, body,
                      round(to_um(params["w"]), 4), round(to_um(params["l"]), 4)))
    expected = [(model, frozenset(ends), gate, body, w, l)
                for model, ends, gate, body, w, l in DEVICES[cell]]
    assert Counter(found) == Counter(expected)


# HIERARCHY
def test_bit_instances(netlists):
    subckts = netlists["tincup_bit"]
    _, cards = subckts["tincup_bit"]
    found = {}
    for tokens in cards:
        name, nodes, master, _ = split_card(tokens)
        found[name] = (master, nodes)
    assert found == INSTANCES

    for master in ("tincup_store", "tincup_compare"):
        assert subckts[master] == netlists[master][master]


def test_bit_flat_count(netlists):
    models = Counter(flatten(netlists["tincup_bit"], "tincup_bit"))
    assert models == {NMOS: 12, PMOS: 4}


# FAILURES
def test_missing_schematic_fails(tmp_path):
    result = run_netlist("-o", str(tmp_path), "tincup_nokit")
    assert result.returncode != 0
    assert not (tmp_path / "tincup_nokit.spice").exists()


def project_copy(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "xschem", copy / "xschem")
    shutil.copytree(ROOT / "scripts", copy / "scripts")
    return copy


def test_missing_symbol_fails(tmp_path):
    copy = project_copy(tmp_path)
    broken = (copy / "xschem" / "tincup_bit.sch").read_text()
    (copy / "xschem" / "tincup_broken.sch").write_text(
        broken.replace("tincup_compare.sym", "tincup_nokit.sym"))
    result = run_netlist("tincup_broken", cwd=copy, script=copy / "scripts" / "netlist.sh")
    assert result.returncode != 0


# OUTPUT PLACE
def test_writes_only_build(tmp_path):
    copy = project_copy(tmp_path)
    home = tmp_path / "home"
    home.mkdir()
    before = {path.relative_to(copy) for path in copy.rglob("*")}
    result = subprocess.run([str(copy / "scripts" / "netlist.sh"), "tincup_compare"], cwd=copy,
                            capture_output=True, text=True,
                            env={**os.environ, "HOME": str(home)})
    assert result.returncode == 0, result.stderr
    added = {path.relative_to(copy) for path in copy.rglob("*")} - before
    assert added == {Path("build"), Path("build/schematic"),
                     Path("build/schematic/tincup_compare.spice")}
    assert not any(home.iterdir())


# TWO-WORD TILE
def test_tile_schematic_is_the_one_its_writer_makes(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "tile_schematic.py"), str(tmp_path / "tile.sch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "tile.sch").read_text() == (ROOT / "xschem" / "tincup_tile.sch").read_text()


def test_tile_netlist_joins_each_word_and_column(tmp_path):
    from tincup.spice import split_instance, subcircuits

    result = run_netlist("-o", str(tmp_path), "tincup_tile")
    assert result.returncode == 0, result.stderr
    tile = subcircuits((tmp_path / "tincup_tile.spice").read_text())["tincup_tile"]
    bits = {words.split()[0]: split_instance(words.split()[1:]) for words in tile.lines}
    assert len(bits) == 12 and all(model == "tincup_bit" for _, model, _ in bits.values())
    for word in range(2):
        for column in range(6):
            nets, _, _ = bits[f"xw{word}b{column}"]
            assert nets == [f"BL1_{column}", f"BL1B_{column}", f"BL2_{column}", f"BL2B_{column}", f"WL{word}",
                            f"SL{column}", f"SLB{column}", f"ML{word}", "VDD", f"VGND{word}", "VSS"]
