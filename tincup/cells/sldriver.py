from .. import tech
from ..draw import Canvas
from ..floorplan import CENTRE, COLUMN_WIDTH, SEARCH_LAYER, SIZES, search, track

NAME = "tincup_sldriver"

FINGERS = 2  # of each output device

# Metal2 lines of the driver, one Metal2 space inside the bit-line tracks
MASK_LINE = track("BL2B") + tech.METAL_WIDTH + 210
KEY_LINE = track("BL1B") - tech.METAL_WIDTH - 210

# Metal1 jogs around the input inverters' gate contacts, at the column's edges
LEFT_JOG = 250
RIGHT_JOG = COLUMN_WIDTH - 250

# Spacings of the rows in the routing channels (nm)
CONTACT_CLEAR = 285  # a via pad over the contacts of the row below
WIRE_PITCH = 340  # two Metal1 wires that overlap in x
VIA_PITCH = 365  # a Metal1 wire and a via pad that overlap in x
STACKED_VIAS = 500  # two via pads on one Metal2 line, whose ends are then the Metal2 space apart
POLY_CLEAR = 480  # poly pads on two gates that overlap in x
VIA2_CLEAR = 600  # a Via2 pad above the end of a Metal2 line beside it


def pad(width):
    """Height of a device's diffusion in its row: the kit's contact pads are 0.3 um even on a narrower device."""
    return max(width, 300)


def finger(sizes, role):
    width, length = sizes[role]
    if width % (FINGERS * tech.GRID):
        raise ValueError(f"{role} width {width / 1000:g}u does not split into {FINGERS} fingers on the "
                         f"{tech.GRID} nm grid")
    return width // FINGERS, length


def poly_reach(canvas, kind, size):
    """How far a device's gate poly reaches out of its diffusion row."""
    variant, width, _ = canvas.variant(kind, *size)
    return (variant.bbox_per_layer(canvas.layer("GatPoly")).height() - pad(width)) // 2


