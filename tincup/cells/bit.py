from ..draw import Canvas, db
from ..floorplan import COLUMN_WIDTH, SEARCH_LAYER, SIZES, search, track
from . import compare, store

NAME = "tincup_bit"


def placements(sizes=SIZES):
    """Where the tiler puts each part: (name, x, y, rotated by 180 degrees)."""
    lower = store.geometry(sizes)["height"]
    middle = compare.geometry(sizes)["height"]
    return [("xstore2", COLUMN_WIDTH, lower, True), ("xcompare", 0, lower, False), ("xstore1", 0, lower + middle, False)]


def height(sizes=SIZES):
    return 2 * store.geometry(sizes)["height"] + compare.geometry(sizes)["height"]


def column_ports(canvas, columns, top):
    """Bit-line and search-line pins of each column, from the bottom to `top`, for a tiler of bits."""
    for column in range(columns):
        x = column * COLUMN_WIDTH
        for net in ("BL1", "BL1B", "BL2", "BL2B"):
            canvas.pin("Metal2", f"{net}_{column}", (x + track(net) - 100, 0, x + track(net) + 100, top))
        for net in ("SL", "SLB"):
            canvas.pin(SEARCH_LAYER, f"{net}{column}", (x + search(net) - 100, 0, x + search(net) + 100, top))


def build(layout, sizes=SIZES, name=NAME, parts=None):
    parts = parts or {"store": store.build(layout, sizes), "compare": compare.build(layout, sizes)}
    canvas = Canvas(layout, name)
    for instance, x, y, rotated in placements(sizes):
        part = parts["compare" if instance == "xcompare" else "store"]
        canvas.cell.insert(db.CellInstArray(part.cell_index(), db.Trans(db.Trans.R180 if rotated else db.Trans.R0, x, y)))

    # COLUMN TRACKS
    top = height(sizes)
    lines = {net: ("Metal2", canvas.vertical("Metal2", track(net), 0, top)) for net in ("BL1", "BL1B", "BL2", "BL2B")}
    lines.update({net: (SEARCH_LAYER, canvas.vertical(SEARCH_LAYER, search(net), 0, top)) for net in ("SL", "SLB")})

    # PORTS
    for net, (layer, box) in lines.items():
        canvas.pin(layer, net, box)
    lower, middle = store.geometry(sizes)["height"], compare.geometry(sizes)["height"]
    y = lower - store.GROUND_LINE
    canvas.pin("Metal3", "VGND", (0, y - 145, COLUMN_WIDTH, y + 145))
    for y in (lower - store.WORD_LINE, lower + middle + store.WORD_LINE):
        canvas.pin("Metal3", "WL", (0, y - 145, COLUMN_WIDTH, y + 145))
    y = lower + compare.MATCH_LINE
    canvas.pin("Metal3", "ML", (0, y - 100, COLUMN_WIDTH, y + 100))
    for y in (0, top):
        canvas.pin("Metal1", "VDD", (0, y - 150, COLUMN_WIDTH, y + 150))
    for y in (lower, lower + middle):
        canvas.pin("Metal1", "VSS", (0, y - 150, COLUMN_WIDTH, y + 150))
    canvas.boundary(COLUMN_WIDTH, top)
    return canvas.cell
