Design review findings
======================

The design review of the plan found DR1 to DR12 before any design work, and
a second reading of the plan and the specification raised five more cases
(R2.1 to R2.5). The findings on the first drawn bit and on the revised
energy plan (DR13 to DR21) came after the first extraction, and DR22 to
DR28 from measurements on the landed cells and a review of the block plan. Each row names the test or run that covers the finding now, or the
part that will carry it where that part is not built yet. Every open item
also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - CI as first planned needed 131 to 142 core-minutes, over 60 minutes
       on two cores.
     - Footer penalty on the segments, faults aimed at one corner, benches
       with .ic, KLU and a 20 ps step, CI timed on two cores.
     - ``.ci/run`` prints the time of ``make test``. The block's budget is
       timed with the first extracted block testbench.
   * - DR2
     - high
     - Full-swing parallel evaluation costs about 10.8 fJ per bit against
       the 8 fJ row.
     - Per-term energy table from the drawn pitches, closed below 8 fJ
       before the block is laid out.
     - The sizing study gives the ML term of the chosen 0.15 um compare
       stack, 0.81 fJ per bit at tt before wiring (``python3 sizing/run.py
       segment``, run by ``make test``). On the extracted tile with the
       search lines on Metal5, ML and SL come to 5.05 fJ per bit at tt
       (``python3 sizing/run.py column``). With the compact precharge cell
       and the driver, extracted, the table comes to 6.83 fJ per bit, and
       7.39 fJ with a 0.56 fJ allowance for the block's wiring, against the
       8 fJ row (``python3 sizing/run.py periphery``). The block's energy
       testbench must confirm it.
   * - DR3
     - high
     - The narrow-width effect hides a halved compare width, and 0.075 um
       can't be drawn.
     - Width chosen on delay and energy alone, fault aimed at the
       datasheet's delay row, a listed miss where it can't show.
     - ``python3 sizing/run.py halved`` (run by ``make test``). The chosen
       0.15 um width halves below the kit's minimum, so the fault is a listed
       miss in ``signoff/pending``.
   * - DR4
     - medium
     - A fourfold keeper slows the miss but does not stop it.
     - Keeper sized by a written rule, length fixed before layout.
     - ``python3 sizing/run.py periphery`` (run by ``make test``) writes the
       keeper rule at ff_hot over a 100 ns evaluate phase. The keeper was
       chosen again on the compact precharge cell. The 0.15/0.5 um keeper
       carries 3.3 uA at 0.9 VDD against 33 nA of leakage and coupling, a
       margin of 98. Its fourfold copy gives no miss in the 2.0 ns evaluate
       window at ss_cold or sf_cold, so the fault
       (``tincup:faults:keeper_widened``) is aimed at search_delay when the
       block is built.
   * - DR5
     - medium
     - With the diode deleted the retention SNM lands on the 60 mV limit.
     - One fault entry aimed at retention_snm_all, VGND from a settled
       operating point.
     - ``python3 sizing/run.py footer`` (run by ``make test``) takes VGND
       from a settled operating point with every storage node held. With the
       diode deleted the retention SNM stays at least 167 mV where the
       butterfly can be read, and the butterfly collapses at ff_hot and
       sf_cold (VGND 1.13 and 0.88 V). The fault
       (``tincup:faults:diode_deleted``) is aimed at retention_snm_all at
       ff_hot when the segments are built.
   * - DR6
     - medium
     - The sense PMOS's leakage takes the retention margin.
     - Sense trip set by a long NMOS, sense PMOS near minimum.
     - The precharge cell's sense PMOS is 0.15/0.13 um, and the study found
       that a 0.13 um sense NMOS trips higher than a long one at the cold
       corners (doc/sizing.rst). With the drawn footer (main 2.0, diode 0.3,
       stacked 0.3 um) the segment with its extracted periphery draws 39.8%
       of the ungated current at tt_hot, all X (``python3 sizing/run.py
       footer``), with every bit line at VDD, over the 35% stretch; at the X
       levels of the standby bias it fails the 50% row. Footer sizes
       barely move it, because the bit lines, the match line and the
       periphery leak past VGND. No run of the project covers the X levels
       yet; the segments' retention testbench will judge them
       (retention_leakage, open in ``signoff/pending``).
   * - DR7
     - high
     - KLayout-PEX names nets apart from the schematic, so probes of inner
       nets void their runs.
     - Nets renamed through the LVS cross-reference, with a test of every
       probed node.
     - ``make pex`` renames every net of each cell's KLayout-PEX netlist
       through the LVS cross-reference and stops on a net with no partner.
       ``tests/test_pex.py`` checks the renaming on a known netlist, fails
       unmatched and doubly mapped nets and a missing or garbled
       cross-reference, checks that every inner net that a sizing deck
       probes on a bit exists in ``build/pex/tincup_bit.spice``, and that a
       net left with its layout name fails that check. The segments and the
       block use the same step when they are built.
   * - DR8
     - medium
     - A key that changes at the precharge edge glitches a search line.
     - Separate EVAL strobe with setup and hold of SK and SM.
     - tincup_sldriver raises SL only with EVAL, and ``python3 sizing/run.py
       periphery`` measures its setup and hold at every corner: at most
       49 ps of setup (ss_hot) and no hold (at most -69 ps). The segment
       testbench changes the key from its complement at the setup limit and
       counted no false miss at ff_hot or fs_hot.
   * - DR9
     - medium
     - A one-cycle energy window leaves out the match-line recharge.
     - Two cycles, the second integrated, and a term-by-term cross-check.
     - The block's energy testbench. The column study (``python3
       sizing/run.py column``) already integrates the second of two missing
       cycles and fails unless the one-cycle window fails its cross-check.
   * - DR10
     - medium
     - Cells with no device, and tapless primitives, fail LVS alone.
     - Such cells judged inside cells with devices, bit-column cells with
       ties of their own or between taps.
     - ``signoff run signoff/tincup_cells.toml``: drc and lvs pass on the
       bit-column cells, which carry their own ties, and on tincup_footer and
       tincup_precharge. tincup_tap and tincup_guard hold no device and are
       judged inside tincup_ringtile (two bits and a tap column inside the
       ring), which passes drc, lvs and pex and ``make rules``.
   * - DR11
     - medium
     - Benches that start from unknown cell states read wrong leakage and
       SNM.
     - Every storage node set, a ``lost_states`` count held at 0.
     - Every sizing testbench sets each storage node with .ic and prints
       the count, which was 0 in every run (``make -C sizing``). The bit's
       sign-off benches (snm and write) set every storage node and print
       ``lost_states``, which the project rows snm_lost_states and
       write_lost_states of ``signoff/tincup_cells.toml`` hold at 0.
   * - DR12
     - low
     - No storable value misses every key after power-on.
     - WM and WD both high write D1 = D2 = 1, which misses every unmasked
       key.
     - ``tests/test_encoding.py`` runs all 12 pairs of stored value and key
       on the schematic bit, the invalid value among them. The write path
       comes with the write driver.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Finding
     - Status
     - Covered by
   * - R2.1
     - Retention SNM is sampled for mismatch only at ss_hot, while retention
       VGND is highest at the cold corners.
     - Open. A project row for 40 samples at ss_cold and sf_cold comes with
       the segments' retention testbench.
     - ``python3 sizing/run.py review`` (run by ``make test``) holds VGND
       fixed on one storage half. The nominal SNM stays above 60 mV up to
       0.7 V of VGND at ss_cold, sf_cold, ss_hot and fs_hot, and 20 samples
       at 0.6 V gave at least 131 mV at sf_cold. ``python3 sizing/run.py
       footer`` takes VGND from the settled operating point of the drawn
       footer with the extracted tile. Retention VGND is highest at ss_cold
       (205 mV) and sf_cold (196 mV), and the nominal retention SNM of the
       weakest half is at least 372 mV at every corner. Mismatch with the
       settled VGND is not simulated yet.
   * - R2.2
     - WSEL, WD and WM have no setup or hold around WE, so ending a write
       can corrupt another word.
     - Not built yet. The rule is written in the pending row, and the write
       testbench runs at those limits with the block.
     - The block (``signoff/pending``).
   * - R2.3
     - MATCH has no specified delay, load or valid window, and is high for
       every word during precharge.
     - Not built yet. Datasheet rows for EVAL to MATCH into a stated load
       and MATCH hold after PREB falls come with the block.
     - The block (``signoff/pending``).
   * - R2.4
     - Search delay and false misses are never simulated with mismatch.
     - Not built yet. Segment rows with mismatch samples come with the
       segments, and the datasheet's guard band is derived from the spread.
     - ``python3 sizing/run.py review`` (run by ``make test``) gives 20
       samples of the schematic segment without a keeper. The slowest came
       15% over nominal, 0.251 ns at ss_cold and 0.189 ns at sf_cold.
   * - R2.5
     - No check writes words 1 to 14 through the ports or reads their MATCH
       as a miss.
     - Not built yet. A run of the block's schematic that writes a different
       value to each word comes with the block.
     - The block (``signoff/pending``).

