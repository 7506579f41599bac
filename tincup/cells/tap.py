from .. import tech
from ..draw import Canvas
from ..floorplan import COLUMN_WIDTH, SIZES, track
from . import bit, compare, store

NAME = "tincup_tap"


def build(layout, sizes=SIZES, name=NAME):
    canvas = Canvas(layout, name)
    rows = store.geometry(sizes)
    lower, middle, top = rows["height"], compare.geometry(sizes)["height"], bit.height(sizes)
    well = rows["height"] - (rows["pmos"] - 150 - tech.NWELL_ENCLOSURE)
    width = COLUMN_WIDTH

    # TIES ON THE BIT'S RAILS
    rails = {"VDD": [canvas.tie("ntap", 0, width, y) for y in (0, top)],
             "VSS": [canvas.tie("ptap", 0, width, y) for y in (lower, lower + middle)]}
    extra = 150 + tech.NWELL_TAP_ENCLOSURE
    canvas.box("NWell", 0, -extra, width, well)
    canvas.box("NWell", 0, top - well, width, top + extra)

    # WORD-ROW WIRES
    # The word lines, the match line and VGND cross the tap column on Metal3 at the bit's heights.
    heights = [(lower - store.WORD_LINE, 145), (lower + middle + store.WORD_LINE, 145), (lower + compare.MATCH_LINE, 100),
               (lower - store.GROUND_LINE, 145), (lower + middle + store.GROUND_LINE, 145)]
    for y, half in heights:
        canvas.box("Metal3", 0, y - half, width, y + half)

    # STRAPS
    for net, x in (("VDD", track("BL1")), ("VSS", track("BL2"))):
        strap = canvas.vertical("Metal2", x, 0, top)
        for rail in rails[net]:
            canvas.via1(x, (rail[1] + rail[3]) // 2)
        canvas.pin("Metal2", net, strap)
    canvas.boundary(width, top)
    return canvas.cell
