import re
from pathlib import Path

import klayout.db as db
import pytest

from study import module
from tincup.spice import NetlistError, lvs_form
from tincup.studycells import study_cells

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "schematic" / "tincup_bit.spice"


def chosen():
    return module("common").chosen_sizes()


def substituted(text, values):
    values = {key: f"{value:.3f}u" for key, value in values.items()}
    return re.sub(r"\{(\w+)\}", lambda match: values[match[1]], text)


def same_circuit(first, second, folder):
    netlists = []
    for index, text in enumerate((first, second)):
        path = folder / f"netlist{index}.spice"
        path.write_text(text)
        netlist = db.Netlist()
        netlist.read(str(path), db.NetlistSpiceReader())
        netlists.append(netlist)
    return db.NetlistComparer().compare(*netlists)


def devices(text):
    return sorted((model, float(width.rstrip("u")), float(length.rstrip("u")))
                  for model, width, length in re.findall(r"(?m)^M\S+(?: \S+){4} (\S+) w=(\S+) l=(\S+)", text))


# THE STUDY SIMULATES THE DRAWN CIRCUIT
@pytest.mark.parametrize("cell", ["tincup_bit", "tincup_store", "tincup_compare"])
def test_study_cell_is_the_schematic_cell(tmp_path, cell):
    study = lvs_form(substituted(study_cells(SCHEMATIC.read_text(), chosen()), chosen()), cell)
    schematic = lvs_form(SCHEMATIC.read_text(), cell)
    assert devices(study) == devices(schematic)
    assert same_circuit(study, schematic, tmp_path)


def test_half_inverter_is_the_stores_half_on_d(tmp_path):
    text = substituted(study_cells(SCHEMATIC.read_text(), chosen()), chosen())
    expected = (ROOT / "tests" / "cases" / "halfinv.spice").read_text()
    assert same_circuit(lvs_form(text, "halfinv"), lvs_form(expected, "halfinv"), tmp_path)


def test_a_rewired_study_bit_differs(tmp_path):
    study = lvs_form(substituted(study_cells(SCHEMATIC.read_text(), chosen()), chosen()), "tincup_bit")
    rewired = study.replace(" VGND VSS sg13_lv_nmos", " VSS VSS sg13_lv_nmos", 1)
    assert rewired != study
    assert not same_circuit(rewired, lvs_form(SCHEMATIC.read_text(), "tincup_bit"), tmp_path)


def test_a_resized_study_bit_differs():
    text = study_cells(SCHEMATIC.read_text(), chosen())
    resized = lvs_form(substituted(text, {**chosen(), "wcd": 0.3}), "tincup_bit")
    assert devices(resized) != devices(lvs_form(SCHEMATIC.read_text(), "tincup_bit"))


def test_the_study_runs_only_generated_cells():
    study = module("common")
    job = study.Job("probe", "snm.spice", "tt", {})
    assert job.includes == [study.BUILD / "cells.spice", study.SIZING / "benchcells.spice"]
    assert "sg13_lv" not in (ROOT / "sizing" / "benchcells.spice").read_text()
    assert not (ROOT / "sizing" / "cells.spice").exists()


# SCHEMATICS THE GENERATOR REFUSES
def test_a_schematic_size_other_than_the_chosen_one_fails():
    text = SCHEMATIC.read_text().replace("XMDOWN_D D DB VGND VSS sg13_lv_nmos w=0.2u", "XMDOWN_D D DB VGND VSS "
                                         "sg13_lv_nmos w=0.3u")
    assert text != SCHEMATIC.read_text()
    with pytest.raises(NetlistError, match="chosen wpd"):
        study_cells(text, chosen())


def test_a_device_without_a_study_parameter_fails():
    text = SCHEMATIC.read_text().replace("XMSEARCH_A ", "XMEXTRA_A ")
    with pytest.raises(NetlistError, match="XMEXTRA_A has no study parameter"):
        study_cells(text, chosen())


def test_a_missing_cell_fails():
    text = re.sub(r"(?ms)^\.subckt tincup_compare .*?^\.ends\n", "", SCHEMATIC.read_text())
    with pytest.raises(NetlistError, match="no tincup_compare"):
        study_cells(text, chosen())


def test_a_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        study_cells(SCHEMATIC.read_text().replace(".ends", "", 1), chosen())


def test_a_store_with_a_fourth_device_on_d_fails():
    text = SCHEMATIC.read_text().replace("XMUP_DB DB D VDD", "XMUP_DB D D VDD")
    with pytest.raises(NetlistError, match="4 devices on D"):
        study_cells(text, chosen())


def test_the_study_stops_without_the_schematic(monkeypatch, tmp_path):
    study = module("common")
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study, "BUILD", tmp_path / "build" / "sizing")
    with pytest.raises(study.MeasurementError, match="make schematic"):
        study.write_cells()
