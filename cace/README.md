# CACE datasheets

Each cell has a CACE datasheet here (`CELL.yaml`), and its testbenches are xschem schematics in `templates/`. Every datasheet runs on the cell's KLayout-PEX extraction (`build/pex/CELL.spice` from `make pex`), the netlist that sign-off judges. CACE substitutes the conditions into each testbench, netlists it and runs ngspice once per combination of conditions. Every datasheet lists the same conditions:

| Condition | Values |
|---|---|
| corner | tt, ss, ff, sf, fs (section `mos_CORNER` of `cornerMOSlv.lib`) |
| vdd | 1.08, 1.20, 1.32 V |
| temperature | -40, 27, 125 C |

`bash scripts/datasheets.sh` runs CACE 2.13 on every datasheet (`cace cace/CELL.yaml --source pex -j 2`) and writes `doc/datasheet/CELL.md`. It exits non-zero if CACE fails, writes no summary, or marks any result other than Pass. CACE is installed from PyPI into the project's Python as `cace==2.13.0`. `make datasheets` runs the script after `make schematic` and takes the extractions and the layouts in `build/gds` as `make pex` left them, so `make pex` must run first (`make test` does). The script fails if an extraction is missing. With `-j 2` the six datasheets took 334 s of CACE (bit 106 s, compare 20 s, footer 67 s, precharge 31 s, search-line driver 54 s, store 56 s) in `make datasheets JOBS=2`. The footer's document was then rewritten by `bash scripts/datasheets.sh -j 2 cace/tincup_footer.yaml` (69 s) with the same settings.

Each datasheet document names the netlist that was simulated and, under each parameter, every stand-in of its testbench (ideal loads and drivers that stand for a neighbouring circuit) with its value and reason. These come from the datasheet's own keys, which CACE ignores:

| Key | Meaning |
|---|---|
| `source` | `pex` for the KLayout extraction or `schematic`. Any other value, or none, fails the script |
| `loads` | extracted cells from `build/pex` that a testbench includes beside the cell under test |
| `stand_ins` | per parameter, the testbench's stand-ins as `element`, `value` and `reason` |

A figure whose limits are both `any` is printed as measured rather than Pass. Leakage and standby currents are given in pA, because CACE prints its summary to three decimals and its least leakages read 0.000 nA.

## Testbenches

| Cell | Testbench | Results |
|---|---|---|
| tincup_store | `tb_store_snm.sch` | hold and read SNM, from the butterfly in turned axes (Seevinck) |
| tincup_store | `tb_store_writetrip.sch` | write trip of each direction, from a DC sweep of BL and then BLB |
| tincup_store | `tb_store_writetime.sch` | write time of each direction |
| tincup_bit | `tb_bit_snm.sch` | hold and read SNM, the lesser of the two halves |
| tincup_bit | `tb_bit_writetrip.sch` | write trip of each direction, the lower of the two halves |
| tincup_bit | `tb_bit_writetime.sch` | write time of each direction, the later of the two halves |
| tincup_compare | `tb_compare_miss.sch` | current drawn from ML at VDD/2 with one pair on, for each pair |
| tincup_compare | `tb_compare_leakage.sch` | current drawn from ML at VDD with SL and SLB low, D1 high and D2 low, and both low |
| tincup_precharge | `tb_precharge_trip.sch` | sense trip, the ML level at which MISS passes 50% of VDD |
| tincup_precharge | `tb_precharge_time.sch` | precharge time of 12 fF from 0 V to 90% of VDD |
| tincup_precharge | `tb_precharge_static.sch` | keeper current at ML = VDD - 0.1 V, leakage from VDD with PREB and ML at VDD |
| tincup_sldriver | `tb_sldriver_delay.sch` | SL and SLB rise and fall delay from EVAL into 20 fF |
| tincup_sldriver | `tb_sldriver_static.sch` | outputs off their rail over the eight input states, standby current with EVAL low |
| tincup_footer | `tb_footer_vgnd.sch` | VGND in active, retention and cut-off, loaded by word 0 of the extracted tile, and the current of that word in retention |
| tincup_footer | `tb_footer_ron.sch` | on-resistance in active mode, VGND over 100 uA |
| tincup_footer | `tb_footer_leakage.sch` | current sunk with VGND held at 0.3 V, in retention and in cut-off |

