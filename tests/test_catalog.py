import os
import re
import subprocess

import pytest

from tincup import catalog
from tincup.cells import GENERATORS
from study import ROOT

CONFIG = ROOT / "signoff" / "tincup_cells.toml"


def make_variable(name):
    result = subprocess.run(["make", "-pnq", "-C", str(ROOT), "check-env"], capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "")))
    match = re.search(rf"^{name} :?= (.*)$", result.stdout, re.M)
    assert match, f"make printed no {name}: {result.stderr[-2000:]}"
    return match[1].split()


# THE OTHER LISTS AGREE
@pytest.mark.parametrize("variable, kind", [("CELLS", "gds"), ("SCHEMATICS", "schematic"), ("RULED", "tap_rule"),
                                            ("RINGED", "ring_rule")])
def test_makefile_lists_come_from_the_catalog(variable, kind):
    assert make_variable(variable) == catalog.names(kind)


def test_signoff_configuration_agrees():
    assert catalog.signoff_problems(CONFIG.read_text()) == []


def test_generators_agree():
    assert sorted(GENERATORS) == sorted(catalog.names("gds"))


@pytest.mark.parametrize("folder, pattern, kind", [("cace", "*.yaml", "datasheet"),
                                                   ("xschem", "tincup_*.sch", "schematic")])
def test_folders_agree(folder, pattern, kind):
    assert catalog.folder_problems(ROOT / folder, pattern, kind) == []


def test_cells_without_devices_name_the_cell_that_judges_them():
    for entry in catalog.CELLS:
        if not entry.signoff:
            assert entry.inside in catalog.names("signoff"), entry.name


# DISAGREEMENTS ARE FOUND
def test_a_cell_left_out_of_the_configuration_is_found():
    text = CONFIG.read_text().replace('"tincup_footer", ', "")
    assert any("cells" in problem for problem in catalog.signoff_problems(text))


def test_a_changed_joined_port_is_found():
    text = CONFIG.read_text().replace('joined = ["WL", "VDD", "VSS"]', 'joined = ["WL", "VDD"]')
    assert any(problem.startswith("tincup_bit joins") for problem in catalog.signoff_problems(text))


def test_a_garbled_configuration_is_found():
    assert catalog.signoff_problems("[library\ncells = ")[0].startswith("cannot read")
    assert catalog.signoff_problems("[library]\n")[0].startswith("cannot read")


def test_a_missing_datasheet_is_found(tmp_path):
    for name in catalog.names("datasheet")[1:]:
        (tmp_path / f"{name}.yaml").write_text("name: x\n")
    assert catalog.folder_problems(tmp_path, "*.yaml", "datasheet") != []


def test_an_unknown_list_fails():
    result = subprocess.run(["python3", "-m", "tincup.catalog", "layouts"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout == ""
    with pytest.raises(KeyError):
        catalog.entry("tincup_nothing")
