"""The bit column's pitch and its vertical Metal2 tracks, shared by every bit-column cell."""

# VERTICAL METAL2 TRACKS, FROM THE COLUMN'S CENTRE (nm)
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

# Search lines sit 460 nm from their neighbours, 50 nm more than the Metal2 minimum pitch.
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
}


def track(name):
    return CENTRE + TRACKS[name]
