import dataclasses

from .. import tech
from ..draw import Canvas, micron
from ..floorplan import SIZES
from . import bit, compare, store

NAME = "tincup_precharge"

ROLES = ("precharge", "keeper", "sense_p", "sense_n")

# LOCAL RULES (nm)
ACTIV_SPACE = 210
POLY_ACTIV_SPACE = 70  # Gat.d
PSD_BEYOND_GATE = 300  # the PMOS PCell's pSD below and above its channel
PSD_SIDE = 180  # and beside its diffusion
PSD_NTAP_SPACE = 30  # pSD.d1
PSD_GATE_SPACE = 300  # pSD.j, from a substrate tie's pSD to an NMOS channel
PSD_SPACE = 310  # pSD.b
TIE_PSD = 180  # half height of Canvas.tie's pSD
METAL2_SPACE = 210
RAIL = 150  # half height of a tie rail
VIA2_PAD = 150  # half width of the Metal2 pad under Via2
POLY_PAD = tech.CONT + 2 * tech.CONT_POLY_ENCLOSURE

# The poly contact of the sense NMOS sits beside its diffusion, this far from the diffusion's left edge,
# so that the gate row costs no height between the substrate rails.
SIDE_CONTACT = 240

# COLUMNS AND ROWS (nm)
# The VSS strap takes the edge track, 0.105 um clear of the edge like the bit's own tracks, and PREB
# keeps its distance from the ML track.
STRAP_TRACK = 210
PREB_TRACK = STRAP_TRACK + 410
MISS_LINE = 4000  # Metal3, 0.585 um above the match line and 0.81 um below the upper word line
GATE_CLEAR = 285  # from a diffusion's top to the poly contact row, which also takes PREB's via pad
SECOND_ROW = 370  # least step from the first poly contact row to the second
DRAIN_PAD = 155  # half height of the Metal1 under a drain's via


def rows(sizes=SIZES):
    """Heights that the floorplan fixes, from the bit's parts."""
    half = store.geometry(sizes)
    lower = half["height"]
    middle = compare.geometry(sizes)["height"]
    return {
        "top": bit.height(sizes),
        "substrate": (lower, lower + middle),
        "word": (lower - store.WORD_LINE, lower + middle + store.WORD_LINE),
        "match": lower + compare.MATCH_LINE,
        "well": lower - (half["pmos"] - 150 - tech.NWELL_ENCLOSURE),
    }


def pmos_bottom(finger):
    """Lowest diffusion edge of a PMOS finger whose pSD keeps pSD.d1 to the well tie below."""
    pad = max(finger, 300)
    return RAIL + PSD_NTAP_SPACE + PSD_BEYOND_GATE - (pad - finger) // 2


def ceiling(sizes=SIZES):
    """Highest second poly contact row, whose via pad keeps the Metal1 space to the substrate rail."""
    return rows(sizes)["substrate"][0] - RAIL - tech.METAL1_SPACE - 105


def nmos_bottom(sizes=SIZES):
    """Lower diffusion edge of the sense NMOS, clear of its gate bar and of the lower substrate tie."""
    lower = rows(sizes)["substrate"][0]
    bar = lower + RAIL + POLY_ACTIV_SPACE + tech.POLY_WIDTH + POLY_ACTIV_SPACE
    return max(lower + TIE_PSD + PSD_GATE_SPACE, bar)


def limits(sizes=SIZES):
    """Widest finger of each device kind that the rows leave room for."""
    upper = rows(sizes)["substrate"][1]
    return {"pmos": ceiling(sizes) - SECOND_ROW - GATE_CLEAR - pmos_bottom(300),
            "nmos": upper - TIE_PSD - PSD_GATE_SPACE - nmos_bottom(sizes)}


def allowed(finger):
    return finger >= tech.MIN_WIDTH and finger % tech.GRID == 0 and (finger >= 300 or finger % 10 == 0)


