#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BITS = 6
WORDS = 2

# tincup_bit.sym pin positions
PINS = {"BL1": (-100, -100), "BL1B": (-100, -80), "BL2": (-100, -60), "BL2B": (-100, -40), "WL": (-100, -20),
        "SL": (-100, 0), "SLB": (-100, 20), "ML": (100, -100), "VDD": (100, 60), "VGND": (100, 80), "VSS": (100, 100)}


def ports():
    names = [f"{net}_{column}" for column in range(BITS) for net in ("BL1", "BL1B", "BL2", "BL2B")]
    names += [f"SL{column}" for column in range(BITS)] + [f"SLB{column}" for column in range(BITS)]
    names += [f"{net}{word}" for net in ("WL", "ML", "VGND") for word in range(WORDS)]
    return names + ["VDD", "VSS"]


def connection(pin, word, column):
    if pin.startswith("BL"):
        return f"{pin}_{column}"
    if pin in ("SL", "SLB"):
        return f"{pin}{column}"
    if pin in ("WL", "ML", "VGND"):
        return f"{pin}{word}"
    return pin


def sheet(title, names, bits):
    """Schematic text: a port pin for each name, then each bit (instance, x, y, net by pin) with labelled pins."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} -400 -500 0 0 0.4 0.4 {{}}"]
    for index, name in enumerate(names):
        lines.append(f"C {{iopin.sym}} -400 {index * 30 - 400} 0 0 {{name=p{index + 1} lab={name}}}")
    label = 0
    for instance, x, y, nets in bits:
        lines.append(f"C {{tincup_bit.sym}} {x} {y} 0 0 {{name={instance}}}")
        for pin, (dx, dy) in PINS.items():
            label += 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                         f"{{name=l{label} sig_type=std_logic lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


def schematic():
    bits = [(f"xw{word}b{column}", column * 400, word * 400, {pin: connection(pin, word, column) for pin in PINS})
            for word in range(WORDS) for column in range(BITS)]
    return sheet("Written by scripts/tile_schematic.py: two mirrored words of six bits", ports(), bits)


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "xschem" / "tincup_tile.sch"
    out.write_text(schematic())