The storage-half testbenches use the methods of the sizing study (`sizing/snm.spice`, `sizing/writetrip.spice`, `sizing/writetime.spice`) on the intact cell. Each butterfly curve comes from its own instance of the cell, whose input node is forced by a B source, so the other inverter of that instance only loads the source. The SNM is the largest gap over the sweep from -VDD to +VDD, counted only at points where all four nodes of the loop lie between VSS - 1 mV and VDD + 1 mV, as `sizing/benchcells.spice` does (its nodes `inside` and `counted`). Past a stable point the source drives an inverter input beyond the rail and the curves part again. Over the whole sweep that tail read as the lobe at the hot corners, 243 mV of read SNM at ff, 1.32 V and 125 C against 154 mV within the supply. At tt, 1.20 V and 27 C the store gives 488 and 209 mV SNM, 423 mV write trip and 47 and 45 ps write time (`doc/datasheet/tincup_store.md`, from `make datasheets JOBS=2`).

The bit benches apply the same methods to both halves of the 16T bit. D1, D1B, D2 and D2B are nets inside the bit, so a bench reaches them by their hierarchical names (`xha.D1` in a B source, `v(x1.d1)` in `.nodeset`, `.ic` and the control block). A name that matches no net of the bit would create a new node and force nothing, so `tests/test_datasheets.py` checks every such name against `xschem/tincup_bit.sch`. The write-trip bench sweeps one half and then the other, each with its own source, while the bit lines of the idle half stay at VDD. In a single sweep of both halves the half that flipped first took the other with it, and a half that had been made weaker reported the trip level of the intact one. At tt, 1.20 V and 27 C the extracted bit gives 488 and 209 mV SNM, 423 mV write trip and 55 and 46 ps write time (`doc/datasheet/tincup_bit.md`, from `make datasheets JOBS=2`). `tests/test_datasheets.py` holds the hold SNM at tt within 5% of the sizing study's 488.4 mV, and the read SNM within 1.5 mV of 154, 138 and 209.4 mV at ff, 1.32 V, 125 C, fs, 1.08 V, 125 C and tt, 1.20 V, 27 C.

At the same nominal condition one pair of the compare stack draws 43.3 uA from ML at VDD/2 (22.7 uA at ss, 1.08 V and 125 C). With both search lines low, the stack leaks 4.3 pA from ML with D1 high and 2.4 pA with both data gates low, and up to 2736 and 1380 pA at ff, 1.32 V and 125 C (`doc/datasheet/tincup_compare.md`).

The footer's VGND bench loads each of its three footers with word 0 of its own copy of the extracted tile (`build/pex/tincup_tile.spice`, the datasheet's `loads`), so the six bits leak into VGND as drawn. Both words store 1 and the word and search lines are low. The bit-line and match-line labels are at VDD, standing for bit lines at VDD and match lines held by their precharge devices. Word 1 has VGND1 at 0 V, because it touches word 0 only through lines that are held. The script fails if the tile is missing or if its `.subckt tincup_tile` cannot be read or has other ports than `templates/tincup_tile.sym`. At tt, 1.20 V and 125 C the word leaks 4.2 nA into the footer in retention and VGND settles at 151 mV (617 mV in cut-off). At tt, 1.20 V and 27 C the main switch has 383 Ω, and with VGND held at 0.3 V the footer sinks 8184 pA in retention and 19.8 pA in cut-off (`doc/datasheet/tincup_footer.md`, from `bash scripts/datasheets.sh -j 2 cace/tincup_footer.yaml`).

Limits are given where the plan has a number. The SNM and write-trip limits (60 mV) and the write-time limit (2.0 ns) are those of the cell rows in `signoff/tincup_cells.toml`. The precharge time is held to the 1.0 ns precharge phase of the search cycle. The other figures are reported without a limit (`any`), so CACE gives their least and greatest value.

## Conventions

Some rules keep these testbenches usable under CACE:

- Braces in a testbench are escaped (`CACE\{vdd\}`), as xschem requires.
- Every source is an xschem symbol rather than a line in a code block.
- Comparisons in a control block are written `gt` and `eq`, because ngspice reads `>` in a `let` line as a redirection to a file.
- The control block sets `num_threads=1`. The script gives CACE a private HOME, because xschem fails to netlist with HOME unset and otherwise keeps its state there.
- A testbench writes its result file only when its analysis has run to the end. CACE reports a missing result file as an error, whereas an empty or partial line would be read as fewer values.
- An event that never happens is given the length of its window (write time, precharge time), so the row fails and the run does not. A half that never flips gets a write trip of 0 V.
- A limitless figure whose event never happens (sense trip, search-line delays) writes no result, so CACE reports an error.
- A testbench built on an operating point (keeper, standby current, footer) writes its result only when ngspice found it.
- The footer testbenches switch off ngspice's transient fallback for the operating point (`optran 1 1 1 0 1u 0`). In ngspice 45 it is on by default, and where Newton, gmin and source stepping all fail it can return a point that solves nothing. A stand-alone deck with no solution came back from it with 1e12 V on a node.

