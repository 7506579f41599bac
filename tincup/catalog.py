import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Entry:
    name: str
    release: int
    schematic: bool  # an xschem schematic, netlisted by make schematic
    signoff: bool  # listed in signoff/tincup_cells.toml and extracted by make pex
    joined: tuple = ()  # ports in pieces that the level above joins
    rules: str = ""  # "tap", or "ring" for the tap and guard-ring rules together
    datasheet: bool = False  # cace/CELL.yaml
    inside: str = ""  # the cell that judges one with no device


# RELEASE 1
CELLS = (
    Entry("tincup_store", 1, True, True, (), "tap", True),
    Entry("tincup_compare", 1, True, True, ("VSS",), "tap", True),
    Entry("tincup_bit", 1, True, True, ("WL", "VDD", "VSS"), "tap", True),
    Entry("tincup_tap", 1, False, False, inside="tincup_ringtile"),
    Entry("tincup_tile", 1, True, True, ("WL0", "WL1", "VDD", "VSS"), "tap"),
    Entry("tincup_precharge", 1, True, True, ("VDD",), "tap", True),
    Entry("tincup_sldriver", 1, True, True, (), "tap", True),
    Entry("tincup_footer", 1, True, True, ("VDD",), "tap", True),
    Entry("tincup_guard", 1, False, False, inside="tincup_ringtile"),
    Entry("tincup_ringtile", 1, True, True, ("WL",), "ring"),
)

LISTS = {
    "gds": lambda entry: True,
    "schematic": lambda entry: entry.schematic,
    "signoff": lambda entry: entry.signoff,
    "tap_rule": lambda entry: entry.rules == "tap",
    "ring_rule": lambda entry: entry.rules == "ring",
    "datasheet": lambda entry: entry.datasheet,
}


def names(kind):
    if kind not in LISTS:
        raise KeyError(f"no cell list '{kind}'; the lists are {', '.join(LISTS)}")
    return [entry.name for entry in CELLS if LISTS[kind](entry)]


def entry(name):
    for candidate in CELLS:
        if candidate.name == name:
            return candidate
    raise KeyError(f"no cell '{name}' in tincup/catalog.py")


# AGREEMENT OF THE OTHER LISTS
def signoff_problems(config_text):
    """Where the sign-off configuration's cells and joined ports differ from the catalog."""
    try:
        settings = tomllib.loads(config_text)
        listed = list(settings["library"]["cells"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        return [f"cannot read the configuration's cell list: {error}"]
    problems = []
    if listed != names("signoff"):
        problems.append(f"cells {listed} against the catalog's {names('signoff')}")
    joined = {cell["name"]: tuple(cell.get("joined", ())) for cell in settings.get("cell", [])}
    for name in names("signoff"):
        if joined.get(name, ()) != entry(name).joined:
            problems.append(f"{name} joins {list(joined.get(name, ()))} against the catalog's {list(entry(name).joined)}")
    return problems


def folder_problems(folder, pattern, kind):
    """Where the files of a folder (cace/*.yaml, xschem/tincup_*.sch) differ from a list of the catalog."""
    found = sorted(path.name.split(".")[0] for path in Path(folder).glob(pattern))
    if found != sorted(names(kind)):
        return [f"{folder}/{pattern} holds {found} against the catalog's {sorted(names(kind))}"]
    return []


def main(arguments):
    if len(arguments) != 1:
        print(f"usage: python3 -m tincup.catalog {{{'|'.join(LISTS)}}}", file=sys.stderr)
        return 2
    try:
        print(" ".join(names(arguments[0])))
    except KeyError as error:
        print(f"catalog: {error.args[0]}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
