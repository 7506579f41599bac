import importlib
import os
import re
import shutil
import subprocess
from pathlib import Path

from tincup import ngspice

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([\w.]+)\s*=\s*(\S+)")
VDD = 1.2


def module(name):
    """One module of the sizing study: common, run or a study such as column."""
    return importlib.import_module(f"sizing.{name}")


def simulate(folder, deck, corner="tt", bench_cells=ROOT / "sizing" / "benchcells.spice", **extra):
    """Run a deck at one corner with the study's chosen sizes and return its printed figures."""
    common = module("common")
    section, vdd, temperature = common.CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.copy_spiceinit(folder)
    params = {**common.compare_params(common.COMPARE_WIDTH, common.COMPARE_WIDTH),
              **common.store_params(common.STORE), **extra}
    lines = ["study cross-check", f".lib cornerMOSlv.lib {section}", f".temp {temperature}", f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    (folder / "cells.spice").write_text(common.cells_text())
    lines += [".include cells.spice", f".include {bench_cells}", f".include {deck}", ".end"]
    (folder / "top.cir").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "top.cir"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # ngspice exits 0 after an error inside .control, so the log is searched too
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error", log), log[-2000:]
    return {match[1]: float(match[2]) for match in map(FIGURE.match, result.stdout.splitlines()) if match}


def scratch_root(monkeypatch, tmp_path, bit):
    """Points the study at a scratch root with a stand-in kit, the bit's schematic and its extraction; returns build/pex."""
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")
    pex = tmp_path / "build" / "pex"
    pex.mkdir(parents=True)
    shutil.copy(bit, pex / "tincup_bit.spice")
    schematic = tmp_path / "build" / "schematic"
    schematic.mkdir(parents=True)
    shutil.copy(ROOT / "build" / "schematic" / "tincup_bit.spice", schematic)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    common = module("common")
    monkeypatch.setattr(common, "ROOT", tmp_path)
    monkeypatch.setattr(common, "BUILD", tmp_path / "build" / "sizing")
    monkeypatch.setattr(common, "PEX", pex)
    return pex