Drawn bit and energy plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR13
     - high
     - VGND ran on Metal2 from the bit's lower to its upper edge, so every
       word of a column shared one virtual ground.
     - VGND on Metal3 per word, on a Metal2 stub that stops inside the bit.
     - ``tests/test_layout.py`` builds the two-word tile and fails if its
       VGND0 and VGND1 are one net. The fault ``vgnd_across_words`` of
       ``signoff/tincup_cells.toml`` restores the full-height stub in a copy
       and must fail that test. ``signoff run`` passes lvs on tincup_tile,
       whose schematic has two VGND nets.
   * - DR14
     - high
     - Extracted wire loads put ML and SL at 5.9 fJ per bit by KLayout-PEX
       before any periphery.
     - Re-track the column for its search-line and match-line loads and
       size the periphery on the extracted column.
     - The search lines moved to Metal4 and the match line lost its Metal1
       run, and in a second pass the search lines moved on to Metal5
       (doc/layout.rst). ``python3 sizing/run.py column`` (run by ``make
       test``) gives 5.05 fJ per bit of ML and SL on the extracted tile at
       tt, against the 4.0 fJ aim, and 0.463 ns at ss_cold against the
       0.40 ns aim. Both aims are missed, and doc/sizing.rst names the
       levers that close them.
   * - DR15
     - high
     - A leakage bench that holds ML at vdd counts a missing stack's
       on-current as leakage.
     - ML at 0 V where the key misses the stored value.
     - The leakage bench (``python3 scripts/leakage.py bench``, doc/leakage.rst)
       holds ML at 0 V on a miss. ``tests/test_leakage_bench.py`` reads an ML
       current below 100 pA for stored 0 with key 1 at tt, and more than 1 uA
       from the same bench with ML held at VDD. subthreshold_fit_high and
       subthreshold_fit_low pass at every corner in ``signoff run``.
   * - DR16
     - high
     - An alpha C V^2 cross-check that reads wire capacitors only misses the
       device capacitance on the line.
     - C_ML and C_SL add every device with a terminal on the line.
     - ``python3 sizing/run.py column`` takes the device part from a charge
       run on the tile with its capacitors removed, and the study fails
       unless the ML, SL and total terms agree within 20%.
       ``tests/test_column.py`` holds the method to known capacitors.
   * - DR17
     - high
     - Ideal PREB and EVAL sources get half of C V^2 back and drop their
       own terms.
     - Every ideal input is charged VDD times the charge it delivers while
       rising.
     - The column study charges PREB and the search lines that way, and
       ``tests/test_column.py`` reads C V^2 per cycle from a known
       capacitor on each. EVAL comes with the search-line driver.
   * - DR18
     - medium
     - A key whose neighbouring search lines rise together hides search-line
       energy.
     - The energy figure is the worst over at least two keys, one with no
       two coupled lines rising together.
     - The column study runs four keys. 111111, which raises no two coupled
       lines together, is the worst at 5.65 fJ per bit, and the periphery
       study takes the worse of 111111 and 101010. With the search lines on
       Metal5 a line couples most to the SLB lines beside it, so the
       friendly keys save up to 0.22 fJ per bit.
   * - DR19
     - medium
     - The storage-node kick was measured without the VGND bounce under it.
     - Kick measured with a footer switch and all six bits missing at
       ff_cold, sf_cold and fs_hot, above VSS and above VGND.
     - The column study, with a 2/0.13 um switch as the footer's sketch.
       The largest peak is 77.7 mV above VSS at ff_cold, of which at most
       8.2 mV is above VGND (``make -C sizing`` with the search lines on
       Metal5). The segments issue repeats it with the drawn footer.

