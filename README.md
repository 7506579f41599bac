# TINCUP

TINCUP (Ternary INdexed Compare Unit Primitives) is a library of layout primitives for NOR-type ternary CAM in IHP SG13G2, and the 16-word by 12-bit block built from them. Every device is an sg13_lv_nmos or sg13_lv_pmos drawn from the kit's SG13_dev PCells, and every figure must hold from 1.08 to 1.32 V and from -40 to 125 C after extraction.

The generators are Python scripts on klayout.db that run under `klayout -zz`. Schematics are xschem, netlisted in batch mode, and the studies are ngspice decks.

## Set-up on a fresh machine

Two commands, from the project's root:

    make          # builds every layout, netlist and extraction, then runs sign-off
    make test     # builds them, runs the tests, the layout rules, the sizing study, the datasheets and sign-off

`PDK_ROOT` must point at the folder that holds `ihp-sg13g2`. CI runs `.ci/run`, which installs what the tests need (pytest, the klayout module, NumPy and CACE from PyPI, make and rsync from Debian), runs `make test` and prints the open items.

KLayout-PEX needs Python 3.12 while the project runs on Python 3.11, so `make` creates a virtual environment for it in `build/kpex-venv` from the pinned list in `scripts/kpex-requirements.txt`. It takes `python3.12` from pyenv's 3.12.1 (set `PYTHON312` to use another).

## What it needs

| Tool | Used for |
|---|---|
| KLayout 0.30 | the generators (`klayout -zz`), with the kit's SG13_dev PCells |
| xschem | schematics, netlisted with `scripts/netlist.sh` |
| ngspice 45 | the sizing study (`make sizing`) |
| KLayout-PEX 0.6.12 | the extraction that every cell is signed off on (`make pex`), in its own Python 3.12 environment |
| Magic and Netgen | LVS inside `signoff`, and the capacitance floor that it holds the KLayout extraction to |
| `signoff` | the project's sign-off: DRC, LVS, extraction, testbenches at the corners, mismatch, faults and goals |
| CACE 2.13 | the cells' datasheets on their KLayout-PEX extractions (`make datasheets` after `make pex`, cace/ and doc/datasheet) |
| Python 3.11 with pytest and klayout | the tests |

The bit's SNM and write testbenches (xschem/tb, netlisted by `make benches` into build/benches) are judged by `signoff run` on the extracted bit (doc/benches.rst). So is its leakage bench (`python3 scripts/leakage.py bench`), which fits the subthreshold equation at every corner. `make leakage` writes its tables and plot for doc/leakage.rst. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| `tincup/` | the list of cells with what each needs (`catalog.py`, read by the Makefile and `scripts/datasheets.sh` and held to the sign-off configuration, the generators, `cace/` and `xschem/` by `tests/test_catalog.py`), drawing helpers (`draw.py`), the kit's layers and rules (`tech.py`), the bit column's pitch, tracks and device sizes (`floorplan.py`) |
| `tincup/cells/` | one generator for each cell, and the tilers of the bit and the two-word tile |
| `xschem/` | schematics and symbols |
| `sizing/` | the sizing study's decks and runner |
| `scripts/` | the layout build, xschem netlisting, the extraction flow (`pex.py`), the capacitance table, the tile's schematic writer, the leakage bench and the layout pictures of doc/integration.rst (`render.py`, `make views`) |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the sizing, layout, extraction, testbench and leakage notes, the integration note for chip teams ([doc/integration.rst](doc/integration.rst)), and the design review's findings with the test or run that covers each |
| `tests/` | pytest cases |

Built files go to `build/` and are never committed: `build/gds`, `build/schematic`, `build/pex`, `build/sizing` and `build/signoff`.

## Extraction

Every listed cell is signed off on its KLayout-PEX 2.5D extraction, not on the sign-off command's Magic extraction, because the installed Magic counts sidewall coupling twice (doc/extraction.rst). `make pex` runs the kit's KLayout LVS on each cell, then KLayout-PEX, then renames every net to the schematic's flattened name (`xcompare_NA`) through the LVS cross-reference, and writes `build/pex/CELL.spice`. The configuration hands that netlist to the command as `extracted`. The CACE datasheets of all six cells that have one (store, compare stack, bit, precharge, search-line driver and footer) are simulated on the same netlists, and the footer's is loaded by one word of the extracted tile. The tile and the ring tile have no datasheet (cace/README.md). `JOBS` sets how many cells run at once and `PEX_HALO` the sidewall halo in um.

## Cells

| Cell | Contents | Release | Judged by sign-off |
|---|---|---|---|
| tincup_store | 6T storage half with its own ties | 1 | alone |
| tincup_compare | 4T compare stack with its own substrate ties | 1 | alone |
| tincup_bit | 16T cell, two storage halves and one compare stack tiled by abutment | 1 | alone |
| tincup_tile | two mirrored words of six bits, the sizing study's extracted column | 1 | alone |
| tincup_precharge | match-line precharge, keeper and sense inverter of one segment, the word pitch high | 1 | alone |
| tincup_sldriver | search-line driver of one bit column, the bit pitch wide | 1 | alone |
| tincup_footer | three-NMOS footer of one segment (active, retention and cut-off modes), the word pitch high | 1 | alone |
| tincup_tap | well-tap column of the bit's pitch and height | 1 | inside tincup_ringtile, since a cell with no device fails LVS alone |
| tincup_guard | guard ring around a given box, a p+ ring inside an n+ ring in NWell | 1 | inside tincup_ringtile |
| tincup_ringtile | two bit columns and a tap column inside a guard ring | 1 | alone, and by `make rules` |
| tincup_wldriver | word-line driver, not built yet | 2 | alone |
| tincup_writedriver | bit-line write driver of one bit column, not built yet | 2 | alone |
| tincup_matchgate | word match gate, not built yet | 2 | alone |
| tincup_strap | VGND-to-VSS strap in the footer's place, not built yet | 2 | inside tincup_segment_ungated |
| tincup_segment, tincup_segment_ungated | six bits with their periphery, gated and ungated, not built yet | 2 | alone |
| tincup_array | the 16-word by 12-bit block, not built yet | 2 | alone |

A cell judged alone is one whose DRC, LVS, extraction and benches `signoff run` judges with only the cell's own ports, not inside a larger cell.

The bit is 4.24 um wide and 7.4 um high between its boundaries. Bit lines run on Metal2, search lines on Metal5, and the word line, match line and VGND on Metal3, with VGND kept inside its word (doc/layout.rst). Its word line, supply rails and substrate rails come in two pieces each, which the level above joins (the `joined` setting of the configuration).
