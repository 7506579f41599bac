TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
GRID = 5

# GDS LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# DESIGN RULES
POLY_WIDTH = 130
CONT = 160
CONT_SPACE = 180
CONT_ACTIV_ENCLOSURE = 70
CONT_POLY_ENCLOSURE = 70
METAL1_WIDTH = 160
METAL1_SPACE = 180
METAL1_END = 50
VIA = 190
VIA_END = 50
METAL_WIDTH = 200
NWELL_ENCLOSURE = 310
NWELL_TAP_ENCLOSURE = 240

# DEVICES
MIN_WIDTH = 150
MIN_LENGTH = 130
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def check_technology(name):
    if name != TECHNOLOGY:
        raise ValueError(f"unknown technology '{name}': the generators draw only for {TECHNOLOGY}")


def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return GRID * round(value / GRID)
