#!/usr/bin/env python3
import sys
from pathlib import Path

from tile_schematic import PINS, sheet

ROOT = Path(__file__).resolve().parents[1]
BITS = 2


def ports():
    names = [f"{net}_{column}" for column in range(BITS) for net in ("BL1", "BL1B", "BL2", "BL2B")]
    names += [f"SL{column}" for column in range(BITS)] + [f"SLB{column}" for column in range(BITS)]
    return names + ["WL", "ML", "VGND", "VDD", "VSS"]


def connection(pin, column):
    if pin.startswith("BL"):
        return f"{pin}_{column}"
    if pin in ("SL", "SLB"):
        return f"{pin}{column}"
    return pin


def schematic():
    # The tap column and the guard ring hold no device, so only the bits appear here.
    bits = [(f"xb{column}", column * 400, 0, {pin: connection(pin, column) for pin in PINS}) for column in range(BITS)]
    return sheet("Written by scripts/ringtile_schematic.py: one word of two bits, with a tap column and a guard ring "
                 "in the layout", ports(), bits)


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "xschem" / "tincup_ringtile.sch"
    out.write_text(schematic())
