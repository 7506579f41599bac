import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
VIEWS = ("tincup_bit", "tincup_ringtile")
PNG = b"\x89PNG\r\n\x1a\n"


def render(gds, out):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz", "-r", str(ROOT / "scripts" / "render.py"), "-rd", f"gds={gds}", "-rd", f"out={out}"]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_every_view_is_written(tmp_path):
    missing = [name for name in VIEWS if not (BUILT / f"{name}.gds").is_file()]
    assert not missing, f"no built layout of {', '.join(missing)}; run make gds first"

    result = render(BUILT, tmp_path)
    assert result.returncode == 0, result.stderr
    for name in VIEWS:
        data = (tmp_path / f"{name}.png").read_bytes()
        assert data.startswith(PNG) and len(data) > 1000, f"{name}.png is empty or no PNG"
        assert b"tEXtSoftware\0scripts/render.py" in data


def test_a_missing_layout_fails(tmp_path):
    result = render(tmp_path / "nothing", tmp_path / "out")
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert not list((tmp_path / "out").glob("*.png"))


def test_a_layout_without_its_cell_fails(tmp_path):
    for name in VIEWS:
        layout = db.Layout()
        layout.create_cell("other")
        layout.write(str(tmp_path / f"{name}.gds"))

    result = render(tmp_path, tmp_path / "out")
    assert result.returncode != 0
    assert "has no cell tincup_bit" in result.stderr
