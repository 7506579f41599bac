# VERTICAL METAL2 TRACKS, FROM THE COLUMN'S CENTRE (nm)
# The search lines use their Metal2 slots only for the via stacks down to their gates, and VGND
# runs on Metal2 only inside the bit.
TRACKS = {
    "BL1": -1890,
    "BL2B": -1430,
    "D1": -970,
    "SLB": -460,
    "VGND": 0,
    "SL": 460,
    "D2": 970,
    "BL1B": 1430,
    "BL2": 1890,
}

# SEARCH LINES ON METAL5
# They stand 2.4 um apart, and 1.84 um from the next column's, over the gaps between the
# storage-node and bit-line tracks. Metal4 is left empty but for the pads of their via stacks, so
# the lines sit far from the word-row nets, and their largest coupling is now to each other.
SEARCH_LAYER = "Metal5"
SEARCH = {"SLB": -1200, "SL": 1200}

COLUMN_WIDTH = 2 * 1890 + 460
CENTRE = COLUMN_WIDTH // 2

# The pull-down pair's gates stand this far either side of the centre, which leaves room for the
# cross-coupling contacts and for separate supply contacts on a one-finger pull-up pair.
INVERTER_GATE = 455

# SIZES (nm): width, length
SIZES = {
    "access": (150, 130),
    "pulldown": (200, 130),
    "pullup": (150, 130),
    "compare": (150, 130),

    # match-line periphery
    "precharge": (200, 130),
    "keeper": (150, 500),
    "sense_p": (150, 130),
    "sense_n": (150, 130),

    # footer
    "footer_main": (2000, 130),
    "footer_diode": (300, 130),
    "footer_retain": (300, 130),

    # search-line driver
    "driver_n": (300, 130),
    "driver_p": (300, 130),
    "nand_n": (150, 130),
    "nand_p": (150, 130),
    "inverter_n": (150, 130),
    "inverter_p": (150, 130),
}


def track(name):
    return CENTRE + TRACKS[name]


def search(name):
    return CENTRE + SEARCH[name]
