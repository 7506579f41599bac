import os
import subprocess
from pathlib import Path

import klayout.db as db

from tincup import tech

ROOT = Path(__file__).resolve().parents[1]


def klayout(script, *settings):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz", "-r", str(script)]
    for setting in settings:
        command += ["-rd", setting]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def build(folder, name, *settings):
    return klayout(ROOT / "scripts" / "build_gds.py", f"out={folder}", f"cells={name}", *settings)


def load(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def labels(layout, cell):
    found = []
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        for shape in cell.shapes(layout.layer(*tech.LAYERS[f"{name}.text"])).each(db.Shapes.STexts):
            found.append((shape.text.string, name, shape.text.trans.disp))
    return found
