# Run under klayout -zz: places one transistor and prints its geometry as JSON.
import json
import os
import sys

sys.path.insert(0, os.getcwd())

from tincup import draw  # noqa: E402

canvas = draw.Canvas(draw.new_layout(), "probe")
device = canvas.mos(kind, width, "0.13u", 1000, 1000, int(fingers))  # noqa: F821 (given with -rd)
print(json.dumps({"gates": device.gates, "contacts": device.contacts, "width": device.width}))
