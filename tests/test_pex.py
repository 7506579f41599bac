import importlib.util
import re
from pathlib import Path

import pytest

from tincup import rename as renaming
from tincup.spice import NetlistError, lvs_form, nets_of

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pex"
PEX = ROOT / "build" / "pex"
LISTED = ["tincup_store", "tincup_compare", "tincup_bit"]


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    return (CASES / name).read_text()


def words(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


# LVS FORM
def test_lvs_form_flattens_with_m_lines():
    assert words(lvs_form(case("inverter_pair.spice"), "pair")) == words(case("inverter_pair.lvs.spice"))


def test_lvs_form_refuses_an_unknown_subcircuit():
    text = case("inverter_pair.spice").replace("VSS inv\n.ends", "VSS buffer\n.ends", 1)
    with pytest.raises(NetlistError, match="buffer"):
        lvs_form(text, "pair")


def test_lvs_form_refuses_a_wrong_port_count():
    with pytest.raises(NetlistError, match="ports"):
        lvs_form(case("inverter_pair.spice").replace("x2 MID Y VDD VSS inv", "x2 MID Y VDD inv"), "pair")


def test_lvs_form_refuses_a_missing_top():
    with pytest.raises(NetlistError, match="no .subckt"):
        lvs_form(case("inverter_pair.spice"), "nopair")


def test_lvs_form_refuses_an_unclosed_subcircuit():
    with pytest.raises(NetlistError, match="no .ends"):
        lvs_form(case("inverter_pair.spice").rsplit(".ends", 1)[0], "pair")


# RENAMING
def pairs():
    return renaming.read_xref(case("inverter_pair.xref"))


def test_every_net_maps_and_is_renamed_exactly():
    renamed = renaming.rename(case("inverter_pair.kpex.spice"), "pair", pairs(), case("inverter_pair.lvs.spice"))
    assert words(renamed) == words(case("inverter_pair.renamed.spice"))


def test_ports_follow_the_schematic_order():
    renamed = renaming.rename(case("inverter_pair.kpex.spice"), "pair", pairs(), case("inverter_pair.lvs.spice"))
    assert renamed.splitlines()[0] == ".subckt pair A Y VDD VSS"


def test_an_extracted_net_with_no_partner_fails():
    text = case("inverter_pair.kpex.spice").replace("Cext_3 Y VDD", "Cext_3 Y \\$I9")
    with pytest.raises(NetlistError, match=r"\$I9"):
        renaming.rename(text, "pair", pairs(), case("inverter_pair.lvs.spice"))


def test_a_layout_net_with_no_schematic_net_fails():
    with pytest.raises(NetlistError, match="no schematic net"):
        renaming.net_map(pairs() + [("$I9", None)], ["A", "Y", "VDD", "VSS", "MID"])


def test_a_schematic_net_with_no_layout_net_fails():
    with pytest.raises(NetlistError, match="MID"):
        renaming.net_map([pair for pair in pairs() if pair[1] != "MID"], ["A", "Y", "VDD", "VSS", "MID"])


@pytest.mark.parametrize("order", [1, -1])
def test_two_layout_nets_on_one_schematic_net_fail(order):
    doubled = [("$I3", "MID"), ("$I4", "MID")][::order]
    with pytest.raises(NetlistError, match="both map to MID"):
        renaming.net_map(pairs() + doubled, ["A", "Y", "VDD", "VSS", "MID"])


def test_schematic_case_is_kept():
    mapping = renaming.net_map([("$1", "XCOMPARE_NA")], ["xcompare_NA"])
    assert mapping == {"$1": "xcompare_NA"}


def test_a_missing_cross_reference_fails():
    with pytest.raises(OSError):
        renaming.read_xref((CASES / "no_such.xref").read_text())
    with pytest.raises(NetlistError, match="cannot read"):
        renaming.xref_from_lvsdb(CASES / "no_such.lvsdb", "pair")


def test_an_empty_cross_reference_fails():
    with pytest.raises(NetlistError, match="no net pair"):
        renaming.read_xref("# nothing\n")


def test_a_garbled_cross_reference_fails():
    with pytest.raises(NetlistError, match="line 2"):
        renaming.read_xref("A A\nY Y VDD\n")
    with pytest.raises(NetlistError, match="cannot read"):
        renaming.xref_from_lvsdb(CASES / "garbled.lvsdb", "pair")


def test_an_extraction_without_the_cell_fails():
    with pytest.raises(NetlistError, match="no .subckt pair"):
        renaming.rename(case("inverter_pair.kpex.spice").replace("pair", "other"), "pair", pairs(),
                        case("inverter_pair.lvs.spice"))


# THE BUILT EXTRACTIONS
@pytest.mark.parametrize("cell", LISTED)
def test_extraction_has_the_schematic_ports_and_nets(cell):
    flat = PEX / "work" / cell / f"{cell}.lvs.spice"
    ports, nets = nets_of(flat.read_text(), cell)
    extracted_ports, extracted_nets = nets_of((PEX / f"{cell}.spice").read_text(), cell)
    assert extracted_ports == ports
    assert set(extracted_nets) == set(nets)


def test_kpex_database_maps_the_storage_nodes():
    database = next((PEX / "work" / "tincup_bit" / "kpex").glob("tincup_bit__tincup_bit/tincup_bit.lvsdb*"))
    mapped = {schematic for _, schematic in renaming.xref_from_lvsdb(database, "tincup_bit")}
    assert {"D1", "D1B", "D2", "D2B", "XCOMPARE_NA", "XCOMPARE_NB"} <= mapped


def test_a_mismatched_kit_lvs_stops_the_build(tmp_path):
    pex = script("pex")
    settings = type("Settings", (), {"build": tmp_path, "schematic": ROOT / "build" / "schematic",
                                     "gds": ROOT / "build" / "gds", "kpex": "kpex", "halo": None})
    # Without the joined word line and rails the layout has three nets where the schematic has one.
    with pytest.raises(NetlistError, match="does not match"):
        pex.extract("tincup_bit", [], settings)


def test_joined_ports_come_from_the_configuration():
    joined = script("pex").configured_cells()
    assert joined["tincup_bit"] == ["WL", "VDD", "VSS"]
    assert set(LISTED) <= set(joined)


# PROBED NODES (design review DR7)
PROBE = re.compile(r"v\((x\w+)\.(\w+)\)", re.I)
INSTANCE = re.compile(r"^(x\w+)\s.*\s(\w+)\s*$", re.I | re.M)
STAND_INS = {"tincup_bit": "tincup_bit"}  # the subcircuit that the study instantiates for each listed cell


def probed(deck):
    """(cell, inner net) for every probe of an inner net of a listed cell's stand-in."""
    instances = {name.lower(): STAND_INS.get(model.lower()) for name, model in INSTANCE.findall(deck)}
    return {(instances[name.lower()], net) for name, net in PROBE.findall(deck) if instances.get(name.lower())}


def missing_probes(decks, netlists):
    nets = {cell: {net.upper() for net in nets_of(text, cell)[1]} for cell, text in netlists.items()}
    return sorted((cell, net) for deck in decks for cell, net in probed(deck) if net.upper() not in nets[cell])


def test_every_probed_node_exists_in_the_extraction():
    decks = [path.read_text() for path in sorted((ROOT / "sizing").glob("*.spice"))]
    assert sum(len(probed(deck)) for deck in decks) >= 4
    netlists = {"tincup_bit": (PEX / "tincup_bit.spice").read_text()}
    assert missing_probes(decks, netlists) == []


def test_a_wrongly_renamed_net_fails_the_probe_check():
    decks = [(ROOT / "sizing" / "segment6.spice").read_text()]
    text = (PEX / "tincup_bit.spice").read_text()
    wrong = re.sub(r"\bD1B\b", "$1.DB", text)
    assert missing_probes(decks, {"tincup_bit": wrong}) == [("tincup_bit", "d1b")]


# CAPACITANCE TABLE
def test_capacitance_table_sums_each_net():
    captable = script("captable")
    pairs = captable.couplings(case("inverter_pair.renamed.spice"))
    assert captable.totals(pairs)["MID"] == pytest.approx(0.375)
    assert captable.number("1.5e-15") == pytest.approx(1.5e-15)
    assert captable.number("0.25f") == pytest.approx(2.5e-16)


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_table_lists_the_largest_first(order):
    captable = script("captable")
    lines = ["Ca A B 1f", "Cb C D 3f"][::order]
    text = ".subckt t A B C D\n" + "\n".join(lines) + "\n.ends\n"
    table = captable.table(text, text, 1)
    assert "C to D, 3.000, 3.000" in table and "A to B, 1.000, 1.000, 1.00" not in table.split("largest")[1]


def test_capacitance_table_refuses_a_garbled_value():
    captable = script("captable")
    with pytest.raises(NetlistError, match="SPICE value"):
        captable.couplings(".subckt t A B\nC1 A B lots\n.ends\n")


# ONE COUPLING FROM A CLOSED-FORM FIT
def sidewall_ff(gap_um, length_um, height_um, width_um=0.2, thickness_um=0.49, permittivity=4.1):
    """Sakurai-Tamaru coupling of two parallel lines over a plane."""
    ratio = thickness_um / height_um
    shape = (0.03 * width_um / height_um + 0.83 * ratio - 0.07 * ratio ** 0.222) * (gap_um / height_um) ** -1.34
    return 8.854e-12 * permittivity * shape * length_um * 1e-6 * 1e15


def test_hand_sidewall_matches_the_doc():
    assert sidewall_ff(0.26, 7.4, 0.50) == pytest.approx(0.49, abs=0.005)
    assert sidewall_ff(0.26, 7.4, 0.92) == pytest.approx(0.57, abs=0.005)


def test_bit_line_coupling_agrees_with_the_hand_figure():
    from tincup import floorplan
    from tincup.cells import bit

    captable = script("captable")
    gap = abs(floorplan.TRACKS["BL1"] - floorplan.TRACKS["BL2B"]) / 1000 - 0.2
    length = bit.height() / 1000
    low, high = sidewall_ff(gap, length, 0.50), sidewall_ff(gap, length, 0.92)
    extracted = captable.couplings((PEX / "tincup_bit.spice").read_text())[("BL1", "BL2B")]
    # Fringe that the formula leaves out adds to it, but a doubled or halved sidewall falls outside.
    assert 0.8 * low < extracted < 1.5 * high


# PORTS THAT NO DEVICE TOUCHES
def idle_schematic():
    return case("inverter_pair.lvs.spice").replace(".subckt pair A Y VDD VSS", ".subckt pair A Y VDD VSS VTIE")


def test_a_port_without_devices_keeps_its_label_name():
    extracted = case("inverter_pair.kpex.spice").replace("Cext_3 Y VDD 0.5f", "Cext_3 Y VDD 0.5f\nCext_4 VTIE VSS 0.2f")
    renamed = renaming.rename(extracted, "pair", pairs() + [(None, "VTIE")], idle_schematic())
    assert renamed.splitlines()[0] == ".subckt pair A Y VDD VSS VTIE"
    assert "Cext_4 VTIE VSS 0.2f" in renamed


def test_a_port_without_devices_missing_from_the_extraction_fails():
    with pytest.raises(NetlistError, match="VTIE"):
        renaming.rename(case("inverter_pair.kpex.spice"), "pair", pairs() + [(None, "VTIE")], idle_schematic())


def test_a_port_with_devices_still_needs_a_partner():
    with pytest.raises(NetlistError, match="MID"):
        renaming.rename(case("inverter_pair.kpex.spice"), "pair", [pair for pair in pairs() if pair[1] != "MID"],
                        case("inverter_pair.lvs.spice"))
