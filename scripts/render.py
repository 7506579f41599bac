# Run under klayout -zz from the project root:
#   klayout -zz -r scripts/render.py -rd gds=build/gds -rd out=doc/images
import os
import struct
import sys
import zlib

try:
    import pya as db
    lay = db
except ImportError:
    import klayout.db as db
    import klayout.lay as lay

SOURCE = "scripts/render.py"

# Width of each picture in pixels. The height follows the cell's drawn extent.
VIEWS = {"tincup_bit": 420, "tincup_ringtile": 760}
MARGIN = 0.03  # of the larger side, around the drawn extent
TEXT_SIZE = 0.18  # um, for labels that carry no size of their own
STAGGER = 600  # nm, up and down for every other upright label
VERTICAL_TEXT = [(10, 25), (50, 25), (67, 25)]  # Metal2, Metal4 and Metal5 labels, whose wires run vertically


class RenderError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RenderError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise RenderError(f"no layer properties at {path}")
    return path


def load(folder, name):
    path = os.path.join(folder, f"{name}.gds")
    if not os.path.isfile(path):
        raise RenderError(f"no layout {path}; build it with make gds")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RenderError(f"cannot read {path}: {error}") from error
    if not layout.has_cell(name):
        raise RenderError(f"{path} has no cell {name}")
    return layout, path


def labels(layout, top):
    """Keep only the top cell's labels (no kit device names), and turn those of vertical wires upright.

    Column ports are labelled at one height and stand 0.23 um apart, so their labels are staggered.
    """
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    upright = []
    for spec in VERTICAL_TEXT:
        index = layout.find_layer(*spec)
        if index is not None:
            upright += [(index, shape.text.dup()) for shape in top.shapes(index).each(db.Shapes.STexts)]
            top.shapes(index).clear()
    upright.sort(key=lambda entry: entry[1].trans.disp.x)
    for order, (index, text) in enumerate(upright):
        step = STAGGER if order % 2 else -STAGGER
        text.trans = db.Trans(db.Trans.R90, text.trans.disp + db.Vector(0, step))
        top.shapes(index).insert(text)


# PNG TEXT CHUNKS
def chunk(kind, data):
    body = kind + data
    return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)


def annotate(path, entries):
    """Insert tEXt chunks right after the PNG header chunk."""
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise RenderError(f"{path} is not a PNG")
    header_end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    extra = b"".join(chunk(b"tEXt", f"{key}\0{value}".encode("latin-1")) for key, value in entries)
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + extra + data[header_end:])


def render(layout, name, properties, path, width):
    top = layout.cell(name)
    labels(layout, top)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(properties)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("default-text-size", str(TEXT_SIZE)),
                       ("text-lazy-rendering", "false"), ("text-color", "#000000"), ("text-font", "2")):
        view.set_config(key, value)
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    box = top.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(path, width, height)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise RenderError(f"KLayout wrote no image to {path}")
    return height


def main(folder, out):
    properties = layer_properties()
    layouts = {name: load(folder, name) for name in VIEWS}  # every input is checked before anything is written

    os.makedirs(out, exist_ok=True)
    for name, width in VIEWS.items():
        layout, source = layouts[name]
        path = os.path.join(out, f"{name}.png")
        height = render(layout, name, properties, path, width)
        annotate(path, [("Software", SOURCE), ("Source", f"{os.path.basename(source)}, cell {name}")])
        print(f"{name}: {path} ({width} x {height} px, {os.path.getsize(path)} bytes)")


try:
    main(globals().get("gds", "build/gds"), globals().get("out", "doc/images"))
except (RenderError, RuntimeError, OSError) as error:
    print(f"render: {error}", file=sys.stderr)
    sys.exit(1)
