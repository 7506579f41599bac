import dataclasses
import re

from . import tech

try:
    import pya as db
except ImportError:
    import klayout.db as db


def nm(value):
    """A length given as '0.3u', '300n', 0.3 (um) or 300 (nm, int) in whole nm."""
    if isinstance(value, str):
        match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([un]?)m?\s*", value)
        if not match:
            raise ValueError(f"cannot read '{value}' as a length")
        number, unit = float(match[1]), match[2] or "u"
        return round(number * (1000 if unit == "u" else 1))
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"cannot read {value!r} as a length")
    return round(value * 1000) if isinstance(value, float) else value


def micron(value):
    return f"{value / 1000:g}u"


@dataclasses.dataclass
class Device:
    """A placed kit transistor, with the centres of its gate and diffusion contacts in the parent's nm."""

    kind: str
    width: int  # of one finger
    length: int
    gates: list
    contacts: list
    poly: tuple  # bottom and top of the gate poly

    @property
    def gate(self):
        return self.gates[0]


class Canvas:
    """One cell of a layout, drawn in nm on the kit's layers."""

    def __init__(self, layout, name):
        tech.check_technology(layout.technology_name)
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*tech.LAYERS[name])

    # SHAPES
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((tech.snap(x0), tech.snap(x1)))
        y0, y1 = sorted((tech.snap(y0), tech.snap(y1)))
        if x0 == x1 or y0 == y1:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        self.cell.shapes(self.layer(layer)).insert(db.Box(x0, y0, x1, y1))
        return x0, y0, x1, y1

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def vertical(self, layer, x, y0, y1, width=None):
        width = width or self.wire_width(layer)
        return self.box(layer, x - width / 2, y0, x + width / 2, y1)

    @staticmethod
    def wire_width(layer):
        return {"Metal1": tech.METAL1_WIDTH, "GatPoly": tech.POLY_WIDTH}.get(layer, tech.METAL_WIDTH)

    def boundary(self, width, height):
        self.box("prBoundary", 0, 0, width, height)

    # DEVICES
    def variant(self, kind, width, length, fingers=1):
        """The kit's PCell variant, after the sizes are checked. The width is that of one finger."""
        if kind not in tech.MODELS:
            raise ValueError(f"unknown device kind '{kind}'")
        width, length = nm(width), nm(length)
        if width < tech.MIN_WIDTH or length < tech.MIN_LENGTH:
            raise ValueError(f"{kind} {micron(width)}/{micron(length)} is below the kit's minimum "
                             f"{micron(tech.MIN_WIDTH)}/{micron(tech.MIN_LENGTH)}")
        if width < 300 and width % 10:
            raise ValueError(f"{kind} width {micron(width)} under 0.3 um must be a multiple of 10 nm")
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise ValueError(f"cannot draw {fingers!r} fingers")
        params = {"model": tech.MODELS[kind], "w": micron(width * fingers), "ws": micron(width), "l": micron(length),
                  "ng": str(fingers), "m": "1"}
        variant = self.layout.create_cell(kind, tech.LIBRARY, params)
        if variant is None:
            raise RuntimeError(f"the kit's {tech.LIBRARY} library has no {kind} cell; is KLAYOUT_PATH set?")
        return variant, width, length

    def pitch(self, kind, width, length):
        """Distance from a one-finger device's gate centre to either diffusion contact's centre."""
        variant, _, _ = self.variant(kind, width, length)
        gate = variant.bbox_per_layer(self.layer("GatPoly")).center().x
        return max(abs(shape.bbox().center().x - gate) for shape in variant.shapes(self.layer("Cont")).each())

    def mos(self, kind, width, length, gate, centre, fingers=1):
        """A kit transistor with its first gate centred on x = gate and its diffusion centred on y = centre."""
        variant, width, length = self.variant(kind, width, length, fingers)
        pads = max(width, 300)
        gates = sorted({shape.bbox().center().x for shape in variant.shapes(self.layer("GatPoly")).each()})
        x, y = tech.snap(gate - gates[0]), tech.snap(centre - pads / 2)
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(x, y)))
        poly = variant.bbox_per_layer(self.layer("GatPoly"))
        contacts = sorted({shape.bbox().center().x + x for shape in variant.shapes(self.layer("Cont")).each()})
        return Device(kind, width, length, [g + x for g in gates], contacts, (poly.bottom + y, poly.top + y))

    # CONTACTS AND VIAS
    def poly_contact(self, x, y, pad_left=None, pad_right=None):
        """A contact on gate poly, with its poly pad and a Metal1 pad that has end caps left and right."""
        half = tech.CONT // 2
        enclosure = half + tech.CONT_POLY_ENCLOSURE
        self.box("GatPoly", pad_left if pad_left is not None else x - enclosure, y - enclosure,
                 pad_right if pad_right is not None else x + enclosure, y + enclosure)
        self.centred("Cont", x, y, tech.CONT, tech.CONT)
        return self.box("Metal1", x - half - tech.METAL1_END, y - half, x + half + tech.METAL1_END, y + half)

    def via1(self, x, y, tall=False):
        """Via1 with a Metal1 pad that has its end caps left and right (or above and below) and a vertical Metal2 pad."""
        half = tech.VIA // 2
        across, along = half + 10, half + tech.VIA_END
        self.centred("Via1", x, y, tech.VIA, tech.VIA)
        if tall:
            self.box("Metal1", x - across, y - along, x + across, y + along)
        else:
            self.box("Metal1", x - along, y - across, x + along, y + across)
        return self.box("Metal2", x - tech.METAL_WIDTH // 2, y - along, x + tech.METAL_WIDTH // 2, y + along)

    def via2(self, x, y):
        """Via2 on a Metal2 pad of the minimum area, under a horizontal Metal3 wire that the caller draws."""
        self.centred("Via2", x, y, tech.VIA, tech.VIA)
        return self.centred("Metal2", x, y, 300, 480)

    def via3(self, x, y):
        """Via3 on a Metal3 pad of the minimum area, under a vertical Metal4 wire that the caller draws."""
        self.centred("Via3", x, y, tech.VIA, tech.VIA)
        return self.centred("Metal3", x, y, 480, 300)

    def via4(self, x, y):
        """Via4 on a vertical Metal4 pad of the minimum area, under a vertical Metal5 wire that the caller draws."""
        self.centred("Via4", x, y, tech.VIA, tech.VIA)
        return self.centred("Metal4", x, y, 300, 480)

    def climb(self, x, y, top):
        """Via3, and Via4 stacked on it when `top` is Metal5, from a Metal3 pad up to a vertical wire on `top`."""
        if top not in ("Metal4", "Metal5"):
            raise ValueError(f"cannot climb from Metal3 to {top}")
        self.via3(x, y)
        if top == "Metal5":
            self.via4(x, y)

    # TIES
    def tie(self, kind, x0, x1, y):
        """A substrate (ptap) or well (ntap) tie strip centred on y, with a Metal1 rail that runs to both ends.

        The diffusion stops short of the ends by the implant or well enclosure, so that a tie ends cleanly
        at the cell's edge and its neighbour's tie stands at the diffusion spacing.
        """
        half = 150
        inset = {"ptap": 120, "ntap": tech.NWELL_TAP_ENCLOSURE}.get(kind)
        if inset is None:
            raise ValueError(f"unknown tie kind '{kind}'")
        self.box("Activ", x0 + inset, y - half, x1 - inset, y + half)
        pitch = tech.CONT + tech.CONT_SPACE + 20
        count = max(1, (x1 - x0 - 2 * inset - 2 * tech.CONT_ACTIV_ENCLOSURE + tech.CONT_SPACE + 20) // pitch)
        first = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            self.centred("Cont", first + index * pitch, y, tech.CONT, tech.CONT)
        if kind == "ptap":
            self.box("pSD", x0, y - half - 30, x1, y + half + 30)
        return self.box("Metal1", x0, y - half, x1, y + half)

    # PINS
    def pin(self, layer, name, box):
        """A port: the pin shape over the metal and a label at its centre, both in this cell."""
        x0, y0, x1, y1 = box
        self.box(f"{layer}.pin", x0, y0, x1, y1)
        text = db.Text(name, db.Trans(tech.snap((x0 + x1) / 2), tech.snap((y0 + y1) / 2)))
        self.cell.shapes(self.layer(f"{layer}.text")).insert(text)


def new_layout(technology=tech.TECHNOLOGY):
    tech.check_technology(technology)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = technology
    return layout
