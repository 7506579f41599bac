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
# The VSS strap takes an edge track, 0.105 um clear of the edge like the bit's own tracks, and PREB
# keeps its distance from the ML track.
STRAP_TRACK = 210
PREB_TRACK = STRAP_TRACK + 410
MISS_LINE = 1405  # Metal3, between the well's edge and the lower word line
GATE_CLEAR = 285  # from a diffusion's top to the first poly contact row, which also takes PREB's via pad
SENSE_ROW = 390  # from the first poly contact row to the sense gate's, both via pads clear
NMOS_CLEAR = 270  # from the sense gate's contact row to the sense NMOS's diffusion, via pad clear of its contacts
DRAIN_PAD = 155  # half height of the Metal1 under a drain's via
WORD_LINE_CLEAR = 355  # Metal3 kept this far from a word line's centre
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


def nmos_bottom(sizes=SIZES):
    """Lower diffusion edge of an NMOS between the substrate rails, clear of its gate bar and of the lower tie."""
    lower = rows(sizes)["substrate"][0]
    bar = lower + RAIL + POLY_ACTIV_SPACE + tech.POLY_WIDTH + POLY_ACTIV_SPACE
    return max(lower + TIE_PSD + PSD_GATE_SPACE, bar)


def stack(pmos_pad, nmos_pad):
    """Rows of the sense inverter's stack over a PMOS row of the given diffusion height."""
    bottom = pmos_bottom(300)
    first = bottom + pmos_pad + GATE_CLEAR
    sense = first + SENSE_ROW
    nmos = sense + NMOS_CLEAR
    return {"strip": bottom + pmos_pad // 2, "first": first, "sense": sense, "nmos": nmos,
            "nmos_strip": nmos + nmos_pad // 2, "nmos_top": nmos + nmos_pad}


def limits(sizes=SIZES):
    """Widest finger of each device kind that the rows leave room for.

    The sense NMOS stands over the PMOS row, below the lower substrate rail, so the two kinds share the
    height. Each gets the same part of it, and its channel keeps pSD.j to the rail's tie.
    """
    lower = rows(sizes)["substrate"][0]
    room = lower - TIE_PSD - PSD_GATE_SPACE - stack(0, 0)["nmos"]
    return {"pmos": room // 2 // tech.GRID * tech.GRID, "nmos": room // 2 // tech.GRID * tech.GRID}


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
    """Precharge, keeper and sense PMOS from left to right, on one diffusion row.

    Precharge and keeper face each other with their ML drains, and keeper and sense PMOS with their VDD
    sources. Neighbours share that contact where both diffusions have the same height there.
    """
    banks = {}
    bottom = pmos_bottom(300)
    for role, nets in (("precharge", ("VDD", "ML")), ("keeper", ("ML", "VDD")), ("sense_p", ("VDD", "MISS"))):
        fingers = [finger for _, finger in split(sizes[role][0], limit)]
        if banks:
            previous = list(banks.values())[-1]
            shared = previous.columns[-1][1] == nets[0] and previous.pad[1] == max(fingers[0], 300)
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
    # The row starts where the shared ML drain's via stack clears the PREB track, and where NWell that rises
    # above the bit's well rows keeps NW.d to a neighbour's NMOS.
    trial = pmos_row(canvas, sizes, room["pmos"], 0, draw=False)
    left = max(PSD_SPACE // 2 + PSD_SIDE,
               PREB_TRACK + 100 + METAL2_SPACE + VIA2_PAD - trial["keeper"].nets("ML")[0],
               PREB_TRACK + 100 + METAL2_SPACE + 100 - min(trial["precharge"].nets("ML")))
    if max(bank.top for bank in trial.values()) + tech.NWELL_ENCLOSURE > plan["well"]:
        left = max(left, 2 * tech.NWELL_ENCLOSURE)
    banks = pmos_row(canvas, sizes, room["pmos"], left)
    precharge, keeper, sense_p = banks["precharge"], banks["keeper"], banks["sense_p"]
    pmos = list(banks.values())
    nmos_fingers = [finger for _, finger in split(sizes["sense_n"][0], room["nmos"])]
    level = stack(max(bank.top - bank.bottom for bank in pmos), max(max(nmos_fingers), 300))
    strip, first_row, sense_row = level["strip"], level["first"], level["sense"]

    # PMOS GATES
    # Precharge and keeper take their contacts on the first row. The sense PMOS's gate runs up into the
    # sense NMOS's, and the pair takes ML on the next row, beside its first gate.
    for bank, gate in ((precharge, precharge.gates[0]), (keeper, keeper.gates[-1])):
        if len(bank.gates) > 1:
            gate_bar(canvas, bank, bank.top + POLY_ACTIV_SPACE, bank.top + POLY_ACTIV_SPACE + tech.POLY_WIDTH)
        canvas.vertical("GatPoly", gate, bank.top + POLY_ACTIV_SPACE, first_row, POLY_PAD)
        canvas.poly_contact(gate, first_row)
    if len(sense_p.gates) > 1:
        gate_bar(canvas, sense_p, sense_p.top + POLY_ACTIV_SPACE, sense_p.top + POLY_ACTIV_SPACE + tech.POLY_WIDTH)

    # PMOS SUPPLY AND DRAINS
    for bank in pmos:
        for x in bank.nets("VDD"):
            canvas.box("Metal1", x - 80, 0, x + 80, strip)
    match_track = keeper.nets("ML")[0]
    drains(canvas, sorted(set(precharge.nets("ML") + keeper.nets("ML"))), strip)

    # SENSE NMOS
    # It stands over the sense PMOS with its first gate on the same column, so one poly line joins the
    # two gates. Its sources reach the lower substrate rail straight up.
    gate = sense_p.gates[0]
    trial = place(canvas, "nmos", sizes["sense_n"], 0, level["nmos"], ("VSS", "MISS"), room["nmos"], draw=False)
    sense_n = place(canvas, "nmos", sizes["sense_n"], gate - trial.gates[0], level["nmos"], ("VSS", "MISS"),
                    room["nmos"])
    gate_bar(canvas, sense_n, sense_n.top + POLY_ACTIV_SPACE, sense_n.top + POLY_ACTIV_SPACE + tech.POLY_WIDTH)
    canvas.vertical("GatPoly", gate, sense_p.top, sense_n.bottom)
    for x in sense_n.nets("VSS"):
        canvas.box("Metal1", x - 80, level["nmos_strip"], x + 80, lower)
    miss_track = max(sense_p.nets("MISS") + sense_n.nets("MISS"))

    # MATCH LINE
    # ML leaves the shared drain on Metal2 and turns along the sense row to the sense gates' contact. It
    # climbs to its Metal3 line over the keeper's gate, where no metal lies below it above the sense row,
    # so it runs beside the PREB track and over the sense NMOS's source only as far as it must. The
    # gates' contact sits over the column of the sense pair's first contacts, where neither device has
    # metal between the rows.
    column = sense_p.columns[0][0]
    climb = keeper.gates[-1]
    canvas.poly_contact(column, sense_row, pad_right=gate + tech.POLY_WIDTH // 2)
    canvas.via1(column, sense_row)
    canvas.box("Metal1", column - 235, sense_row - 105, column + 215, sense_row + 105)  # Metal1 minimum area
    canvas.vertical("Metal2", match_track, strip, sense_row + 100)
    canvas.box("Metal2", match_track - 100, sense_row - 100, column + 100, sense_row + 100)
    canvas.vertical("Metal2", climb, sense_row, match)
    canvas.via2(climb, match)
    match_line = canvas.box("Metal3", 0, match - 100, climb + 145, match + 100)

    # MISS
    drains(canvas, sense_p.nets("MISS"), strip, miss_track)
    drains(canvas, sense_n.nets("MISS"), level["nmos_strip"], miss_track)
    canvas.vertical("Metal2", miss_track, strip, level["nmos_strip"])
    canvas.box("Metal1", keeper.gates[-1], first_row - 80, miss_track + 80, first_row + 80)
    canvas.box("Metal1", miss_track - 80, strip, miss_track + 80, first_row + 80)  # keeper gate to the drain's pad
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
    # A Metal1 strap on the right edge track joins the two VSS rails, away from PREB and ML. The two VDD rails are left to the level
    # above, as in the bit, because a Metal2 strap beside the PREB track would add 1 fF to PREB.
    wells = [canvas.tie("ntap", 0, width, y) for y in (0, top)]
    substrates = [canvas.tie("ptap", 0, width, y) for y in (lower, upper)]
    canvas.box("Metal1", width - STRAP_TRACK - 80, lower, width - STRAP_TRACK + 80, upper)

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
