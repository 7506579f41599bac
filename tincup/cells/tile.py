from ..draw import Canvas, db
from ..floorplan import COLUMN_WIDTH, SIZES
from . import bit, compare, store

NAME = "tincup_tile"
BITS = 6
WORDS = 2


def instance(word, column):
    return f"xw{word}b{column}"


def build(layout, sizes=SIZES, name=NAME, part=None):
    part = part or bit.build(layout, sizes)
    canvas = Canvas(layout, name)
    height = bit.height(sizes)

    # Odd words are mirrored about the x axis, so neighbouring words share their VDD rail.
    for word in range(WORDS):
        for column in range(BITS):
            x = column * COLUMN_WIDTH
            if word % 2:
                place = db.Trans(db.Trans.M0, x, (word + 1) * height)
            else:
                place = db.Trans(db.Trans.R0, x, word * height)
            canvas.cell.insert(db.CellInstArray(part.cell_index(), place))

    # COLUMN PORTS
    top, width = WORDS * height, BITS * COLUMN_WIDTH
    bit.column_ports(canvas, BITS, top)

    # WORD PORTS
    lower, middle = store.geometry(sizes)["height"], compare.geometry(sizes)["height"]
    for word in range(WORDS):
        def row(y):
            return (word + 1) * height - y if word % 2 else word * height + y

        for y, half, net in ((lower - store.WORD_LINE, 145, "WL"), (lower + middle + store.WORD_LINE, 145, "WL"),
                             (lower + compare.MATCH_LINE, 100, "ML"), (lower - store.GROUND_LINE, 145, "VGND")):
            canvas.pin("Metal3", f"{net}{word}", (0, row(y) - half, width, row(y) + half))
        for y in (0, height):
            canvas.pin("Metal1", "VDD", (0, row(y) - 150, width, row(y) + 150))
        for y in (lower, lower + middle):
            canvas.pin("Metal1", "VSS", (0, row(y) - 150, width, row(y) + 150))
    canvas.boundary(width, top)
    return canvas.cell
