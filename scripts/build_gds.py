# Run under klayout -zz from the project root:
#   klayout -zz -r scripts/build_gds.py -rd cells="tincup_store tincup_bit" -rd out=build/gds [-rd sizes="access=0.2u/0.13u"]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tincup import draw, floorplan  # noqa: E402
from tincup.cells import GENERATORS  # noqa: E402


def parse_sizes(text):
    """Device sizes over the floorplan's, as 'role=W/L role=W/L'."""
    sizes = dict(floorplan.SIZES)
    for entry in text.split():
        role, _, value = entry.partition("=")
        if role not in sizes or value.count("/") != 1:
            raise ValueError(f"cannot read size '{entry}': give role=W/L with a role of {', '.join(sizes)}")
        width, length = value.split("/")
        sizes[role] = (draw.nm(width), draw.nm(length))
    return sizes


def write(cell, path):
    options = draw.db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    cell.layout().write(path, options)


def main(names, folder, technology, sizes):
    os.makedirs(folder, exist_ok=True)
    for name in names:
        if name not in GENERATORS:
            raise ValueError(f"no generator for '{name}'; known cells are {', '.join(sorted(GENERATORS))}")
        layout = draw.new_layout(technology)
        cell = GENERATORS[name].build(layout, sizes)
        write(cell, os.path.join(folder, f"{name}.gds"))
        print(f"{name}: {cell.bbox().width() / 1000:g} x {cell.bbox().height() / 1000:g} um drawn")


try:
    main(globals().get("cells", " ".join(GENERATORS)).split(), globals().get("out", "build/gds"),
         globals().get("tech", "sg13g2"), parse_sizes(globals().get("sizes", "")))
except (ValueError, RuntimeError) as error:
    print(f"build_gds: {error}", file=sys.stderr)
    sys.exit(1)
