import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "encoding.spice"
VDD = 1.2
RAIL_TOLERANCE = 0.1 * VDD

# ENCODINGS
STORED = {"0": (0, 1), "1": (1, 0), "x": (0, 0), "invalid": (1, 1)}  # D1, D2
KEYS = {"0": (0, 1), "1": (1, 0), "masked": (0, 0)}  # SL, SLB
CASES = [(stored, key) for stored in STORED for key in KEYS]
NODES = ["ml", "sl", "slb", "d1", "d1b", "d2", "d2b"]

LINE = re.compile(r"^encoding\.(\w+) = (.*)$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def case_name(stored, key):
    return f"s{stored}_k{key}"


def expect_match(stored, key):
    return key == "masked" or stored == "x" or stored == key


def expected_names():
    return [f"{node}_{case_name(stored, key)}" for stored, key in CASES for node in NODES]


# OUTPUT PARSING
def parse(output, names):
    """Return {name: value} from the encoding lines of an ngspice log; raise on a bad or missing line."""
    values = {}
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("encoding."):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"cannot read {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"cannot read {text!r} as a number in {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite in {line!r}")
        if name in values:
            raise ValueError(f"{name} is printed twice")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no line for {', '.join(missing)}")
    return values


# SIMULATION
def simulate(folder, netlist):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(pdk / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / "encoding.cir"
    deck.write_text("\n".join([
        "encoding truth table",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {netlist}",
        f".include {BENCH}",
        ".end",
    ]) + "\n")

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # ngspice exits 0 after an error in the control block, so its messages count as well.
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice exit {result.returncode}: {'; '.join(errors[:5])}")
    return result.stdout


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("encoding")
    result = subprocess.run(["bash", str(ROOT / "scripts" / "netlist.sh"), "-o", str(folder), "tincup_bit"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return parse(simulate(folder, folder / "tincup_bit.spice"), expected_names())


# TRUTH TABLE
@pytest.mark.parametrize("stored, key", CASES, ids=[case_name(*case) for case in CASES])
def test_compare(table, stored, key):
    case = case_name(stored, key)
    d1, d2 = STORED[stored]
    sl, slb = KEYS[key]
    levels = {"d1": d1, "d1b": 1 - d1, "d2": d2, "d2b": 1 - d2, "sl": sl, "slb": slb}

    off_rail = {node: table[f"{node}_{case}"] for node, level in levels.items()
                if abs(table[f"{node}_{case}"] - level * VDD) > RAIL_TOLERANCE}
    assert not off_rail, f"{case}: nodes away from their rails {off_rail}"

    ml = table[f"ml_{case}"]
    outcome = "match" if ml > VDD / 2 else "miss"
    wanted = "match" if expect_match(stored, key) else "miss"
    assert outcome == wanted, f"{case}: ML = {ml:.3f} V"


# PARSER AND RUN FAILURES
def fake_output(names, value="1.2"):
    return "\n".join(["No. of Data Rows : 787"] + [f"encoding.{name} = {value}" for name in names]) + "\n"


def test_parse_reads_every_line():
    names = expected_names()
    values = parse(fake_output(names), names)
    assert values == {name: 1.2 for name in names}


def test_parse_fails_on_a_missing_case():
    names = expected_names()
    output = fake_output([name for name in names if name != "ml_sinvalid_k1"])
    with pytest.raises(ValueError, match="ml_sinvalid_k1"):
        parse(output, names)


def test_parse_fails_on_a_garbled_number():
    names = expected_names()
    output = fake_output(names).replace("encoding.ml_sx_k0 = 1.2", "encoding.ml_sx_k0 = 1.2.8")
    with pytest.raises(ValueError, match="1.2.8"):
        parse(output, names)


def test_ngspice_error_fails_the_run(tmp_path):
    with pytest.raises(SimulationError, match="missing.spice"):
        simulate(tmp_path, tmp_path / "missing.spice")