def split(width, limit):
    """Finger groups (count, finger width) that add up to width with no finger over limit.

    Equal fingers are used where they fit the grid. Otherwise the fingers differ by one grid step, and
    each width is drawn as a device of its own beside the other.
    """
    if width <= limit:
        return [(1, width)]
    if width % tech.GRID:
        raise ValueError(f"width {micron(width)} is off the {tech.GRID} nm grid")
    count = -(-width // limit)
    while True:
        if width // count < tech.MIN_WIDTH:
            raise ValueError(f"width {micron(width)} cannot be split into fingers of at most {micron(limit)}")
        if width % count == 0 and allowed(width // count):
            return [(count, width // count)]
        step = tech.GRID if width // count >= 300 else 10
        base = step * (width // (count * step))
        extra, rest = divmod(width - count * base, step)
        if not rest and base + step <= limit and allowed(base) and allowed(base + step):
            return [(count - extra, base), (extra, base + step)]
        count += 1


@dataclasses.dataclass
class Bank:
    """The drawn fingers of one schematic device, in one or two diffusions side by side."""

    columns: list  # (x, net) of every diffusion contact
    gates: list
    length: int
    left: int
    right: int
    bottom: int
    top: int
    pad: tuple  # diffusion height at its first and last contact

    def nets(self, net):
        return [x for x, name in self.columns if name == net]


def place(canvas, kind, size, left, bottom, nets, limit, draw=True):
    """A device whose first diffusion starts at left, with contacts on the two nets in turn.

    With draw false, only the positions are worked out.
    """
    width, length = size
    columns, gates, pads = [], [], []
    x = left
    for count, finger in split(width, limit):
        pad = max(finger, 300)
        pitch = canvas.pitch(kind, finger, length)
        gate = x + 150 + pitch
        if draw:
            device = canvas.mos(kind, finger, length, gate, bottom + pad / 2, count)
            contacts, fingers = device.contacts, device.gates
        else:
            contacts = [x + 150 + 2 * pitch * index for index in range(count + 1)]
            fingers = [gate + 2 * pitch * index for index in range(count)]
        columns += [(contact, nets[index % 2]) for index, contact in enumerate(contacts)]
        gates += fingers
        pads.append(pad)
        x = contacts[-1] + 150 + ACTIV_SPACE
    return Bank(columns, gates, length, left, x - ACTIV_SPACE, bottom, bottom + max(pads), (pads[0], pads[-1]))


def pmos_row(canvas, sizes, limit, left, draw=True):
    """Precharge, keeper and sense PMOS from left to right.

    Precharge and keeper face each other with their ML drains. Neighbours share a contact where it is
    on one net and both diffusions have the same height there.
    """
    banks = {}
    for role, nets in (("precharge", ("VDD", "ML")), ("keeper", ("ML", "VDD")), ("sense_p", ("VDD", "MISS"))):
        fingers = [finger for _, finger in split(sizes[role][0], limit)]
        bottom = pmos_bottom(max(fingers))
        if banks:
            previous = list(banks.values())[-1]
            shared = (previous.columns[-1][1] == nets[0] and previous.pad[1] == max(fingers[0], 300)
                      and previous.bottom == bottom)
            left = previous.columns[-1][0] - 150 if shared else previous.right + ACTIV_SPACE
        banks[role] = place(canvas, "pmos", sizes[role], left, bottom, nets, limit, draw)
    return banks


def gate_bar(canvas, bank, low, high):
    """Poly that joins every gate of a bank between the heights low and high."""
    half = bank.length // 2
    canvas.box("GatPoly", bank.gates[0] - half, low, bank.gates[-1] + bank.length - half, high)


def drains(canvas, contacts, y, reach=None):
    """Via1 on each contact and a Metal2 bar through them, stretched to reach if given."""
    for x in contacts:
        canvas.via1(x, y, tall=True)
        canvas.centred("Metal1", x, y, 300, 2 * DRAIN_PAD)  # Metal1 minimum area on a narrow contact
    ends = contacts + ([reach] if reach is not None else [])
    canvas.box("Metal2", min(ends) - 100, y - 100, max(ends) + 100, y + 100)


def build(layout, sizes=SIZES, name=NAME, word_lines=False):
    missing = [role for role in ROLES if role not in sizes]
    if missing:
        raise ValueError(f"no size for {', '.join(missing)}")
    canvas = Canvas(layout, name)
    plan = rows(sizes)
    top, match = plan["top"], plan["match"]
    lower, upper = plan["substrate"]
    room = limits(sizes)

    # PMOS ROW
    # The row starts where the ML via stack and drain bar clear the PREB track, and where NWell that rises above
    # the bit's well rows keeps NW.d to a neighbour's NMOS.
    trial = pmos_row(canvas, sizes, room["pmos"], 0, draw=False)
    left = max(PSD_SPACE // 2 + PSD_SIDE,
               PREB_TRACK + 100 + METAL2_SPACE + VIA2_PAD - trial["keeper"].nets("ML")[0],
               PREB_TRACK + 100 + METAL2_SPACE + 100 - min(trial["precharge"].nets("ML")))
    if trial["precharge"].top + tech.NWELL_ENCLOSURE > plan["well"]:
        left = max(left, 2 * tech.NWELL_ENCLOSURE)
    banks = pmos_row(canvas, sizes, room["pmos"], left)
    precharge, keeper, sense_p = banks["precharge"], banks["keeper"], banks["sense_p"]
    pmos = list(banks.values())

    # PMOS GATES
    # A contact's poly strip is as wide as its pad, which leaves no notch under the pad.
    strip = max(bank.bottom for bank in pmos) + 150
    first_row = max(max(bank.top for bank in pmos), strip + DRAIN_PAD) + GATE_CLEAR
    second_row = max(first_row + SECOND_ROW, tech.snap((first_row + ceiling(sizes)) / 2))  # away from MISS
    for bank, gate, row in ((precharge, precharge.gates[0], first_row), (keeper, keeper.gates[-1], first_row),
                            (sense_p, sense_p.gates[0], second_row)):
        if len(bank.gates) > 1:
            gate_bar(canvas, bank, bank.top + POLY_ACTIV_SPACE, bank.top + POLY_ACTIV_SPACE + tech.POLY_WIDTH)
        canvas.vertical("GatPoly", gate, bank.top + POLY_ACTIV_SPACE, row, POLY_PAD)
        canvas.poly_contact(gate, row)

    # PMOS SUPPLY AND DRAINS
    for bank in pmos:
        for x in bank.nets("VDD"):
            canvas.box("Metal1", x - 80, 0, x + 80, strip)
    match_track = keeper.nets("ML")[0]
    drains(canvas, precharge.nets("ML") + keeper.nets("ML"), strip)

    # SENSE NMOS
    # Its last drain lines up under the sense PMOS's where there is room. Its gate contact stays far
    # enough from the ML track for the Metal1 minimum area, and its drains clear the ML via stack.
    bottom = nmos_bottom(sizes)
    miss_track = sense_p.nets("MISS")[-1]
    trial = place(canvas, "nmos", sizes["sense_n"], 0, bottom, ("VSS", "MISS"), room["nmos"], draw=False)
    left = max(match_track + 290 + SIDE_CONTACT,
               match_track + VIA2_PAD + METAL2_SPACE + 100 - trial.nets("MISS")[0],
               miss_track - trial.nets("MISS")[-1])
    sense_n = place(canvas, "nmos", sizes["sense_n"], left, bottom, ("VSS", "MISS"), room["nmos"])
    miss_track = max(miss_track, sense_n.nets("MISS")[-1])

    contact = sense_n.left - SIDE_CONTACT
    canvas.poly_contact(contact, match)
    bar = bottom - POLY_ACTIV_SPACE
    gate_bar(canvas, sense_n, bar - tech.POLY_WIDTH, bar)
    canvas.box("GatPoly", contact, bar - tech.POLY_WIDTH, sense_n.gates[0], bar)
    for x in sense_n.nets("VSS"):
        canvas.box("Metal1", x - 80, bottom + 150, x + 80, upper)
    drains(canvas, sense_n.nets("MISS"), bottom + 150, miss_track)

    # MATCH LINE
    # ML drops from Metal3 to the drains on one Metal2 track, which also takes both sense gates.
    canvas.vertical("Metal2", match_track, strip, match)
    canvas.via2(match_track, match)
    canvas.via1(match_track, match)
    canvas.box("Metal1", match_track, match - 80, contact, match + 80)
    canvas.via1(match_track, second_row)
    canvas.box("Metal1", match_track, second_row - 80, sense_p.gates[0], second_row + 80)
    match_line = canvas.box("Metal3", 0, match - 100, match_track + 145, match + 100)

    # MISS
    drains(canvas, sense_p.nets("MISS"), strip, miss_track)
    canvas.vertical("Metal2", miss_track, strip, MISS_LINE)
    canvas.via1(miss_track, first_row)
    canvas.box("Metal1", keeper.gates[-1], first_row - 80, miss_track, first_row + 80)
    canvas.via2(miss_track, MISS_LINE)

    # PREB
    gate = precharge.gates[0]
    canvas.via1(PREB_TRACK, first_row)
    canvas.box("Metal1", min(PREB_TRACK - 145, gate - 435), first_row - 80, gate, first_row + 80)  # Metal1 area
    preb = canvas.vertical("Metal2", PREB_TRACK, 0, top)

    # WIDTH
    # The right edge keeps every layer half its spacing from a neighbour's, and NWell that rises above
    # the bit's well rows NW.d from a neighbour's NMOS.
    edges = [bank.right + ACTIV_SPACE // 2 for bank in pmos + [sense_n]]
    edges += [bank.right + PSD_SIDE + PSD_SPACE // 2 for bank in pmos]
    edges.append(miss_track + VIA2_PAD + METAL2_SPACE // 2)
    tall = [bank for bank in pmos if bank.top + tech.NWELL_ENCLOSURE > plan["well"]]
    if tall:
        edges.append(tall[-1].right + 2 * tech.NWELL_ENCLOSURE)
    width = 10 * -(-max(edges) // 10)

    # WELLS
    extra = RAIL + tech.NWELL_TAP_ENCLOSURE
    canvas.box("NWell", 0, -extra, width, plan["well"])
    canvas.box("NWell", 0, top - plan["well"], width, top + extra)
    if tall:
        canvas.box("NWell", tall[0].left - tech.NWELL_ENCLOSURE, -extra, tall[-1].right + tech.NWELL_ENCLOSURE,
                   max(bank.top for bank in tall) + tech.NWELL_ENCLOSURE)

    # SUPPLIES
    # A Metal1 strap on the edge track joins the two VSS rails. The two VDD rails are left to the level
    # above, as in the bit, because a Metal2 strap beside the PREB track would add 1 fF to PREB.
    wells = [canvas.tie("ntap", 0, width, y) for y in (0, top)]
    substrates = [canvas.tie("ptap", 0, width, y) for y in (lower, upper)]
    canvas.box("Metal1", STRAP_TRACK - 80, lower, STRAP_TRACK + 80, upper)

    # WORD-ROW WIRES
    # Both word-line tracks stay free of other Metal3 from edge to edge. The pieces themselves are drawn
    # only when asked for, because in the cell alone they are two floating nets, which the extraction's
    # renaming to schematic names refuses.
    if word_lines:
        for y in plan["word"]:
            canvas.box("Metal3", 0, y - 145, width, y + 145)
    miss = canvas.box("Metal3", min(miss_track - 145, width - 720), MISS_LINE - 100, width, MISS_LINE + 100)

    # PORTS
    canvas.pin("Metal3", "ML", match_line)
    canvas.pin("Metal2", "PREB", preb)
    canvas.pin("Metal3", "MISS", miss)
    for rail in wells:
        canvas.pin("Metal1", "VDD", rail)
    for rail in substrates:
        canvas.pin("Metal1", "VSS", rail)
    canvas.boundary(width, top)
    return canvas.cell
