from .. import tech
from ..draw import Canvas, nm
from ..floorplan import COLUMN_WIDTH, SIZES
from . import bit

NAME = "tincup_guard"

# RING CROSS-SECTION (nm)
SPACE = 400  # box to the p+ diffusion, clear of a guarded pSD edge by pSD.b
TIE = 300  # diffusion and Metal1 width of either ring
PSD_ENCLOSURE = 30
WELL_SPACE = 240  # p+ diffusion to the NWell ring (NW.f)
COLUMNS = 3  # default box: two bit columns and a tap column


def default_box(sizes=SIZES):
    """The drawn extent of one word of COLUMNS columns, with the bit's well overhang."""
    overhang = TIE // 2 + tech.NWELL_TAP_ENCLOSURE
    return 0, -overhang, COLUMNS * COLUMN_WIDTH, bit.height(sizes) + overhang


def rings(box):
    """Inner and outer edges of the p+ diffusion, the n+ diffusion and the NWell ring around a box."""
    p_inner = SPACE
    p_outer = p_inner + TIE
    n_inner = p_outer + WELL_SPACE + tech.NWELL_TAP_ENCLOSURE
    n_outer = n_inner + TIE
    well_outer = n_outer + tech.NWELL_TAP_ENCLOSURE
    return {"ptap": (grown(box, p_inner), grown(box, p_outer)), "ntap": (grown(box, n_inner), grown(box, n_outer)),
            "well": (grown(box, p_outer + WELL_SPACE), grown(box, well_outer))}


def grown(box, by):
    x0, y0, x1, y1 = box
    return x0 - by, y0 - by, x1 + by, y1 + by


def centre_line(inner, outer):
    return tuple((a + b) // 2 for a, b in zip(inner, outer))


def frame(canvas, layer, inner, outer):
    """A closed rectangular ring on one layer, with full-length bottom and top sides."""
    (ix0, iy0, ix1, iy1), (ox0, oy0, ox1, oy1) = inner, outer
    canvas.box(layer, ox0, oy0, ox1, iy0)
    canvas.box(layer, ox0, iy1, ox1, oy1)
    canvas.box(layer, ox0, iy0, ix0, iy1)
    canvas.box(layer, ix1, iy0, ox1, iy1)


def positions(start, end):
    """Contact centres from start to end, both included, at the contact pitch or a little more."""
    pitch = tech.CONT + tech.CONT_SPACE + 20
    count = max(1, (end - start) // pitch + 1)
    if count == 1:
        return [(start + end) / 2]
    return [start + index * (end - start) / (count - 1) for index in range(count)]


def contacts(canvas, inner, outer):
    """Contacts along the centre line of a ring and in each corner, to keep within LU.d and LU.d1."""
    left, bottom, right, top = centre_line(inner, outer)
    for x in positions(left, right):
        for y in (bottom, top):
            canvas.centred("Cont", x, y, tech.CONT, tech.CONT)
    for y in positions(bottom, top)[1:-1]:
        for x in (left, right):
            canvas.centred("Cont", x, y, tech.CONT, tech.CONT)


def build(layout, sizes=SIZES, name=NAME, box=None):
    box = tuple(nm(value) for value in box) if box is not None else default_box(sizes)
    if len(box) != 4 or box[0] >= box[2] or box[1] >= box[3]:
        raise ValueError(f"cannot draw a guard ring around {box}: give (x0, y0, x1, y1) with x0 < x1 and y0 < y1")
    canvas = Canvas(layout, name)
    shapes = rings(box)

    # P+ RING, VSS
    inner, outer = shapes["ptap"]
    frame(canvas, "Activ", inner, outer)
    frame(canvas, "Metal1", inner, outer)
    frame(canvas, "pSD", grown(inner, -PSD_ENCLOSURE), grown(outer, PSD_ENCLOSURE))
    contacts(canvas, inner, outer)
    left, bottom, right, _ = outer
    canvas.pin("Metal1", "VSS", (left + TIE, bottom, right - TIE, bottom + TIE))

    # N+ RING IN ITS NWELL, VDD
    inner, outer = shapes["ntap"]
    frame(canvas, "Activ", inner, outer)
    frame(canvas, "Metal1", inner, outer)
    frame(canvas, "NWell", *shapes["well"])
    contacts(canvas, inner, outer)
    left, bottom, right, _ = outer
    canvas.pin("Metal1", "VDD", (left + TIE, bottom, right - TIE, bottom + TIE))

    canvas.box("prBoundary", *shapes["well"][1])
    return canvas.cell