Extraction
----------

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR20
     - high
     - The installed Magic counts sidewall coupling twice, so SL to VGND
       reads 1.34 fF where KLayout-PEX gives 0.69 fF.
     - Every listed cell is signed off on its KLayout-PEX extraction, held
       to at least half of Magic's capacitance.
     - ``signoff run signoff/tincup_cells.toml`` passes lvs and pex on
       ``build/pex`` for tincup_store, tincup_compare and tincup_bit. The
       hand calculation in ``doc/extraction.rst`` gives 0.49 to 0.57 fF, and
       ``tests/test_pex.py`` holds the extracted SL to VGND coupling between
       0.8 times the lower and 1.5 times the upper hand figure.
   * - DR21
     - high
     - A flat KLayout-PEX run of the 192-bit array did not finish in
       30 minutes.
     - A shorter halo, or each cell extracted in its array context and
       assembled, chosen with measured time, memory and capacitance.
     - The segments (``tincup:pex:block_extraction`` in
       ``signoff/pending``). ``make pex`` takes the halo as ``PEX_HALO``.

Third review and the block plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR22
     - high
     - The study's read SNM took the largest gap over the whole sweep, so
       past the stable points it read the tail (242.8 mV at ff_hot) where
       the sign-off bench reads the lobe (154.3 mV).
     - Only sweep points whose loop nodes lie within the supply count, in
       the study's butterflies, the footer study's retention butterflies
       and the CACE testbenches.
     - ``tests/test_snm_method.py`` holds the study, the sign-off bench on
       the schematic and a transfer-curve computation in turned axes to one
       another within 2% at tt, ff_hot and fs_hot, and applies
       ``tests/faults/snm_whole_sweep.patch`` (the old formula) to a copy
       of the study, which must fail that agreement at ff_hot.
   * - DR23
     - high
     - The search-energy table stands 0.02 fJ under the 8 fJ row on an
       estimated block allowance.
     - At least 1 fJ of margin bought in the cells before the block is
       tiled.
     - Partly covered. The compact precharge cell took the periphery table
       from 7.360 to 7.028 fJ per bit, and the search lines on Metal5 to
       6.826 fJ, so the block estimate with MATCH from a plain NOR is
       7.388 fJ (``make -C sizing``, doc/sizing.rst "Energy margin"). The
       mirrored columns sharing the ML drain were drawn and measured worse
       (doc/layout.rst, "Column wire, second pass"). The 7.0 fJ at which
       the block is to be tiled is missed by 0.388 fJ
       (``tincup:study:energy_margin`` in ``signoff/pending``).
   * - DR24
     - high
     - A shorter halo moves the search-line capacitance by -15% to +23%.
     - The block is extracted by word-row windows at the default halo.
     - Open (``tincup:pex:block_extraction`` in ``signoff/pending``).
   * - DR25
     - high
     - A latch that closes when EVAL falls still toggles MATCH.
     - The plain NOR compared with a register that captures on EVAL
       falling, and MATCH's window defined from the chosen form.
     - Open (``tincup:cells:tincup_matchgate`` and
       ``tincup:spec:match_timing`` in ``signoff/pending``).
   * - DR26
     - high
     - Windows around each leaf cell cost more than a flat run.
     - Windows of whole word rows, cut only at row boundaries.
     - Open (``tincup:pex:block_extraction``).
   * - DR27
     - high
     - A coupling across a cell boundary is counted twice.
     - Cross-row capacitors at half value in each template.
     - Open (``tincup:pex:block_extraction``).
   * - DR28
     - medium
     - The small-array check can't test interior templates, and a cut
       shared diffusion changes the devices.
     - Cuts only at word-row boundaries, devices from the block's own
       uncut LVS netlist.
     - Open (``tincup:pex:block_extraction``).
