#!/usr/bin/env python3
import argparse
import os
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tincup.rename import rename, write_xref, xref_from_lvsdb  # noqa: E402
from tincup.spice import NetlistError, lvs_form  # noqa: E402

CONFIG = ROOT / "signoff" / "tincup_cells.toml"
TIMEOUT = 3600  # s for one extraction step


def configured_cells(config=CONFIG):
    """Listed cells and the ports that the level above joins, from the sign-off configuration."""
    settings = tomllib.loads(Path(config).read_text())
    joined = {cell: list(settings.get("library", {}).get("joined", [])) for cell in settings["library"]["cells"]}
    for entry in settings.get("cell", []):
        if "joined" in entry:
            joined[entry["name"]] = list(entry["joined"])
    return joined


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                timeout=TIMEOUT, **options)
    if result.returncode != 0:
        raise NetlistError(f"'{shlex.join(command)}' exited {result.returncode}, see {log}")


def lvs_options(joined):
    return {"implicit_nets": ",".join(joined)} if joined else {}


def top_labels_only(source, target, cell):
    """A copy of the layout whose only labels are the top cell's ports."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    if not layout.has_cell(cell):
        raise NetlistError(f"{source} has no cell {cell}")
    top = layout.cell(cell).cell_index()
    for inner in layout.each_cell():
        if inner.cell_index() == top:
            continue
        for index in layout.layer_indexes():
            shapes = inner.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)
    layout.write(str(target))


def extract(cell, joined, settings):
    folder = settings.build / cell
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()

    # LVS FORM OF THE SCHEMATIC
    schematic = settings.schematic / f"{cell}.spice"
    if not schematic.is_file():
        raise NetlistError(f"no schematic netlist {schematic}")
    flat = folder / f"{cell}.lvs.spice"
    flat.write_text(lvs_form(schematic.read_text(), cell))

    # KIT LVS
    # A subcell's port labels (the bit's WL inside a tile) would name the top cell's nets as well, and
    # the kit's LVS then neither joins them as implicit nets nor matches the top ports.
    source = settings.gds / f"{cell}.gds"
    if not source.is_file():
        raise NetlistError(f"no layout {source}")
    layout = folder / f"{cell}.gds"
    top_labels_only(source, layout, cell)
    options = lvs_options(joined)
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    command = [sys.executable, str(deck), f"--layout={layout}", f"--netlist={flat}", f"--run_dir={folder / 'lvs'}",
               f"--topcell={cell}"]
    if joined:
        command.append(f"--implicit_nets={options['implicit_nets']}")
    run(command, folder / "lvs.log")

    # The kit's script exits 0 on a mismatch, so the verdict is read from its database.
    databases = sorted((folder / "lvs").glob(f"{cell}.lvsdb"))
    if not databases:
        raise NetlistError(f"the kit's LVS wrote no database for {cell}, see {folder / 'lvs.log'}")
    xref_from_lvsdb(databases[0], cell)

    # KLAYOUT-PEX
    # Its own LVS run takes the same options through a KLayout wrapper.
    wrapper = folder / "klayout.sh"
    extra = " ".join(f"-rd {shlex.quote(f'{key}={value}')}" for key, value in options.items())
    wrapper.write_text(f'#!/bin/sh\nexec klayout "$@" {extra}\n' if extra else '#!/bin/sh\nexec klayout "$@"\n')
    wrapper.chmod(0o755)
    output = folder / "kpex"
    netlist = folder / f"{cell}.kpex.spice"
    netlist.unlink(missing_ok=True)
    command = [settings.kpex, "extract", "--pdk", "ihp-sg13g2", "--gds", str(layout), "--schematic", str(flat),
               "--cell", cell, "--2.5D", "--threads", "1", "--out-dir", str(output), "--out-netlist", str(netlist)]
    if settings.halo is not None:
        command += ["--halo", str(settings.halo)]
    run(command, folder / "kpex.log", env=dict(os.environ, KPEX_KLAYOUT_EXE=str(wrapper)))
    if not netlist.is_file():
        raise NetlistError(f"KLayout-PEX wrote no netlist for {cell}, see {folder / 'kpex.log'}")
    databases = sorted(output.glob(f"{cell}__{cell}/{cell}.lvsdb*"))
    if not databases:
        raise NetlistError(f"KLayout-PEX kept no LVS database for {cell}")

    # NETS NAMED AS IN THE SCHEMATIC
    pairs = xref_from_lvsdb(databases[0], cell)
    (folder / "xref.txt").write_text(write_xref(pairs))
    renamed = rename(netlist.read_text(), cell, pairs, flat.read_text())
    header = (f"* {cell}, extracted by KLayout-PEX 2.5D (halo {settings.halo if settings.halo is not None else 'default'}),"
              f" nets renamed to the schematic's by scripts/pex.py\n")
    (settings.build.parent / f"{cell}.spice").write_text(header + renamed)
    return time.time() - start


def main(arguments=None):
    parser = argparse.ArgumentParser(description="KLayout LVS and KLayout-PEX of the listed cells")
    parser.add_argument("cells", nargs="*", help="default: every cell of signoff/tincup_cells.toml")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--halo", type=float, help="sidewall halo in um (default: the kit's)")
    parser.add_argument("--kpex", default="kpex")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--schematic", default="build/schematic")
    parser.add_argument("--out", default="build/pex")
    settings = parser.parse_args(arguments)
    settings.gds, settings.schematic = Path(settings.gds), Path(settings.schematic)
    settings.build = Path(settings.out) / "work"

    if not os.environ.get("PDK_ROOT"):
        print("pex: PDK_ROOT is not set", file=sys.stderr)
        return 1
    joined = configured_cells(settings.config)
    cells = settings.cells or list(joined)
    unknown = [cell for cell in cells if cell not in joined]
    if unknown:
        print(f"pex: not listed in {settings.config}: {', '.join(unknown)}", file=sys.stderr)
        return 1

    status = 0
    with ThreadPoolExecutor(max_workers=max(1, settings.jobs)) as pool:
        jobs = {cell: pool.submit(extract, cell, joined[cell], settings) for cell in cells}
        for cell, job in jobs.items():
            try:
                seconds = job.result()
                print(f"pex: {cell}: {Path(settings.out) / (cell + '.spice')} in {seconds:.0f} s")
            except (NetlistError, subprocess.TimeoutExpired, OSError) as error:
                print(f"pex: {cell}: {error}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
