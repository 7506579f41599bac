from .. import tech
from ..draw import Canvas
from ..floorplan import SIZES
from . import precharge, store
from .precharge import ACTIV_SPACE, METAL2_SPACE, SIDE_CONTACT, drains, gate_bar, place, split

NAME = "tincup_footer"

ROLES = ("footer_main", "footer_diode", "footer_retain")

# COLUMNS AND ROWS (nm)
GROUND_TRACK = 250  # Metal2 VGND, joins the two Metal3 lines
DEVICE_LEFT = 510  # keeps an INNER via pad Metal2 space from the VGND track
TRACK_PITCH = 410
GROUND_LINE_END = 600  # Metal3 minimum area
POLY_PAD = tech.CONT + 2 * tech.CONT_POLY_ENCLOSURE
VIA1_PAD = 145  # half length of a via1 pad along its wire
INNER_BAR = 520  # least span of the INNER Metal2 bar, for the Metal2 minimum area
GATE_LINE = 470  # least reach of the ACT Metal1 right of its poly contact, for the Metal1 minimum area
WELL_EDGE_SPACE = tech.NWELL_ENCLOSURE  # NW.d, from the well rows to an NMOS diffusion

# The diode and stacked-switch gates are contacted in a row below their diffusion. The row keeps
# its Metal1 clear of the INNER via pads and of the diffusion's own contact metal.
GATE_ROW_DROP = 265


def rows(sizes=SIZES):
    plan = precharge.rows(sizes)
    lower = plan["substrate"][0]
    ground = lower - store.GROUND_LINE
    plan["ground"] = (ground, plan["top"] - ground)
    plan["stack"] = (plan["well"] + WELL_EDGE_SPACE, lower - precharge.TIE_PSD - precharge.PSD_GATE_SPACE)
    return plan


def limits(sizes=SIZES):
    """Widest finger that the stack row (diode and stacked switch) and the main row leave room for."""
    plan = rows(sizes)
    low, high = plan["stack"]
    upper = plan["substrate"][1]
    main = upper - precharge.TIE_PSD - precharge.PSD_GATE_SPACE - precharge.nmos_bottom(sizes)
    return {"stack": high - low, "main": main}


