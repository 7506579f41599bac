from .. import tech
from ..draw import Canvas
from ..floorplan import CENTRE, COLUMN_WIDTH, INVERTER_GATE, SIZES, track

NAME = "tincup_store"

# Rows above the cell's lower edge (nm)
WORD_LINE = 435  # word-line contacts, clear of the substrate rail by one via pad
GROUND_LINE = 2000  # Metal3 VGND over the PMOS pair, far from the word line and the match line


def geometry(sizes=SIZES):
    """Heights of the rows, from the rules, for the given device sizes."""
    pulldown = max(sizes["pulldown"][0], sizes["access"][0], 300) // 2
    strip = WORD_LINE + 105 + tech.METAL1_SPACE + pulldown  # clear of the word-line via pad
    first = strip + pulldown + tech.METAL1_SPACE + 80  # cross-coupling contact on the D-side gate
    second = first + 80 + tech.METAL1_SPACE + 80 + 20  # on the DB-side gate, with the D jumper's via
    pullup = max(sizes["pullup"][0], 300) // 2
    pmos = second + 105 + tech.METAL1_SPACE + pullup
    height = pmos + pullup + 225 + 180 + 150
    return {"strip": strip, "first": first, "second": second, "pmos": pmos, "height": tech.snap(height)}


def build(layout, sizes=SIZES, name=NAME):
    canvas = Canvas(layout, name)
    rows = geometry(sizes)
    height, strip, pmos = rows["height"], rows["strip"], rows["pmos"]
    width = COLUMN_WIDTH

    # GATE COLUMNS
    left, right = CENTRE - INVERTER_GATE, CENTRE + INVERTER_GATE
    pitch = {role: canvas.pitch("nmos" if role != "pullup" else "pmos", *sizes[role]) for role in ("access", "pulldown", "pullup")}
    node, node_bar = left - pitch["pulldown"], right + pitch["pulldown"]
    shared = sizes["access"][0] < 300 or sizes["access"][0] == sizes["pulldown"][0]
    apart = 0 if shared else tech.CONT + tech.CONT_SPACE
    access, access_bar = node - apart - pitch["access"], node_bar + apart + pitch["access"]

    # NMOS STRIP
    devices = [
        canvas.mos("nmos", *sizes["access"], access, strip),
        canvas.mos("nmos", *sizes["pulldown"], left, strip),
        canvas.mos("nmos", *sizes["pulldown"], right, strip),
        canvas.mos("nmos", *sizes["access"], access_bar, strip),
    ]
    bit_line, bit_line_bar = devices[0].contacts[0], devices[3].contacts[1]
    ground_left, ground_right = devices[1].contacts[1], devices[2].contacts[0]
    half = max(sizes["pulldown"][0], 300) // 2
    if not shared:
        # A one-finger access device has its gate 40 nm from its contact's diffusion, too close to the wider
        # pull-down's diffusion (Gat.d), so the two get contacts of their own on a joined diffusion.
        narrow = max(sizes["access"][0], 300) // 2
        for inner, outer in ((node, devices[0].contacts[1]), (node_bar, devices[3].contacts[0])):
            canvas.box("Activ", min(inner, outer) - 150, strip - narrow, max(inner, outer) + 150, strip + narrow)
            canvas.box("Metal1", min(inner, outer) - 80, strip - narrow, max(inner, outer) + 80, strip + narrow)
    canvas.box("Activ", ground_left - 150, strip - half, ground_right + 150, strip + half)
    canvas.box("Metal1", ground_left - 80, strip - half, ground_right + 80, strip + half)

    # PMOS PAIR
    pullups = [canvas.mos("pmos", *sizes["pullup"], left, pmos), canvas.mos("pmos", *sizes["pullup"], right, pmos)]
    supply_left, supply_right = pullups[0].contacts[1], pullups[1].contacts[0]
    canvas.box("Activ", supply_left - 150, pmos - 150, supply_right + 150, pmos + 150)
    canvas.box("Metal1", supply_left - 80, pmos - 130, supply_right + 80, pmos + 130)
    canvas.box("NWell", 0, pmos - 150 - tech.NWELL_ENCLOSURE, width, height + 150 + tech.NWELL_TAP_ENCLOSURE)

    # GATES FROM NMOS TO PMOS
    for gate in (left, right):
        canvas.vertical("GatPoly", gate, devices[1].poly[1] - 10, pullups[0].poly[0] + 10)

    # STORAGE NODES
    node_pad = pullups[0].contacts[0]
    canvas.box("Metal1", node - 80, strip, node + 80, pmos)
    canvas.box("Metal1", min(node, node_pad) - 80, pmos - 130, max(node, node_pad) + 80, pmos)
    node_bar_pad = pullups[1].contacts[1]
    canvas.box("Metal1", node_bar - 80, strip, node_bar + 80, pmos)
    canvas.box("Metal1", min(node_bar, node_bar_pad) - 80, pmos - 130, max(node_bar, node_bar_pad) + 80, pmos)

    # CROSS-COUPLING
    first, second = rows["first"], rows["second"]
    contact = left + 135
    canvas.poly_contact(contact, first, pad_left=left - 65)
    canvas.box("Metal1", contact - 130, first - 80, node_bar + 80, first + 80)
    contact = right - 135
    canvas.poly_contact(contact, second, pad_right=right + 65)
    jumper = track("D1")
    canvas.box("Metal1", jumper, second - 80, contact + 130, second + 80)
    canvas.box("Metal1", jumper, second - 105, node + 80, second + 105)
    canvas.via1(jumper, second)
    canvas.vertical("Metal2", jumper, 0, second + 145)

    # WORD LINE
    word_line_via = track("D2")  # free in this half, which only the other half's jumper uses
    for gate, device in ((access, devices[0]), (access_bar, devices[3])):
        canvas.poly_contact(gate, WORD_LINE)
        canvas.vertical("GatPoly", gate, WORD_LINE, device.poly[0] + 10)
    canvas.box("Metal1", access - 130, WORD_LINE - 80, max(access_bar + 130, word_line_via + 145), WORD_LINE + 80)
    canvas.via1(word_line_via, WORD_LINE)
    canvas.via2(word_line_via, WORD_LINE)
    word_line = canvas.box("Metal3", 0, WORD_LINE - 145, width, WORD_LINE + 145)

    # BIT LINES
    for contact, name in ((bit_line, "BL1"), (bit_line_bar, "BL1B")):
        x = track(name)
        low, high = min(contact, x) - 80, max(contact, x) + 145
        canvas.box("Metal1", low, strip - 130, max(high, low + 350), strip + 130)  # Metal1 minimum area
        canvas.via1(x, strip)
    bit_lines = [canvas.vertical("Metal2", track(name), 0, height) for name in ("BL1", "BL1B")]

    # VIRTUAL GROUND
    # VGND climbs to its own Metal3 line and stops short of the well edge, so abutted words keep
    # their virtual grounds apart.
    canvas.via1(CENTRE, strip)
    canvas.vertical("Metal2", CENTRE, 0, GROUND_LINE + 240)
    canvas.via2(CENTRE, GROUND_LINE)
    ground = canvas.box("Metal3", 0, GROUND_LINE - 145, width, GROUND_LINE + 145)

    # SUPPLIES
    substrate = canvas.tie("ptap", 0, width, 0)
    well = canvas.tie("ntap", 0, width, height)
    canvas.box("Metal1", CENTRE - 100, pmos, CENTRE + 100, height)

    # PORTS
    canvas.pin("Metal2", "BL", bit_lines[0])
    canvas.pin("Metal2", "BLB", bit_lines[1])
    canvas.pin("Metal3", "WL", word_line)
    canvas.pin("Metal1", "D", (node - 80, strip + half, node + 80, first - 80))
    canvas.pin("Metal1", "DB", (node_bar - 80, first + 80, node_bar + 80, second - 80))
    canvas.pin("Metal1", "VDD", well)
    canvas.pin("Metal3", "VGND", ground)
    canvas.pin("Metal1", "VSS", substrate)
    canvas.boundary(width, height)
    return canvas.cell
