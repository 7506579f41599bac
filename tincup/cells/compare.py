from .. import tech
from ..draw import Canvas
from ..floorplan import CENTRE, COLUMN_WIDTH, SEARCH_LAYER, SIZES, search, track

NAME = "tincup_compare"

MATCH_LINE = 435  # match-line wire and via, clear of the lower substrate rail


def geometry(sizes=SIZES):
    half = max(sizes["compare"][0], 300) // 2
    strip = MATCH_LINE + 105 + tech.METAL1_SPACE + half
    gates = strip + half + tech.METAL1_SPACE + 155
    height = gates + 155 + tech.METAL1_SPACE + 150
    return {"strip": strip, "gates": gates, "height": tech.snap(height)}


def build(layout, sizes=SIZES, name=NAME):
    canvas = Canvas(layout, name)
    rows = geometry(sizes)
    strip, gates, height = rows["strip"], rows["gates"], rows["height"]
    width, size = COLUMN_WIDTH, sizes["compare"]
    half = max(size[0], 300) // 2

    # STRIP: ML | D1 | NA | SLB | VGND | SL | NB | D2 | ML
    names = ("D1", "SLB", "SL", "D2")
    pitch = canvas.pitch("nmos", *size)
    columns = (track("SLB") - 2 * pitch, track("SLB"), track("SL"), track("SL") + 2 * pitch)
    devices = [canvas.mos("nmos", *size, x, strip) for x in columns]
    ground_left, ground_right = devices[1].contacts[1], devices[2].contacts[0]
    canvas.box("Activ", ground_left - 150, strip - half, ground_right + 150, strip + half)
    canvas.box("Metal1", ground_left - 80, strip - half, ground_right + 80, strip + half)
    canvas.via1(CENTRE, strip)
    for device in (devices[0], devices[3]):
        inner = device.contacts[1] if device is devices[0] else device.contacts[0]
        canvas.centred("Metal1", inner, strip, 320, 2 * half)  # the Metal1 minimum area on the stack's middle node
    ground = canvas.vertical("Metal2", CENTRE, 0, height)

    # GATE CONTACTS
    metal = {}
    for device, name in zip(devices, names):
        canvas.poly_contact(device.gate, gates)
        canvas.vertical("GatPoly", device.gate, device.poly[1] - 10, gates)
        via = track(name)
        canvas.box("Metal1", min(device.gate, via) - 150, gates - 155, max(device.gate, via) + 150, gates + 155)  # Metal1 minimum area
        canvas.via1(via, gates)
    metal["D1"] = canvas.vertical("Metal2", track("D1"), gates - 145, height, 250)  # wide enough for the Metal2 minimum area
    metal["D2"] = canvas.vertical("Metal2", track("D2"), 0, gates + 145)

    # SEARCH LINES
    for name in ("SLB", "SL"):
        low, high = sorted((track(name), search(name)))
        canvas.via2(track(name), gates)
        canvas.box("Metal3", low - 240, gates - 150, high + 240, gates + 150)
        canvas.climb(search(name), gates, SEARCH_LAYER)
        metal[name] = canvas.vertical(SEARCH_LAYER, search(name), 0, height)

    # MATCH LINE
    # Each end of the stack climbs to Metal3 on its own side, where the search lines' Metal2 slots are
    # free below the gate row, so no Metal1 runs the length of the substrate rail.
    ends = devices[0].contacts[0], devices[3].contacts[1]
    vias = track("D1"), track("SL")
    for x, via in zip(ends, vias):
        canvas.box("Metal1", x - 80, MATCH_LINE, x + 80, strip)
        canvas.box("Metal1", min(x - 80, via - 145), MATCH_LINE - 105, max(x + 80, via + 145), MATCH_LINE + 105)
        canvas.via1(via, MATCH_LINE)
        canvas.via2(via, MATCH_LINE)
    match_line = canvas.box("Metal3", 0, MATCH_LINE - 100, width, MATCH_LINE + 100)  # minimum width, for the least load

    # SUBSTRATE TIES
    lower = canvas.tie("ptap", 0, width, 0)
    canvas.tie("ptap", 0, width, height)

    # PORTS
    canvas.pin("Metal3", "ML", match_line)
    for name in ("SL", "SLB"):
        canvas.pin(SEARCH_LAYER, name, metal[name])
    for name in ("D1", "D2"):
        canvas.pin("Metal2", name, metal[name])
    canvas.pin("Metal2", "VGND", ground)
    canvas.pin("Metal1", "VSS", lower)
    canvas.boundary(width, height)
    return canvas.cell
