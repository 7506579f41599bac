from ..draw import Canvas, db
from ..floorplan import COLUMN_WIDTH, SIZES, track
from . import bit, compare, guard, store, tap

NAME = "tincup_ringtile"
BITS = 2


def build(layout, sizes=SIZES, name=NAME):
    part, strip = bit.build(layout, sizes), tap.build(layout, sizes)
    canvas = Canvas(layout, name)
    height = bit.height(sizes)

    # BITS, THEN THE TAP COLUMN
    for column in range(BITS):
        canvas.cell.insert(db.CellInstArray(part.cell_index(), db.Trans(column * COLUMN_WIDTH, 0)))
    canvas.cell.insert(db.CellInstArray(strip.cell_index(), db.Trans(BITS * COLUMN_WIDTH, 0)))
    width = (BITS + 1) * COLUMN_WIDTH

    # GUARD RING
    # The ring clears the drawn extent of the columns, which includes the bit's well overhang above
    # and below the word.
    drawn = canvas.cell.bbox()
    box = (drawn.left, drawn.bottom, drawn.right, drawn.top)
    ring = guard.build(layout, sizes, box=box)
    canvas.cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))

    # RING SUPPLIES
    # The tap's VDD and VSS straps continue on Metal2 to both sides of their rings.
    shapes = guard.rings(box)
    for net, kind in (("VDD", "ntap"), ("VSS", "ptap")):
        x = BITS * COLUMN_WIDTH + track("BL1" if net == "VDD" else "BL2")
        _, bottom, _, top = guard.centre_line(*shapes[kind])
        canvas.vertical("Metal2", x, bottom, top)
        canvas.via1(x, bottom)
        canvas.via1(x, top)

    # COLUMN PORTS
    bit.column_ports(canvas, BITS, height)

    # WORD PORTS
    lower, middle = store.geometry(sizes)["height"], compare.geometry(sizes)["height"]
    for y, half, net in ((lower - store.WORD_LINE, 145, "WL"), (lower + middle + store.WORD_LINE, 145, "WL"),
                         (lower + compare.MATCH_LINE, 100, "ML"), (lower - store.GROUND_LINE, 145, "VGND")):
        canvas.pin("Metal3", net, (0, y - half, width, y + half))
    for net, kind in (("VDD", "ntap"), ("VSS", "ptap")):
        inner, outer = shapes[kind]
        canvas.pin("Metal1", net, (inner[0], outer[1], inner[2], inner[1]))

    canvas.box("prBoundary", *box)
    return canvas.cell