## CACE hazards

These were found in CACE 2.13.0 and are covered in `tests/test_datasheets.py`:

- CACE exits 0 when it cannot read a datasheet, so the script requires a summary.
- A failing result of exactly 0 sets no failure in CACE's exit code, although its summary says Fail. The script therefore reads the status of every row of the summary.
- A NaN result passes every limit, so the script fails any result that is not a finite number.

CACE netlists the testbenches of up to four parameters at once, and xschem runs that start in the same second collide on their scratch folders. The script therefore runs one parameter at a time (`--parallel-parameters 1`), and only the ngspice runs inside a parameter overlap.

## Extracted netlists

CACE 2.13 simulates `NETLIST/pex/CELL.spice` with `--source pex` when that file is newer than the layout named by `paths: layout`, and otherwise extracts the cell with Magic, which counts sidewall coupling twice (DR20). The script therefore checks that `build/pex/CELL.spice` exists and that its `.subckt` has the ports of the cell's symbol in order, and copies it into the netlist folder's `pex/` just before CACE starts. A missing or unreadable extraction fails the datasheet, and nothing falls back to the schematic. CACE also makes a Magic netlist in the netlist folder's `layout/` for LVS, which no testbench uses.

All six datasheets run on their extraction. The cells without a datasheet (the tile, the tap, the guard ring and the ring tile) are judged by sign-off alone, and the tile serves only as the footer's load. A datasheet can still be run on the schematic with `source: schematic`, which the tests use for their stand-in cells, and the document then says so.

## Agreement with sign-off

The figures that a sign-off row also gives (`doc/benches.rst`) compare as follows. The sign-off figures are from its locked corners, and the datasheet figures from `make datasheets JOBS=2` on the extracted cells.

| Figure | Sign-off | Datasheet, worst over the grid | Datasheet at the sign-off corner |
|---|---|---|---|
| hold SNM | 408.8 mV at fs_hot | 389.7 mV at ff, 1.08 V, 125 C | 409 mV at fs, 1.08 V, 125 C |
| read SNM | 137.9 mV at fs_hot | 137.9 mV at fs, 1.08 V, 125 C | the same |
| write trip | 278.0 mV at sf_cold | 276.8 mV at sf, 1.08 V, -40 C | the same |
| write time | 0.080 ns at ss_cold, no mismatch | 0.081 ns at ss, 1.08 V, 125 C | 0.080 ns at ss, 1.08 V, -40 C |

The differences have these reasons:

- The CACE grid crosses every corner with every supply, while the locked corners pair the fast corners with 1.32 V. The least hold SNM is at ff and 1.08 V, which sign-off runs only as a supply crossing (389.8 mV at ff_hot and 1.08 V in `doc/benches.rst`).
- The sign-off write bench sweeps the bit line in steps of 5 mV and the CACE bench in steps of about 0.5 mV, so the write trips differ by 1.2 mV, less than one sign-off step.
- The worst write time is at ss_hot, a locked corner. `signoff sim signoff/tincup_cells.toml write --corner ss_hot,ss_cold,tt --samples 0` gave 0.0812, 0.0802 and 0.0547 ns there, against 0.0813, 0.0802 and 0.0548 ns in the datasheet, so the sign-off row's 0.080 ns is its ss_cold figure. The 0.102 ns of the mismatch row has no counterpart, because CACE runs no mismatch.
- The footer bench agrees with the footer study (`doc/sizing.rst`, VGND by mode) at the hot corners: 151 against 151.2 mV in retention and 617 against 616.7 mV in cut-off at tt_hot, and 122 against 121.6 mV and 263 against 262.7 mV at fs_hot. At the cold corners the word leaks only a few pA (1.8 pA at ss, 1.08 V, -40 C) and the datasheet is higher: 221 against 205.0 mV in retention at ss_cold and 469 against 435.7 mV in cut-off at tt. The study's segment differs from this bench in its precharge cells on ML, its second word on a footer of its own in the same mode, its holding elements and its three stored values, and which of these moves VGND at pA has not been found.

Before the extraction became the normal path, the datasheets ran on the schematic and gave 48 ps of write time at most, against 0.080 ns on the extracted bit, and the footer's fixed 30 nA load gave 476 mV of retention VGND at ss_cold and about 1200 mV in cut-off at tt.
