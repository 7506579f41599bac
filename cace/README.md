# CACE datasheets

Each cell has a CACE datasheet here (`CELL.yaml`), and its testbenches are xschem schematics in `templates/`. CACE netlists the cell's own schematic from `xschem/` into `build/cace/netlist`, substitutes the conditions into each testbench, netlists it and runs ngspice once per combination of conditions. Every datasheet lists the same conditions:

| Condition | Values |
|---|---|
| corner | tt, ss, ff, sf, fs (section `mos_CORNER` of `cornerMOSlv.lib`) |
| vdd | 1.08, 1.20, 1.32 V |
| temperature | -40, 27, 125 C |

`bash scripts/datasheets.sh` runs CACE 2.13 on every datasheet (`cace cace/CELL.yaml --source schematic -j 2`) and writes `doc/datasheet/CELL.md`. It exits non-zero if CACE fails, writes no summary, or marks any result other than Pass. CACE is installed from PyPI into the project's Python as `cace==2.13.0`.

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
| tincup_footer | `tb_footer_vgnd.sch` | VGND in active, retention and cut-off, with 30 nA of bit leakage |
| tincup_footer | `tb_footer_ron.sch` | on-resistance in active mode, VGND over 100 uA |
| tincup_footer | `tb_footer_leakage.sch` | current sunk with VGND held at 0.3 V, in retention and in cut-off |

The storage-half testbenches use the methods of the sizing study (`sizing/snm.spice`, `sizing/writetrip.spice`, `sizing/writetime.spice`) on the intact cell. Each butterfly curve comes from its own instance of the cell, whose input node is forced by a B source, so the other inverter of that instance only loads the source. At tt, 1.20 V and 27 C they give the study's figures (488 and 209 mV SNM, 423 mV write trip, in `doc/datasheet/tincup_store.md` from `bash scripts/datasheets.sh`). The write time is 34 ps against the study's 35 ps, because the study writes the whole bit and its compare stack loads the storage nodes.

The bit benches apply the same methods to both halves of the 16T bit. D1, D1B, D2 and D2B are nets inside the bit, so a bench reaches them by their hierarchical names (`xha.D1` in a B source, `v(x1.d1)` in `.nodeset`, `.ic` and the control block). A name that matches no net of the bit would create a new node and force nothing, so `tests/test_datasheets.py` checks every such name against `xschem/tincup_bit.sch`. The write-trip bench sweeps one half and then the other, each with its own source, while the bit lines of the idle half stay at VDD. In a single sweep of both halves the half that flipped first took the other with it, and a half that had been made weaker reported the trip level of the intact one. At tt, 1.20 V and 27 C the bit gives 488 and 209 mV SNM, 423 mV write trip and 35 ps write time (`doc/datasheet/tincup_bit.md`, from `bash scripts/datasheets.sh cace/tincup_bit.yaml cace/tincup_compare.yaml`), as the sizing study does (`python3 sizing/run.py cell`). `tests/test_datasheets.py` holds the hold SNM at tt within 5% of the study's 488.4 mV. Over the grid the least SNM is 390 mV in hold (ff, 1.08 V, 125 C) and 168 mV in read (fs, 1.08 V, 27 C), the least write trip 277 mV (sf, 1.08 V, -40 C) and the longest write time 48 ps (ss, 1.08 V, -40 C).

At the same nominal condition one pair of the compare stack draws 43.3 uA from ML at VDD/2 (22.7 uA at ss, 1.08 V and 125 C). With both search lines low, the stack leaks 4.3 pA from ML with D1 high and 2.4 pA with both data gates low, and up to 2.7 and 1.4 nA at ff, 1.32 V and 125 C (`doc/datasheet/tincup_compare.md`). CACE's summary gives these leakages to 1 pA only, so its least values read 0.000 nA. The table for each condition has four digits.

The footer benches stand in for the six bits of a segment with 30 nA drawn from VDD into VGND, which is the order of their leakage at tt and 125 C in the studies. The source is a B source that gives way within about 0.1 V of VDD. At low temperature the footer in cut-off leaks far less than 30 nA, and an ideal source would lift VGND past VDD, which the bits cannot do. At tt, 1.20 V and 27 C the footer holds VGND at 345 mV in retention, its main switch has 383 Ω, and with VGND at 0.3 V it sinks 8.2 nA in retention and 0.02 nA in cut-off (`doc/datasheet/tincup_footer.md`, from `bash scripts/datasheets.sh cace/tincup_footer.yaml`).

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
- A NaN result passes every limit. The script does not catch it, and its test is marked xfail.

CACE netlists the testbenches of up to four parameters at once, and xschem runs that start in the same second collide on their scratch folders. The script therefore runs one parameter at a time (`--parallel-parameters 1`), and only the ngspice runs inside a parameter overlap.

## Extracted netlists

The datasheets run on the schematic. We ran `cace tincup_store.yaml --source pex -j 2` once on a copy of the datasheet limited to tt, 1.20 V and 27 C, with the layout folder added (`layout: build/gds` under `paths`). CACE runs the same testbenches on an extracted netlist:

- With nothing else, CACE extracts the cell with Magic itself, which counts sidewall coupling twice (DR20). The write time came to 53 ps (0 over 1) and 50 ps (1 over 0), against 34 ps on the schematic, and the SNM and write trip were unchanged.
- With `build/pex/tincup_store.spice` (KLayout-PEX, as signed off) copied into the netlist folder's `pex/` after the GDS was written, CACE takes it as up to date and simulates it. The write time came to 47 and 45 ps.

Neither is part of `scripts/datasheets.sh`, and the other cells were not tried.