def finger_limit(width, limit):
    """The finger width to split at: equal fingers where some count fits the grid, else the row's limit."""
    for count in range(-(-width // limit), width // tech.MIN_WIDTH + 1):
        if width % count == 0 and precharge.allowed(width // count):
            return width // count
    return limit


def fingers(role, sizes=SIZES):
    """Width of every drawn finger of a device.

    The schematic shows each finger as a device of its own, because the LVS run of KLayout-PEX does
    not combine parallel devices.
    """
    room = limits(sizes)[{"footer_main": "main"}.get(role, "stack")]
    width = sizes[role][0]
    return [finger for count, finger in split(width, finger_limit(width, room)) for _ in range(count)]


def ordered(nets, size, limit, last):
    """The two nets in the order that puts net last on the device's final contact."""
    count = split(size[0], limit)[-1][0]
    return nets if nets[count % 2] == last else nets[::-1]


def build(layout, sizes=SIZES, name=NAME, feed_through=False):
    missing = [role for role in ROLES if role not in sizes]
    if missing:
        raise ValueError(f"no size for {', '.join(missing)}")
    canvas = Canvas(layout, name)
    plan = rows(sizes)
    top, match = plan["top"], plan["match"]
    lower, upper = plan["substrate"]
    room = {role: finger_limit(sizes[role][0], limits(sizes)["main" if role == "footer_main" else "stack"])
            for role in ROLES}

    # STACK ROW (DIODE, THEN STACKED SWITCH)
    # The two share their INNER contact where the diffusions have one height there.
    pads = [max(finger, 300) for role in ("footer_diode", "footer_retain") for finger in fingers(role, sizes)]
    bottom = max(plan["stack"][0], plan["stack"][1] - max(pads))
    nets = ordered(("VGND", "INNER"), sizes["footer_diode"], room["footer_diode"], "INNER")
    diode = place(canvas, "nmos", sizes["footer_diode"], DEVICE_LEFT, bottom, nets, room["footer_diode"])
    first = max(fingers("footer_retain", sizes)[0], 300)
    if diode.pad[1] == first:
        left = diode.columns[-1][0] - 150
    else:
        left = diode.right + ACTIV_SPACE
    retain = place(canvas, "nmos", sizes["footer_retain"], left, bottom, ("INNER", "VSS"), room["footer_retain"])

    # STACK GATES
    row = tech.snap(bottom - GATE_ROW_DROP)
    for bank, gate in ((diode, diode.gates[0]), (retain, retain.gates[-1])):
        for finger in bank.gates:
            canvas.vertical("GatPoly", finger, row, bottom, bank.length)
        gate_bar(canvas, bank, row - POLY_PAD // 2, row + POLY_PAD // 2)
        canvas.poly_contact(gate, row)

    # VIRTUAL GROUND OF THE STACK ROW
    # The diode's drains and gate meet on Metal1 under the row, which then climbs to the VGND track.
    ground = diode.nets("VGND")
    for x in ground:
        canvas.box("Metal1", x - 80, row, x + 80, bottom + 150)
    canvas.box("Metal1", GROUND_TRACK, row - 80, max([x + 80 for x in ground] + [diode.gates[0] + 130]), row + 80)
    canvas.via1(GROUND_TRACK, row)

    # INNER AND THE STACKED SWITCH'S SOURCES
    inner = diode.nets("INNER") + retain.nets("INNER")
    if len(inner) > 1:
        drains(canvas, inner, bottom + 150, max(max(inner), min(inner) + INNER_BAR))
    for x in retain.nets("VSS"):
        canvas.box("Metal1", x - 80, bottom + 150, x + 80, lower)

    # MAIN SWITCH
    # Its last contact is a source, so the side gate contact keeps the Metal1 space to a strap.
    main_bottom = precharge.nmos_bottom(sizes)
    nets = ordered(("VGND", "VSS"), sizes["footer_main"], room["footer_main"], "VSS")
    main = place(canvas, "nmos", sizes["footer_main"], DEVICE_LEFT, main_bottom, nets, room["footer_main"])
    for x in main.nets("VSS"):
        canvas.box("Metal1", x - 80, lower, x + 80, upper)
    drains(canvas, main.nets("VGND"), main_bottom + 150, GROUND_TRACK)

    contact = main.right + SIDE_CONTACT
    bar = main_bottom - precharge.POLY_ACTIV_SPACE
    gate_bar(canvas, main, bar - tech.POLY_WIDTH, bar)
    canvas.box("GatPoly", main.gates[-1], bar - tech.POLY_WIDTH, contact, bar)
    canvas.poly_contact(contact, match)

    # CONTROL TRACKS
    metal2 = [x + 150 for x in inner + main.nets("VGND")]
    active_track = max(max(metal2) + METAL2_SPACE + 100, contact + VIA1_PAD - 130)  # clear of the last strap
    retain_track = active_track + TRACK_PITCH
    canvas.box("Metal1", contact - 130, match - 80, max(active_track + VIA1_PAD, contact + GATE_LINE), match + 80)
    canvas.via1(active_track, match)
    canvas.box("Metal1", retain.gates[-1], row - 80, retain_track, row + 80)
    canvas.via1(retain_track, row)
    retain_line = canvas.vertical("Metal2", retain_track, 0, top)
    active_line = canvas.vertical("Metal2", active_track, 0, top)

    # WIDTH
    # The right edge keeps every layer half its spacing from a neighbour's.
    edges = [bank.right + ACTIV_SPACE // 2 for bank in (diode, retain, main)]
    edges += [contact + POLY_PAD // 2 + 90, contact + GATE_LINE + tech.METAL1_SPACE // 2,
              retain_track + 100 + METAL2_SPACE // 2, retain_track + VIA1_PAD + tech.METAL1_SPACE // 2]
    width = 10 * -(-max(edges) // 10)

    # WELLS AND SUPPLIES
    # The main switch's source straps join the two VSS rails. The two VDD rails are left to the level
    # above, as in the bit and the precharge cell.
    extra = precharge.RAIL + tech.NWELL_TAP_ENCLOSURE
    canvas.box("NWell", 0, -extra, width, plan["well"])
    canvas.box("NWell", 0, top - plan["well"], width, top + extra)
    wells = [canvas.tie("ntap", 0, width, y) for y in (0, top)]
    substrates = [canvas.tie("ptap", 0, width, y) for y in (lower, upper)]

    # VIRTUAL GROUND
    lines = []
    for y in plan["ground"]:
        lines.append(canvas.box("Metal3", 0, y - 145, GROUND_LINE_END, y + 145))
        canvas.via2(GROUND_TRACK, y)
    canvas.vertical("Metal2", GROUND_TRACK, plan["ground"][0] - 240, plan["ground"][1] + 240)

    # WORD-ROW WIRES
    # The match line and both word lines pass over the cell on tracks that no other Metal3 comes near.
    # They are drawn only for the word tiler, because in the cell alone they are floating nets, which
    # the extraction's renaming to schematic names refuses.
    if feed_through:
        for y in plan["word"]:
            canvas.box("Metal3", 0, y - 145, width, y + 145)
        canvas.box("Metal3", 0, match - 100, width, match + 100)

    # PORTS
    for line in lines:
        canvas.pin("Metal3", "VGND", line)
    canvas.pin("Metal2", "ACT", active_line)
    canvas.pin("Metal2", "RET", retain_line)
    for rail in wells:
        canvas.pin("Metal1", "VDD", rail)
    for rail in substrates:
        canvas.pin("Metal1", "VSS", rail)
    canvas.boundary(width, top)
    return canvas.cell
