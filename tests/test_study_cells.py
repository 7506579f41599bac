import re
from pathlib import Path

import klayout.db as db
import pytest

from study import sizing
from tincup.spice import lvs_form

ROOT = Path(__file__).resolve().parents[1]


def study_bit(values=None):
    """The sizing study's bit at its chosen sizes, renamed tincup_bit, in LVS form."""
    study = sizing()
    values = values or {**study.compare_params(study.COMPARE_WIDTH, study.COMPARE_WIDTH),
                        **study.store_params(study.STORE)}
    text = (ROOT / "sizing" / "cells.spice").read_text()
    text = re.sub(r"\{(\w+)\}", lambda match: values.get(match[1], match[0]), text)
    return lvs_form(re.sub(r"(?m)^\.subckt bit ", ".subckt tincup_bit ", text), "tincup_bit")


def schematic_bit():
    return lvs_form((ROOT / "build" / "schematic" / "tincup_bit.spice").read_text(), "tincup_bit")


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
    return sorted(re.findall(r"(?m)^M\S+(?: \S+){4} (\S+) w=(\S+) l=(\S+)", text))


# THE STUDY SIMULATES THE DRAWN CIRCUIT
def test_study_bit_is_the_schematic_bit(tmp_path):
    study, schematic = study_bit(), schematic_bit()
    assert [(model, float(width.rstrip("u")), float(length.rstrip("u"))) for model, width, length in devices(study)] \
        == [(model, float(width.rstrip("u")), float(length.rstrip("u"))) for model, width, length in devices(schematic)]
    assert same_circuit(study, schematic, tmp_path)


def test_a_rewired_study_bit_differs(tmp_path):
    rewired = study_bit().replace(" vgnd vss sg13_lv_nmos", " vss vss sg13_lv_nmos", 1)
    assert not same_circuit(rewired, schematic_bit(), tmp_path)


def test_a_resized_study_bit_differs():
    study = sizing()
    values = {**study.compare_params(0.3, study.COMPARE_WIDTH), **study.store_params(study.STORE)}
    assert devices(study_bit(values)) != devices(schematic_bit())
