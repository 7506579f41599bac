# Run under klayout -zz: klayout -zz -r scripts/build_gds.py -rd cells="tincup_store tincup_bit" -rd out=build/gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tincup import draw  # noqa: E402
from tincup.cells import GENERATORS  # noqa: E402


def write(cell, path):
    options = draw.db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    cell.layout().write(path, options)


def main(names, folder, technology):
    os.makedirs(folder, exist_ok=True)
    for name in names:
        if name not in GENERATORS:
            raise ValueError(f"no generator for '{name}'; known cells are {', '.join(sorted(GENERATORS))}")
        layout = draw.new_layout(technology)
        cell = GENERATORS[name].build(layout)
        write(cell, os.path.join(folder, f"{name}.gds"))
        print(f"{name}: {cell.bbox().width() / 1000:g} x {cell.bbox().height() / 1000:g} um drawn")


try:
    main(globals().get("cells", " ".join(GENERATORS)).split(), globals().get("out", "build/gds"), globals().get("tech", "sg13g2"))
except Exception as error:  # klayout -zz reports a script's exception but still exits 0
    print(f"build_gds: {error}", file=sys.stderr)
    sys.exit(1)