def contact_offsets(canvas, kind, size, fingers):
    """Heights of a device's diffusion contacts above its centre line."""
    variant, width, _ = canvas.variant(kind, *size, fingers)
    return sorted({shape.bbox().center().y - pad(width) // 2 for shape in variant.shapes(canvas.layer("Cont")).each()})


class OuterRow:
    """An output inverter for each search line, with an input inverter at each end.

    The contacts are, left to right: inverter output, source, SLB, source, SL, source, inverter output. The input
    inverters share a source contact with the output devices, so they are centred on the output devices' contact
    that is nearest the row's centre line.
    """

    def __init__(self, canvas, kind, sizes, suffix):
        self.canvas, self.kind = canvas, kind
        self.out, self.inverter = finger(sizes, f"driver_{suffix}"), sizes[f"inverter_{suffix}"]
        if min(self.out[0], self.inverter[0]) >= 300 and self.out[0] != self.inverter[0]:
            # A device's gate stands 0.04 um from the diffusion of a wider neighbour that shares its contact
            # (Gat.d) unless one of the two is narrower than the kit's 0.3 um contact pad.
            raise ValueError(f"the {kind.upper()} input inverter ({self.inverter[0] / 1000:g}u) and output finger "
                             f"({self.out[0] / 1000:g}u) share a contact, so they must be equally wide or one "
                             "of them under 0.3u")
        self.offset = min(contact_offsets(canvas, kind, self.out, FINGERS), key=abs)
        half_out, half_inverter = pad(self.out[0]) // 2, pad(self.inverter[0]) // 2
        self.below = max(half_out, half_inverter - self.offset)  # diffusion below the centre line
        self.above = max(half_out, half_inverter + self.offset)

    def place(self, y):
        canvas, kind, out, inverter = self.canvas, self.kind, self.out, self.inverter
        out_pitch, inverter_pitch = canvas.pitch(kind, *out), canvas.pitch(kind, *inverter)
        left, right = CENTRE - 4 * out_pitch, CENTRE + 4 * out_pitch
        self.inverter_y = y + self.offset
        self.devices = [canvas.mos(kind, *inverter, left - inverter_pitch, self.inverter_y),
                        canvas.mos(kind, *out, left + out_pitch, y, FINGERS),
                        canvas.mos(kind, *out, CENTRE + out_pitch, y, FINGERS),
                        canvas.mos(kind, *inverter, right + inverter_pitch, self.inverter_y)]
        self.top = y + self.above
        self.inverter_half = 130 if inverter[0] < 300 else inverter[0] // 2  # of the inverters' contact Metal1

        contacts = sorted({x for device in self.devices for x in device.contacts})
        gates = [x for device in self.devices for x in device.gates]
        self.mask_out, self.sources, self.slb, self.sl, self.key_out = (
            contacts[0], contacts[1::2], contacts[2], contacts[4], contacts[6])
        self.mask, self.comp, self.true, self.key = gates[0], gates[1:3], gates[3:5], gates[5]


class NandRow:
    """Both NAND3s in one strip of six single devices that share the centre contact.

    Gates, left to right: SMB SKB EVAL of the complement line, then EVAL SMB SK of the true line.
    """

    def __init__(self, canvas, kind, y, size):
        pitch = canvas.pitch(kind, *size)
        self.devices = [canvas.mos(kind, *size, CENTRE + pitch * (2 * index - 5), y) for index in range(6)]
        self.contacts = sorted({x for device in self.devices for x in device.contacts})
        self.gates = [device.gate for device in self.devices]
        self.y = y


def build(layout, sizes=SIZES, name=NAME):
    canvas = Canvas(layout, name)
    width = COLUMN_WIDTH
    half_via = tech.VIA // 2 + tech.VIA_END

    def m1(x0, y0, x1, y1):
        """A straight Metal1 wire between two points, with square ends."""
        return canvas.box("Metal1", min(x0, x1) - 80, min(y0, y1) - 80, max(x0, x1) + 80, max(y0, y1) + 80)

    def poly(x0, y0, x1, y1):
        return canvas.box("GatPoly", min(x0, x1) - 65, min(y0, y1) - 65, max(x0, x1) + 65, max(y0, y1) + 65)

    # ROWS (heights from the substrate rail)
    # Outer rows: output and input inverters. NAND rows face each other across the well edge.
    low, high = OuterRow(canvas, "nmos", sizes, "n"), OuterRow(canvas, "pmos", sizes, "p")
    nand_n, nand_p = pad(sizes["nand_n"][0]), pad(sizes["nand_p"][0])

    y_low = 480 + low.below  # NMOS gates 0.3 um from the substrate tie's pSD
    low_top = y_low + low.above
    sm_level = low_top + CONTACT_CLEAR  # input gate contacts and the key pin's via
    smb_level = sm_level + STACKED_VIAS  # SMB into its NAND gate, SKB onto its Metal2 line
    out_level = smb_level + VIA_PITCH  # NAND outputs to the output NMOS gates
    nand_n_bottom = out_level + 150 + 180 + poly_reach(canvas, "nmos", sizes["nand_n"])  # pads under the gates
    nand_n_top = nand_n_bottom + nand_n
    skb_level = nand_n_top + CONTACT_CLEAR  # SKB into the complement NAND
    gap_level = skb_level + VIA_PITCH  # EVAL and the NAND outputs between the strips
    nand_p_bottom = max(nand_n_top + 2 * tech.NWELL_ENCLOSURE, gap_level + CONTACT_CLEAR)
    nand_p_top = nand_p_bottom + nand_p
    bar_level = nand_p_top + 260  # NAND PMOS supply
    comp_level = bar_level + WIRE_PITCH  # complement NAND to the output PMOS gates
    link_level = comp_level + WIRE_PITCH  # SMB across the column
    mask_level = true_level = link_level + POLY_CLEAR
    key_level = true_level + VIA_PITCH
    y_high = key_level + CONTACT_CLEAR + high.below

    low.place(y_low)
    high.place(y_high)
    nand_n_row = NandRow(canvas, "nmos", nand_n_bottom + nand_n // 2, sizes["nand_n"])
    nand_p_row = NandRow(canvas, "pmos", nand_p_bottom + nand_p // 2, sizes["nand_p"])
    height = tech.snap(high.top + 480)  # the PMOS pSD clear of the well tie (pSD.d1, Cnt.g1)
    n_contacts, n_gates = nand_n_row.contacts, nand_n_row.gates
    p_contacts, p_gates = nand_p_row.contacts, nand_p_row.gates

    # SUPPLIES
    substrate = canvas.tie("ptap", 0, width, 0)
    well = canvas.tie("ntap", 0, width, height)
    for x in low.sources:
        canvas.box("Metal1", x - 80, 0, x + 80, y_low)
    for x in high.sources:
        canvas.box("Metal1", x - 80, y_high, x + 80, height)
    canvas.box("Metal1", CENTRE - 80, y_low, CENTRE + 80, nand_n_bottom + nand_n // 2)  # NAND NMOS to the rail
    canvas.box("NWell", min(0, p_contacts[0] - 150 - tech.NWELL_ENCLOSURE), nand_p_bottom - tech.NWELL_ENCLOSURE,
               max(width, p_contacts[-1] + 150 + tech.NWELL_ENCLOSURE), height + 150 + tech.NWELL_TAP_ENCLOSURE)

    # The NAND PMOS sources meet in a bar over their strip, which climbs to the rail on Metal2, so that the
    # channel above the bar stays open for Metal1 across the column.
    for x in p_contacts[1::2]:
        canvas.box("Metal1", x - 80, nand_p_top - 30, x + 80, bar_level)
    m1(p_contacts[1], bar_level, p_contacts[5], bar_level)
    canvas.via1(CENTRE, bar_level)
    canvas.via1(CENTRE, height - half_via)
    canvas.vertical("Metal2", CENTRE, bar_level - half_via, height)

    # Metal1 minimum area on the stacks' inner nodes
    inner = max(160, -(-90000 // nand_n) // 10 * 10 + 20)
    for x in (n_contacts[1], n_contacts[2], n_contacts[4], n_contacts[5]):
        canvas.centred("Metal1", x, nand_n_row.y, inner, nand_n)

    # NAND GATES ACROSS THE WELL EDGE
    # The two strips can have different pitches, so each gate jogs in the gap.
    for index in (0, 4, 5):
        x_n, x_p = n_gates[index], p_gates[index]
        poly(x_n, nand_n_row.devices[index].poly[1] - 30, x_n, gap_level)
        poly(x_n, gap_level, x_p, gap_level)
        poly(x_p, gap_level, x_p, nand_p_row.devices[index].poly[0] + 30)

    # EVAL
    # Both EVAL gates sit next to the centre ground contact and share one contact on a bar under the Metal3
    # line. The bar is as tall as the contact's poly pad, which leaves no notch beside the pad.
    canvas.box("GatPoly", min(n_gates[2], p_gates[2]) - 65, gap_level - 150, max(n_gates[3], p_gates[3]) + 65,
               gap_level + 150)
    for index in (2, 3):
        poly(n_gates[index], nand_n_row.devices[index].poly[1] - 30, n_gates[index], gap_level)
        poly(p_gates[index], gap_level, p_gates[index], nand_p_row.devices[index].poly[0] + 30)
    canvas.poly_contact(CENTRE, gap_level)
    canvas.centred("Metal1", CENTRE, gap_level, 440, 210)  # Metal1 minimum area
    canvas.via1(CENTRE, gap_level)
    canvas.via2(CENTRE, gap_level)
    evaluate = canvas.box("Metal3", 0, gap_level - 100, width, gap_level + 100)

    # NAND OUTPUTS ACROSS THE GAP
    for n_x, p_xs in ((n_contacts[0], p_contacts[0:3:2]), (n_contacts[6], p_contacts[4:7:2])):
        m1(n_x, nand_n_top - 30, n_x, gap_level)
        m1(min(n_x, *p_xs), gap_level, max(n_x, *p_xs), gap_level)
        for x in p_xs:
            m1(x, gap_level, x, nand_p_bottom + 30)

    # KEY
    # One poly line carries SK from the low row's key inverter through the true NAND's last gate on to the high
    # row's key inverter. The key pin climbs the key line to a contact on it.
    sk_x = tech.snap((low.key + n_gates[5]) / 2)
    poly(low.key, low.devices[3].poly[1] - 30, low.key, sm_level)
    poly(n_gates[5], sm_level, n_gates[5], nand_n_row.devices[5].poly[0] + 30)
    canvas.poly_contact(sk_x, sm_level)
    m1(KEY_LINE, sm_level, sk_x, sm_level)
    canvas.via1(KEY_LINE, sm_level)
    key_pin = canvas.vertical("Metal2", KEY_LINE, 0, sm_level + half_via)
    poly(p_gates[5], nand_p_row.devices[5].poly[1] - 30, p_gates[5], link_level)
    poly(p_gates[5], link_level, high.key, link_level)
    poly(high.key, link_level, high.key, high.devices[3].poly[0] + 30)

    # KEY COMPLEMENT
    # SKB leaves both key inverters at the right end for the rest of the key line, low row around the key
    # contact at the column's edge, and enters the complement NAND's middle gate from the gap.
    canvas.box("Metal1", low.key_out - 80, low.inverter_y - low.inverter_half, RIGHT_JOG + 80,
               low.inverter_y + low.inverter_half)
    m1(RIGHT_JOG, low.inverter_y, RIGHT_JOG, smb_level)
    m1(RIGHT_JOG, smb_level, KEY_LINE, smb_level)
    canvas.via1(KEY_LINE, smb_level)
    m1(high.key_out, high.inverter_y, high.key_out, key_level)
    m1(high.key_out, key_level, KEY_LINE, key_level)
    canvas.via1(KEY_LINE, key_level)
    canvas.vertical("Metal2", KEY_LINE, smb_level - half_via, key_level + half_via)
    skb_x = tech.snap((n_gates[1] + p_gates[1]) / 2)
    poly(n_gates[1], nand_n_row.devices[1].poly[1] - 30, n_gates[1], skb_level)
    poly(p_gates[1], skb_level, p_gates[1], nand_p_row.devices[1].poly[0] + 30)
    canvas.poly_contact(skb_x, skb_level)
    m1(skb_x, skb_level, KEY_LINE, skb_level)
    canvas.via1(KEY_LINE, skb_level)

    # MASK
    poly(low.mask, low.devices[0].poly[1] - 30, low.mask, sm_level)
    canvas.poly_contact(low.mask, sm_level)
    m1(low.mask, sm_level, MASK_LINE, sm_level)
    canvas.via1(MASK_LINE, sm_level)
    poly(high.mask, mask_level, high.mask, high.devices[0].poly[0] + 30)
    canvas.poly_contact(high.mask, mask_level)
    m1(high.mask, mask_level, MASK_LINE, mask_level)
    canvas.via1(MASK_LINE, mask_level)
    mask_pin = canvas.vertical("Metal2", MASK_LINE, 0, mask_level + half_via)

    # MASK COMPLEMENT
    # SMB leaves both mask inverters at the left end around the mask contacts at the column's edge. The low
    # row's enters the complement NAND's first gate, whose poly carries it through both strips, and the high
    # row's runs across the column to the true NAND's middle gate.
    canvas.box("Metal1", LEFT_JOG - 80, low.inverter_y - low.inverter_half, low.mask_out + 80,
               low.inverter_y + low.inverter_half)
    m1(LEFT_JOG, low.inverter_y, LEFT_JOG, smb_level)
    m1(LEFT_JOG, smb_level, n_gates[0], smb_level)
    canvas.poly_contact(n_gates[0], smb_level)
    poly(n_gates[0], smb_level, n_gates[0], nand_n_row.devices[0].poly[0] + 30)
    canvas.box("Metal1", LEFT_JOG - 80, high.inverter_y - high.inverter_half, high.mask_out + 80,
               high.inverter_y + high.inverter_half)
    m1(LEFT_JOG, high.inverter_y, LEFT_JOG, link_level)
    m1(LEFT_JOG, link_level, p_gates[4], link_level)
    for index in (0, 4):
        poly(p_gates[index], nand_p_row.devices[index].poly[1] - 30, p_gates[index], link_level)
        canvas.poly_contact(p_gates[index], link_level)

    # NAND OUTPUTS TO THE OUTPUT INVERTERS
    # Each output device's two gates meet in a poly bar with one contact over the device's drain.
    def gate_pair(gates, drain, level, device, towards):
        canvas.box("GatPoly", gates[0] - 65, level - 150, gates[1] + 65, level + 150)
        for x in gates:
            poly(x, level, x, device.poly[towards])
        canvas.poly_contact(drain, level)

    gate_pair(low.comp, low.slb, out_level, low.devices[1], 1)
    m1(n_contacts[0], nand_n_bottom + 30, n_contacts[0], out_level)
    m1(n_contacts[0], out_level, low.slb, out_level)
    gate_pair(low.true, low.sl, out_level, low.devices[2], 1)
    m1(n_contacts[6], nand_n_bottom + 30, n_contacts[6], out_level)
    m1(n_contacts[6], out_level, low.sl, out_level)
    gate_pair(high.comp, high.slb, comp_level, high.devices[1], 0)
    m1(p_contacts[0], nand_p_top - 30, p_contacts[0], comp_level)
    m1(p_contacts[0], comp_level, high.slb, comp_level)
    gate_pair(high.true, high.sl, true_level, high.devices[2], 0)
    m1(p_contacts[6], nand_p_top - 30, p_contacts[6], true_level)
    m1(p_contacts[6], true_level, high.sl, true_level)

    # SEARCH LINES
    # Each pair of drains is joined on Metal2 from row to row, and climbs to the search layer over the high
    # row, clear of the ends of the mask and key lines.
    lines = {}
    climb = max(y_high, key_level + VIA2_CLEAR)
    for name, x_low, x_high in (("SLB", low.slb, high.slb), ("SL", low.sl, high.sl)):
        canvas.centred("Metal1", x_low, y_low, 320, pad(low.out[0]))  # Metal1 minimum area
        canvas.centred("Metal1", x_high, y_high, 320, pad(high.out[0]))
        if x_high != x_low:
            m1(x_high, y_high, x_low, y_high)
        canvas.via1(x_low, y_low, tall=True)
        canvas.via1(x_low, y_high, tall=True)
        canvas.vertical("Metal2", x_low, y_low - half_via, climb)
        canvas.via2(x_low, climb)
        target = search(name)
        canvas.box("Metal3", min(x_low, target) - 240, climb - 150, max(x_low, target) + 240, climb + 150)
        canvas.climb(target, climb, SEARCH_LAYER)
        lines[name] = canvas.vertical(SEARCH_LAYER, target, min(climb - 150, height - 720), height)  # minimum area

    # PORTS
    canvas.pin("Metal3", "EVAL", evaluate)
    canvas.pin("Metal2", "SK", key_pin)
    canvas.pin("Metal2", "SM", mask_pin)
    for name in ("SL", "SLB"):
        canvas.pin(SEARCH_LAYER, name, lines[name])
    canvas.pin("Metal1", "VDD", well)
    canvas.pin("Metal1", "VSS", substrate)
    canvas.boundary(width, height)
    return canvas.cell
