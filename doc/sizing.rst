Bit sizing
==========

The 16T bit is sized on schematic-level ngspice benches before layout. Every
device is an sg13_lv_nmos or sg13_lv_pmos, and every figure below is a
pre-layout figure with the kit's default junction areas and no wiring. The
chosen sizes are:

==========================  =========  ==========  ==========
Device                      Per bit    W (um)      L (um)
==========================  =========  ==========  ==========
compare data device         2          0.15        0.13
compare search device       2          0.15        0.13
storage access NMOS         4          0.15        0.13
storage pull-down NMOS      4          0.20        0.13
storage pull-up PMOS        4          0.15        0.13
==========================  =========  ==========  ==========

* The compare devices are at the kit's minimum width because 0.15 um gave
  both the shortest one-bit-miss delay and the lowest match-line charge of
  the four candidates at every corner. The narrow-width effect (the design
  review, DR3) leaves a 0.15 um stack with nearly the current of a 0.3 um one,
  while the match-line load halves.
* The access devices are at the minimum width. A narrower access device
  gives a higher write trip and needs no wider pull-down for the read SNM.
* The pull-downs are 0.20 um, so the pull-down stays wider than the access
  device. That candidate gave the smallest cell of those simulated and still
  passed the read SNM at fs_hot with 78 mV of margin (138 mV against 60 mV).
  Candidates b and d keep more read SNM at fs_hot (164 and 180 mV) at the
  cost of a larger cell and a lower write trip.
* The pull-ups are minimum devices with L = 0.13 um. A longer pull-up
  (0.26 um) raised the write trip but cost read and hold SNM at fs_hot, and
  the write margin with 0.13 um is already more than 200 mV at sf_cold.

The whole study runs with ``make -C sizing`` (or ``make sizing``) from the
project root, with ``PDK_ROOT`` set, and ``make test`` runs its short form
below. It writes its figures as ``name = number`` lines to
``build/sizing/*.txt``. The run that gave the figures of this note after
the read SNM fix (``make -C sizing JOBS=4`` with all nine studies) took
4 min 58 s of wall time and 18 min 47 s of CPU time. Each study can also be
run alone with ``python3 sizing/run.py STUDY`` from the root, where STUDY is
``segment``, ``halved``, ``cell``, ``storage``, ``mismatch``, ``review``,
``column``, ``periphery`` or ``footer``. Each study is a module of its own
(``sizing/STUDY.py``), and what they share is in ``sizing/common.py``. The
runner keeps at most two ngspice processes by default (``--jobs``, up to
4), each single-threaded, and every run folder under ``build/sizing/runs``
carries its own copy of the kit's ``.spiceinit``.

The short form, ``make -C sizing ci`` or ``python3 sizing/run.py ci``, runs
the chosen sizes only, at the same corners as the full study, and keeps
every check on a chosen figure (lost states, false misses, the keeper rule,
the cross-checks against the hand figures, setup and hold). It leaves out
the compare widths other than 0.15 um in segment, halved and column, the
periphery and footer candidates, and the storage study, whose runs are all
candidates (cell runs the chosen half at every corner). The keeper and
sense lengths other than the chosen ones are extra devices in the chosen
keeper and trip benches, so they still come with those runs. A single study
runs in its short form with ``--short``. The short form writes to
``build/sizing/ci``, so that its partial tables never replace those of the
full study, and every figure it wrote equalled the full study's. On two
cores it took 5 min 50 s (``taskset -c 4,5 make -C sizing ci JOBS=2``),
against 8 min 58 s for the full study
(``taskset -c 6,7 make -C sizing JOBS=2``, run at the same time).

Benches
-------

The benches simulate the cells of the xschem netlist of ``tincup_bit``
(``make schematic``). Before any run, the runner copies ``tincup_bit``,
``tincup_store`` and ``tincup_compare`` from it into ``build/sizing/cells.spice``
with every width and length turned into a parameter, and cuts the butterfly's
half inverter out of ``tincup_store`` (the three devices on node D). It stops
if a schematic size is not the study's chosen one, so the study and the
sign-off benches simulate one circuit. The butterfly and the write-trip
wrapper, which hold sources and no device, are in ``sizing/benchcells.spice``.
The runner writes a header for each run with the corner section of ``cornerMOSlv.lib``,
the temperature, ``vdd`` and every device size, and then includes the bench.

==========================  ==================================================
Bench                       Measures
==========================  ==================================================
``segment6.spice``          one-bit-miss delay of a six-bit segment
``segment6_cap.spice``      ML and SL charge of six bits
``snm.spice``               hold and read butterflies of one storage half
``writetrip.spice``         write trip of one storage half, both directions
``writetime.spice``         write time of one bit, both halves
``snm_mc.spice``            read butterflies of 20 halves under mismatch
``writetime_mc.spice``      write time of 20 bits under mismatch
==========================  ==================================================

The segment has six bits on one ML with a precharge PMOS (0.5/0.13 um) and an
inverter sense (PMOS 0.15/0.13 um, NMOS 0.15/0.5 um) loaded with 1 fF. There
is no keeper and no footer, so VGND is a 0 V source. Bit lines are held at
VDD and the word line is low. Every storage node and ML are set with ``.ic``,
with ML starting at 0 V so that the 1 ns precharge is exercised. PREB rises at
1.0 ns, and the search lines switch at 1.2 ns with a 50 ps edge, leaving a
2.0 ns evaluate window.

* Bit 0 holds the miss. It stores the complement of its key, so one run
  misses through pair A (key 0, SLB rises) and the other through pair B
  (key 1, SL rises). The figure is the worse of the two.
* Bits 1 to 4 store 1, 0, 1, 0 and match their keys, so each has its data
  device on and its middle node on ML. Bit 5 stores X.
* The delay runs from the rising search line of bit 0 at 50% to MISS at 50%.
  A miss that does not happen prints the 2.0 ns window, and the runner
  then fails the study.
* Every segment and charge run also counts the storage nodes that moved more
  than 10% of the supply from their ``.ic`` level (``lost_states``). The
  count was 0 in every run.

The capacitances come from charge. With every bit storing 1 (D1 on) and the
search lines low, ML is ramped from 0 V to VDD in 1 ns by a source, and the
source current is integrated over the ramp. The charge that the same source
delivers over an equal quiet interval after the ramp is subtracted as
leakage. C_ML per bit is that charge over VDD over six. C_SL per bit is found
the same way by ramping all six SL inputs together with ML held at VDD, so it
is the gate load of a matching bit without the search-line wire. The same
ramp with every bit storing X gives the lower C_ML bound. The ML energy per
bit is C_ML VDD\ :sup:`2`, which is the charge the precharge must return
from VDD after a miss.

Compare width
-------------

The table is made by ``python3 sizing/run.py segment`` (``build/sizing/segment.txt``).
Delay is the worse key sense, C_ML is per bit with the data device on, and
C_ML (X) is per bit with both data devices off.

=======  ========  =========  =========  =========  =========  =============
W (um)   Corner    Delay      C_ML       C_ML (X)   C_SL       ML energy
                   (ns)       (fF)       (fF)       (fF)       (fJ per bit)
=======  ========  =========  =========  =========  =========  =============
0.15     ss_cold   0.218      0.519      0.309      0.244      0.605
0.15     sf_cold   0.166      0.528      0.305      0.250      0.616
0.15     ff_hot    0.110      0.603      0.295      0.281      1.051
0.15     tt        0.138      0.563      0.301      0.262      0.810
0.30     ss_cold   0.260      0.976      0.582      0.479      1.139
0.30     sf_cold   0.195      0.990      0.576      0.491      1.155
0.30     ff_hot    0.123      1.123      0.559      0.545      1.956
0.30     tt        0.158      1.051      0.569      0.512      1.514
0.45     ss_cold   0.244      1.442      0.855      0.715      1.681
0.45     sf_cold   0.183      1.460      0.847      0.732      1.702
0.45     ff_hot    0.117      1.650      0.821      0.810      2.875
0.45     tt        0.150      1.548      0.837      0.762      2.229
0.60     ss_cold   0.232      1.909      1.128      0.951      2.226
0.60     sf_cold   0.174      1.931      1.117      0.973      2.253
0.60     ff_hot    0.113      2.180      1.084      1.075      3.798
0.60     tt        0.144      2.046      1.104      1.012      2.947
=======  ========  =========  =========  =========  =========  =============

The two key senses gave the same delay to within 1 ps, because the two pairs
are drawn alike in the schematic. The delay is not monotonic in width. It is
worst at 0.3 um, where the stack current has barely risen over 0.15 um and the
match-line load has doubled. Above 0.3 um the current grows faster than the
load, but 0.6 um is still slower than 0.15 um at ss_cold and sf_cold and costs
3.7 times the ML energy. We chose 0.15 um. Its ML term at tt is 0.81 fJ per
bit before wiring, against the 8 fJ budget of the block.

Halved compare width
--------------------

The table is made by ``python3 sizing/run.py halved`` (``build/sizing/halved.txt``).
"Both" halves every device of the stack, "search" halves only the two search
devices and "data" only the two data devices. The change is against the clean
segment at the same width and corner.

=======  =======  ========  ========  =========  =========  ==========
W (um)   Halved   Drawable  Case      Corner     Delay      Change
         (um)                                    (ns)       (%)
=======  =======  ========  ========  =========  =========  ==========
0.15                        clean     ss_cold    0.218
0.15     0.075    no        both      ss_cold    0.226      +3.4
0.15     0.075    no        search    ss_cold    0.241      +10.3
0.15     0.075    no        data      ss_cold    0.209      -4.3
0.15                        clean     sf_cold    0.166
0.15     0.075    no        both      sf_cold    0.173      +4.0
0.15     0.075    no        search    sf_cold    0.183      +10.1
0.15     0.075    no        data      sf_cold    0.162      -2.8
0.30                        clean     ss_cold    0.260
0.30     0.15     yes       both      ss_cold    0.218      -16.0
0.30     0.15     yes       search    ss_cold    0.272      +4.6
0.30     0.15     yes       data      ss_cold    0.215      -17.3
0.30                        clean     sf_cold    0.195
0.30     0.15     yes       both      sf_cold    0.166      -14.9
0.30     0.15     yes       search    sf_cold    0.204      +4.5
0.30     0.15     yes       data      sf_cold    0.164      -16.3
=======  =======  ========  ========  =========  =========  ==========

At the chosen 0.15 um the halved device is 0.075 um, which is below the kit's
minimum width of 0.15 um and cannot be drawn. The 0.075 um rows are model
extrapolation, given only to show the trend. Even there, halving the whole
stack moves the delay by 3 to 4%, because the halved data device takes
match-line load away as fast as the halved search device takes current.

The 0.30 um rows show what the halving does where it can be drawn. Halving
both devices makes the search 15 to 16% faster, since the 0.15 um stack
carries almost the current of the 0.3 um one with half the load. Only a
halved search device alone slows the search, by about 4.5%.

The fault "compare-stack pull-down width halved" therefore cannot be planted
at the chosen width, and at any drawable width up to 0.3 um it would speed
the search up. Following DR3, its entry stays in as a listed miss with the
narrow-width reason, and the compare width is not widened for it.

Storage half
------------

The storage figures are defined as in the cell specification.

* Hold SNM is the smaller lobe of the butterfly with the word line low and
  both bit lines at VDD. Read SNM is the same with the word line at VDD. Both
  curves are traced in one DC sweep in axes turned by 45 degrees, each half
  inverter with its access device on its output.
* Write trip is the highest bit-line level at which the half flips with the
  other bit line at VDD and the word line at VDD. One DC sweep lowers BL until
  the half flips to 0, restores BL, then lowers BLB until it flips back. The
  sweep carries the state from point to point, and the figure is the lower of
  the two trip levels.
* Write time runs from the word line at 50% (50 ps edge) to the crossing of
  the storage nodes, with ideal bit-line drivers. Half D1 is written 0 over 1
  and half D2 1 over 0 in the same pulse, and the figure is the worse.

The candidates below were run with ``python3 sizing/run.py storage``
(``build/sizing/storage.txt``) at the corners that limit the cell.

=========  ==========  ==========  ==========  ==========
Candidate  Access W    Pull-down   Pull-up W   Pull-up L
           (um)        W (um)      (um)        (um)
=========  ==========  ==========  ==========  ==========
a          0.15        0.20        0.15        0.13
b          0.20        0.30        0.15        0.13
c          0.15        0.30        0.15        0.13
d          0.20        0.40        0.15        0.13
e          0.20        0.30        0.15        0.26
=========  ==========  ==========  ==========  ==========

Every other length is 0.13 um.

=========  =========  ========  ========  ========  ========
Candidate  Corner     Hold SNM  Read SNM  Write     Write
                      (mV)      (mV)      trip      time
                                          (mV)      (ns)
=========  =========  ========  ========  ========  ========
a          ss_cold    492       227       310       0.048
a          sf_cold    459       241       277       0.047
a          ff_cold    508       213       491       0.029
a          fs_hot     409       138       459       0.035
b          ss_cold    487       244       276       0.059
b          sf_cold    461       259       238       0.057
b          ff_cold    511       246       437       0.032
b          fs_hot     404       164       411       0.043
c          ss_cold    487       237       296       0.056
c          sf_cold    461       249       264       0.054
c          ff_cold    511       240       470       0.032
c          fs_hot     404       155       440       0.041
d          ss_cold    483       257       261       0.067
d          sf_cold    463       269       224       0.065
d          ff_cold    510       267       418       0.036
d          fs_hot     396       180       392       0.048
e          ss_cold    490       250       319       0.059
e          sf_cold    469       248       317       0.054
e          ff_cold    502       210       553       0.031
e          fs_hot     384       139       488       0.043
=========  =========  ========  ========  ========  ========

Every candidate passes every row by a wide margin, so we took the smallest,
candidate a. The chosen sizes at all eight corners come from
``python3 sizing/run.py cell`` (``build/sizing/cell.txt``).

=========  ========  ========  ========  ========
Corner     Hold SNM  Read SNM  Write     Write
           (mV)      (mV)      trip      time
                               (mV)      (ns)
=========  ========  ========  ========  ========
tt         488       209       423       0.035
ss_hot     448       194       364       0.048
ss_cold    492       227       310       0.048
ff_hot     452       154       561       0.030
ff_cold    508       213       491       0.029
sf_cold    459       241       277       0.047
fs_hot     409       138       459       0.035
tt_hot     455       179       457       0.036
=========  ========  ========  ========  ========

The limits are 60 mV for both SNMs and the write trip, and 2.0 ns for the
write time. The worst read SNM is at fs_hot and the worst write trip at
sf_cold, as expected. The write times are short because the bench drives the
word line and bit lines ideally. The array write bench adds the word-line
driver and the bit-line wires.

Mismatch
--------

The spread below comes from ``python3 sizing/run.py mismatch``
(``build/sizing/mismatch.txt``), with the kit's ``mos_*_mismatch`` sections
and 20 samples per row. Read SNM and write time use 20 copies of the bench
circuit in one run, so each copy draws its own deviations. The write trip
uses one run per sample, seeded 12 to 31, for the reason given under
problems. The other runs are seeded 11. The figures come from the run made
after the read SNM was limited to the sweep points whose loop nodes lie
within the supply (design review DR22). Before that fix the study read the
tail of the butterfly past its stable points at the hot corners, and gave
150.2 mV as the least read SNM at fs_hot where the lobe gives 108.2 mV.

=============  =========  ========  =========  ========  ========
Figure         Corner     Mean      Sigma      Min       Max
=============  =========  ========  =========  ========  ========
read SNM (mV)  ff_cold    204.0     9.2        183.6     216.3
read SNM (mV)  fs_hot     128.9     8.6        108.2     141.2
write trip     sf_cold    267.8     26.2       228.2     308.7
(mV)
write time     sf_cold    0.048     0.002      0.044     0.053
(ns)
write time     ss_cold    0.049     0.003      0.045     0.055
(ns)
=============  =========  ========  =========  ========  ========

The weakest sample is 48 mV above the read SNM limit and 168 mV above the
write trip limit. The sign-off's 40-sample read_snm_mc row on the extracted
bit gave 94.2 mV at fs_hot (doc/benches.rst). It draws 40 samples with the
command's own seeds on the extracted bit, so its least sample is not the
study's.

Problems found
--------------

* The design review reports that a 0.15 um pull-up with a 0.2 um access
  device failed to write at sf_cold. We did not reproduce that failure.
  Candidate b (0.2 um access, 0.3 um pull-down, 0.15 um pull-up) gave a
  238 mV write trip and a 57 ps write time at sf_cold with ideal bit-line
  drivers. The conditions of that probe (pull-down size, driver, bit-line
  load) are not recorded, so the array write bench must check the write at
  sf_cold again.
* Setting ``rndseed`` in ``.spiceinit`` or with ``ngspice -D rndseed=N`` did
  not make the mismatch draws repeat between runs. The command ``setseed N``
  given before ``source`` did, so every mismatch run is started from a small
  driver deck that seeds and then sources the netlist.
* With 20 storage halves in one write-trip DC sweep, the first flip made
  ngspice fall back to source stepping, which reset every other half, and 19
  of 20 samples reported the same trip level. The write trip is therefore run
  one half per process.

Not run
-------

The retention hold SNM, the leakage of the chosen bit and the testbenches of
the drawn bit, which this list first named, have since been run. They are
in "Probes for the second review" and "Footer" below, in doc/leakage.rst
and in doc/benches.rst. Still not run on the bit are the write with the
drawn word-line and write drivers, which comes with the block.

Probes for the second review
----------------------------

Two probes were run for the second review of the plan. Both come from
``python3 sizing/run.py review`` (``build/sizing/review.txt``), which is
part of ``make -C sizing`` and runs alone with ``make -C sizing review``. It
took about 80 s on two cores. A mismatch sample whose butterfly ends part by
more than 5 mV fails the study, because its lobe cannot be read.

Retention hold SNM
~~~~~~~~~~~~~~~~~~

The footer is not built yet, so VGND cannot come from its settled operating
point. Instead, the pull-down sources of one storage half are tied to a fixed
VGND source, with the NMOS bodies at VSS, both bit lines at VDD and the word
line low. The figure is the smaller lobe of the hold butterfly
(``snm_ret.spice``), stepped in 20 mV steps of VGND. The sweep of the turned
axes is scaled to VDD - VGND. With the sweep of ``snm.spice`` the curves part
at the sweep ends once VGND is raised, which would read as a lobe of about
VGND. At VGND = 0 the probe gives the hold SNM of the cell table. The table
gives the hold SNM in mV at each VGND.

=========  ========  ========  ========  ========  ========  ============
Corner     0 V       0.3 V     0.5 V     0.6 V     0.7 V     VGND at
                                                             60 mV (V)
=========  ========  ========  ========  ========  ========  ============
ss_cold    492.1     354.5     252.8     200.0     144.8     above 0.84
sf_cold    459.3     317.1     207.1     151.8     96.2      0.765
ss_hot     448.2     333.3     233.2     180.6     126.8     0.821
fs_hot     408.8     318.7     235.8     189.7     142.1     0.868
=========  ========  ========  ========  ========  ========  ============

The last column is interpolated between the 20 mV steps. Close to collapse
the low output falls below VGND (gate and junction currents outweigh the
pull-down, whose body is reverse biased by VGND), so the two curves no
longer meet at the sweep ends and the lobe cannot be read. The runner drops
every step from the first one whose curve ends are more than 5 mV apart. At
ss_cold that happens above 0.84 V, where the SNM is still 86 mV, so the
60 mV crossing lies beyond what this bench can read.

Mismatch uses 20 copies of the half in one run at VGND = 0.6 V, seeded 11.

=========  ========  ========  ========  ========  ========
Corner     Nominal   Min       Mean      Sigma     Max
           (mV)      (mV)      (mV)      (mV)      (mV)
=========  ========  ========  ========  ========  ========
ss_cold    200.0     181.2     191.6     7.4       206.0
sf_cold    151.8     130.8     142.9     9.2       162.0
=========  ========  ========  ========  ========  ========

The probe shows that the 60 mV hold SNM holds at every probed corner up to
VGND = 0.7 V nominally and at 0.6 V in every mismatch sample (worst 130.8 mV
at sf_cold), and that it is first lost nominally at VGND = 0.765 V at
sf_cold. The level that the diode footer settles at, and the other halves of
a segment, are outside this probe.

Search delay under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench is ``segment6.spice`` as in the compare-width study, at 0.15 um,
with the window shortened to 0.8 ns, because every miss lands within 0.3 ns.
The segment has no keeper and no footer (VGND is a 0 V source). Each sample
is one run per key sense, seeded 12 to 31, and the figure of a sample is the
worse of its two key senses. Both runs of a sample draw the same deviations,
since the two decks differ only in source levels. We checked this on the
``delvto`` of two devices.

=========  =========  =========  =========  =========  =========
Corner     Nominal    Min        Mean       Sigma      Max
           (ns)       (ns)       (ns)       (ns)       (ns)
=========  =========  =========  =========  =========  =========
ss_cold    0.218      0.209      0.228      0.013      0.251
sf_cold    0.166      0.158      0.173      0.009      0.189
=========  =========  =========  =========  =========  =========

The ``lost_states`` count was 0 in all 42 runs per corner. The mean sits 5%
(ss_cold) and 4% (sf_cold) above the nominal because each sample takes the
worse key sense. A keeper will slow the miss and wiring will add load, so
these figures are a lower bound for the laid-out segment.

The probe shows that mismatch stretches the one-bit-miss delay of the
keeperless schematic segment by at most 15% over the nominal (0.251 ns at
ss_cold), well below the 1.5 ns of the search-delay row, which also
carries the search-line wire.

Well ties
---------

Every bit-column cell carries its own ties at its lower and upper edges, and
a tie on an edge is shared with the cell that abuts there. Each cell is
therefore judged alone with its wells tied. We chose this over row cells
judged between taps for two reasons.

* The sign-off command judges a cell of kind "analog" as a block with its
  wells tied inside, which is its default. Row cells between taps would need
  the tap to be listed and to pass LVS itself, and a cell with no device
  fails LVS in that kind (design review, DR10).
* The cost in area is small. A tie is a 0.3 um diffusion strip centred on the
  edge, so half of it lies in each of the two cells that meet there.

==================  ====================  ====================
Cell                Lower edge            Upper edge
==================  ====================  ====================
tincup_store        substrate tie (VSS)   well tie (VDD)
tincup_compare      substrate tie (VSS)   substrate tie (VSS)
==================  ====================  ====================

The bit places the compare stack between its two storage halves, with the
lower half turned by 180 degrees. Each half's substrate tie then coincides
with one of the compare stack's, and the bit has well ties on its top and
bottom edges, which mirrored words share. A tie's diffusion stops 0.12 um
(substrate) or 0.24 um (well) short of the cell's side, so the ties of two
columns side by side stand at the diffusion spacing, while the Metal1 rail,
the pSD and the NWell run to the side and merge with the neighbour's.

With these sizes the bit is 4.24 um by 7.40 um between its boundaries
(31.4 um\ :sup:`2`). ``signoff run signoff/tincup_cells.toml`` reports
34.68 um\ :sup:`2` as ``tincup_bit.area_um2``, the bounding box, which also
counts the NWell that encloses the well ties 0.39 um past the top and bottom
edges. That meets the 35 um\ :sup:`2` stretch row.

Extracted column
----------------

The column study puts the extracted bits of one match line under the
segment bench's precharge PMOS and sense inverter, so that delay, search
energy and storage-node kick are read with the wire loads in place (design
review, DR14 to DR19). It is part of ``make -C sizing`` and runs alone with
``python3 sizing/run.py column``, which writes ``build/sizing/column.txt``.
The study took 32 s on two cores (``taskset -c 4,5 make -C sizing column``)
when it was first written.

Netlist
~~~~~~~

The column is the KLayout-PEX extraction of a tile of two mirrored words of
six bits, ``build/pex/tincup_tile.spice``, written by ``make pex``. Bit 0 is
at the left end, farthest from the sense, and the inner nets carry the
schematic's flattened names (``xw0b3_D1``, ``xw0b3_xcompare_NA``). The study
fails if that file has other ports, holds anything but kit devices and
capacitors, or lacks a probed net.

Every figure below comes from the tile as extracted from the bit column
with its search lines on Metal5 (``column.standin = 0``, ``make -C sizing
JOBS=4`` after the column's second pass, doc/layout.rst), so the figures
will move with the layout. Where a figure of the first pass (search lines on
Metal4) is given, it says so. Where the tile has not been extracted, the study
builds a stand-in in ``build/sizing/column`` from twelve copies of
``build/pex/tincup_bit.spice``, flattened with the tile's ports and net
names, and prints ``column.standin = 1``. The stand-in has no capacitance
between neighbouring bits or between the two words. With neither netlist in
``build/pex`` the study fails.

Benches
~~~~~~~

==========================  ==================================================
Bench                       Measures
==========================  ==================================================
``column_tile.spice``       tile instance and ``.ic`` of every storage node,
                            shared by the benches below
``column_delay.spice``      one-bit-miss delay and the precharge charge of
                            word 0
``column_energy.spice``     energy terms of two missing cycles
``column_charge.spice``     device capacitance on ML and on the search lines
``column_kick.spice``       peaks of the '0' storage nodes with a footer switch
==========================  ==================================================

Each word has its own precharge PMOS (0.5/0.13 um) and sense inverter (PMOS
0.15/0.13 um, NMOS 0.15/0.5 um) with 1 fF on MISS, as in ``segment6.spice``.
There is no keeper. Both words share the search lines, the bit lines are held
at VDD and both word lines are low. Every storage node of both words is set
with ``.ic``, and every bench prints ``lost_states``, which was 0 in all 32
runs. The benches use KLU, a 5 ps step and one thread.

One-bit-miss delay
~~~~~~~~~~~~~~~~~~

Word 0 misses in bit 0 only. Bits 1 to 4 match with a data device on and
bit 5 holds X. Word 1 holds the same values except that bit 0 matches, and a
MISS of word 1 above 50% fails the run. VGND of both words is a 0 V source.
ML starts at 0 V, PREB rises at 1.0 ns and the search lines switch at 1.2 ns
with a 50 ps edge. The delay runs from bit 0's rising search line at 50% to
MISS at 50%, and the figure is the worse of the two key senses. The ML energy
is VDD times the charge that word 0's precharge supply delivers while ML
rises from 0 V, per bit.

=========  ==========  ==========  ============  =============
Corner     Key 0 (ns)  Key 1 (ns)  Schematic     ML energy
                                   (ns)          (fJ per bit)
=========  ==========  ==========  ============  =============
ss_cold    0.462       0.463       0.218         2.16
sf_cold    0.346       0.347       0.166         2.18
tt         0.273       0.274       0.138         2.76
=========  ==========  ==========  ============  =============

The schematic column repeats the compare-width table at 0.15 um. The wire
load slows the miss by a factor of 2.0 to 2.1. With the search lines on
Metal4 the miss took 0.472 ns at ss_cold.

Search energy
~~~~~~~~~~~~~

Both words miss in every bit at tt, and both MLs start precharged. The bench
runs two cycles of 1.0 ns precharge and 2.0 ns evaluate. The search lines rise
0.2 ns after PREB and fall 0.1 ns before the cycle ends, so EVAL falls before
PREB. The figure is the energy of the second cycle, from the start of
precharge to the end of evaluate, over the tile's 12 bits (DR9).

* The precharge devices (ML term), the sense inverters, the cells and the bit
  lines each have a supply of their own.
* PREB and the search lines are ideal sources. Each is charged with VDD times
  the charge it delivers from the start of its rise to the start of its fall,
  while a CMOS driver's pull-up would conduct (DR17). That interval also
  takes in the charge that the falling ML pulls through its coupling to the
  raised line. A line that stays low costs nothing.
* Keys are written from bit 5 down to bit 0, and every bit stores the
  complement of its key bit. In the tile, each bit's SL couples by 0.27 fF to
  its own SLB and by 0.26 fF to the next bit's SLB (0.24 and 0.23 fF on
  Metal4). Keys 111111 and 000000
  raise only SL or only SLB, so no two coupled lines rise together. Keys
  101010 and 010101 raise two and three coupled pairs (0.53 and 0.79 fF, as
  the study prints them), see DR18.

=======  ======  ======  ======  ======  ======
Key      ML      SL      Sense   PREB    Total
=======  ======  ======  ======  ======  ======
111111   3.200   1.847   0.379   0.221   5.647
000000   3.211   1.798   0.379   0.221   5.608
101010   3.205   1.706   0.379   0.221   5.511
010101   3.205   1.626   0.379   0.221   5.432
=======  ======  ======  ======  ======  ======

The figures are in fJ per bit. The cells and bit lines drew less than
0.001 fJ per bit, and the total includes them. Raising coupled lines
together saves up to 0.22 fJ per bit of SL energy, as DR18 expects, so the
worst key is 111111 with 5.65 fJ per bit (5.87 fJ with the search lines on
Metal4). Its ML and SL terms come to 5.05 fJ, which is 26% over the 4.0 fJ
that DR14 aims at for ML and SL together, before the drivers, keeper, MISS
and MATCH wires are counted.

Hand figure
~~~~~~~~~~~

The hand figure is alpha C V\ :sup:`2` with every missing ML and every
raised search line switching once per cycle:
E = (sum of C_ML + sum of raised C_SL) VDD\ :sup:`2` / 12. Each C is the sum
of the capacitors on that net in the extracted netlist plus the capacitance
of the devices on the net, because the extraction holds only wire capacitors
(DR16). The device part comes from ``column_charge.spice`` on a copy of the
tile with every capacitor removed.

* For ML, both MLs are ramped from 0 V to VDD in 1 ns by sources, with the
  energy bench's stored values, the search lines low, the precharge device
  off and the sense inverter attached. The middle node behind each on data
  device is charged with ML and is counted.
* For the search lines, the key's raised lines are ramped with both MLs at
  0 V, so that no missing stack conducts.
* The leakage over each ramp is taken as twice the charge of the 0.5 ns
  quiet interval after it.

C_ML came to 2.02 fF per bit (1.11 fF wire). A search line carries 1.74 to
1.83 fF of wire over its two bits and about 0.53 fF of search-device gates
(2.27 to 2.29 fF in all).

=======  ======  ======  ======  ======  ======  ======  ==========
Key      ML      ML      Ratio   SL      SL      Ratio   One-cycle
         (sim)   (hand)          (sim)   (hand)          ML ratio
=======  ======  ======  ======  ======  ======  ======  ==========
111111   3.200   2.912   1.10    1.847   1.649   1.12    -0.02
000000   3.211   2.912   1.10    1.798   1.637   1.10    -0.02
101010   3.205   2.912   1.10    1.706   1.652   1.03    -0.02
010101   3.205   2.912   1.10    1.626   1.633   1.00    -0.02
=======  ======  ======  ======  ======  ======  ======  ==========

The study fails unless the ML term, the SL term and their sum each agree
with the hand figure within 20%, and unless the ML term of the one-cycle
window fails that check. The one-cycle window is the first cycle, which
starts with ML precharged and never pays for it (DR9). The tests hold the
method to a known capacitor (``tests/test_column.py``).

The simulation reads about 10% over the hand figure. ML and the raised
search line move against each other in every cycle: ML falls while the line
is held high, and the line falls while ML is low and its stack has just
turned off. Their coupling (0.16 fF per bit between ML and the SL and SLB of
each bit) and the channel charge of the search device are therefore paid
twice in the simulation and once in alpha C V\ :sup:`2`. The hand figure
counts the coupling between raised lines as if the neighbour were still,
which is why the SL ratio falls for keys 101010 and 010101. We take the
simulated figure and keep the hand figure as its check.

Closing the aims
~~~~~~~~~~~~~~~~

The re-track brought ML and SL from about 5.9 fJ per bit (the hand sum on
the first drawn bit) to 5.27 fJ on the tile, and the one-bit-miss delay at
ss_cold to 0.472 ns. Both miss the aims of 4.0 fJ and 0.40 ns. A search line
now carries about 1.0 fF of wire per bit, which is what an isolated
minimum-width line of the bit's height carries on any layer, and most of the
match line's 1.13 fF per bit sits in the contacts and Metal1 beside the
substrate rail and in the word line 0.58 um away. Wiring alone will not
close the energy aim, so the periphery issue takes one of these levers.
The figures below are scaled from the measured terms of key 111111 and were
not simulated.

* Segment 1 evaluates only where segment 0 matched. In every miss placement
  of the energy row only one match line per word discharges, so the ML term
  halves to 1.63 fJ and ML plus SL comes to 3.65 fJ per bit. A miss in
  segment 1 is then found after segment 0's evaluation, so the search delay
  grows by about one segment delay (0.47 ns at ss_cold) and a gate, which
  leaves about 0.5 ns of the 1.5 ns row for the search-line driver and the
  block's wires. Segment 1's footer could carry the enable per word.
* The match line swings below VDD, for example precharged by an NMOS to
  VDD - Vtn, about 0.75 V at tt. The ML term scales with the swing, to about
  2.0 fJ, so ML plus SL comes to about 4.0 fJ. The sense must then trip
  below about 0.5 V, its margin shrinks at ss_cold where Vtn is highest, and
  the keeper must hold a line that is no longer at a rail.
* Two 0.15 um fingers in each compare device (the third halved attempt
  below) gave 0.298 ns at ss_cold for 12% more ML energy in the model. That
  meets the delay aim, but costs about 0.4 fJ per bit, and it needs a drawn
  and extracted two-finger stack before it is chosen.

Storage-node kick
~~~~~~~~~~~~~~~~~

VGND of each word returns to VSS through an sg13_lv_nmos of 2/0.13 um with its
gate at VDD, a sketch of the footer's main switch. The bench starts in the
evaluate phase with both MLs precharged. The key is all ones in one run and
all zeros in the other, and its lines rise at 0.2 ns with a 50 ps edge.
Word 0 misses in every bit (DR19). Word 1 misses in bits 1 to 5 and holds X
in bit 0, so one of its '0' nodes is the D2 or D1 next to the raised line
(0.11 fF) over a bouncing VGND. For every storage node that starts low, the
peak over the run is taken above VSS and above its word's VGND, and the
larger figure of the two keys is given.

=========  ====  ==========  ==========  ==========
Corner     Word  VGND peak   Above VSS   Above VGND
                 (mV)        (mV)        (mV)
=========  ====  ==========  ==========  ==========
ff_cold    0     82.7        77.7        7.6
ff_cold    1     72.9        67.7        6.4
sf_cold    0     52.0        47.8        4.7
sf_cold    1     47.4        41.6        8.2
fs_hot     0     66.3        61.7        6.1
fs_hot     1     59.9        53.7        6.8
=========  ====  ==========  ==========  ==========

Almost all of the peak above VSS is VGND bounce, which the '0' nodes follow
through their pull-downs. The search-line edge itself adds at most 8.2 mV,
at sf_cold on the X bit of word 1. No storage node lost its state.

Halved compare devices with wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These are the three attempts behind the listed miss
``tincup:faults:compare_width_halved``, rerun on the extracted column. Each
copy of the tile netlist (``build/sizing/column/tincup_tile.*.spice``) keeps
every extracted capacitor and changes only ``w`` and ``ng`` of the 48
compare devices, data and search devices alike. Their ``as``, ``ad``, ``ps``
and ``pd`` stay as drawn for one 0.15 um finger, so the wider copies carry
the junctions of the narrow device, and their ML energy is low by whatever
junction a drawn wider device would add. The 0.075 um device is below the
kit's minimum width of 0.15 um and is model extrapolation. Delay and ML
energy are read as in the delay table.

================  =========  ========  ========  ========  =========  =========
Attempt           Corner     Delay     Halved    Change    ML energy  Halved
                             (ns)      (ns)      (%)       (fJ/bit)   (fJ/bit)
================  =========  ========  ========  ========  =========  =========
0.15 to 0.075     ss_cold    0.463     0.539     +16.4     2.16       1.99
0.15 to 0.075     sf_cold    0.347     0.405     +16.7     2.18       2.00
0.30 to 0.15      ss_cold    0.440     0.463     +5.3      2.51       2.16
0.30 to 0.15      sf_cold    0.333     0.347     +4.1      2.53       2.18
2 x 0.15 to 0.15  ss_cold    0.294     0.463     +57.8     2.43       2.16
2 x 0.15 to 0.15  sf_cold    0.222     0.347     +56.5     2.45       2.18
================  =========  ========  ========  ========  =========  =========

With wire on ML, a halved device no longer sheds match-line load as fast as
it loses current, so every halving slows the miss, unlike the schematic
segment. The chosen stack still cannot carry the fault.

* The chosen 0.15 um device halves to 0.075 um, which cannot be drawn.
* A drawable halving (0.3 to 0.15 um) moves the delay by 4.1 to 5.3%, less
  than the 15% spread of the schematic mismatch samples at ss_cold.
* Halving a two-finger stack to one finger slows the miss by 56 to 58%, but
  the chosen stack has one finger.

The entry therefore stays a listed miss with the narrow-width reason (DR3).

The last attempt also shows that, in the model, two 0.15 um fingers make the
miss 37% faster at ss_cold than one finger for 12% more ML energy, because
the narrow-width effect applies per finger. The junctions of that copy are
those of one finger, so a drawn two-finger stack needs its own extraction
before the compare width is reconsidered on it.

Match-line periphery and search-line driver
-------------------------------------------

Each segment has one ``tincup_precharge`` cell and each bit column one
``tincup_sldriver``. Their device sizes are the roles of
``tincup.floorplan.SIZES``, which both the layouts and the periphery study
read.

====================  ==============================  ========================
Cell                  Ports                           Devices
====================  ==============================  ========================
``tincup_precharge``  ML PREB MISS VDD VSS            precharge PMOS (ML, PREB,
                                                      VDD), keeper PMOS (ML,
                                                      MISS, VDD), sense
                                                      inverter ML to MISS
``tincup_sldriver``   EVAL SK SM SL SLB VDD VSS       inverters SK to SKB and
                                                      SM to SMB,
                                                      NAND3(EVAL, SK, SMB) and
                                                      NAND3(EVAL, SKB, SMB),
                                                      each with an output
                                                      inverter to SL or SLB
====================  ==============================  ========================

The NAND stacks are drawn as in ``xschem/tincup_sldriver.sch``, with SK (or
SMB) next to the output and EVAL at the foot.

Sizes
~~~~~

==============  ============  ==============
Role            Size (um)     Fingers
==============  ============  ==============
precharge       0.20/0.13     1
keeper          0.15/0.50     1
sense_p         0.15/0.13     1
sense_n         0.15/0.13     1
driver_p        0.30/0.13     2 of 0.15
driver_n        0.30/0.13     2 of 0.15
nand_p          0.15/0.13     1
nand_n          0.15/0.13     1
inverter_p      0.15/0.13     1
inverter_n      0.15/0.13     1
==============  ============  ==============

The output stage of the driver is 0.3/0.3 um in two fingers each, which
keeps the block under 8 fJ per bit (see "Search energy"). The keeper length
and the precharge width were chosen again on the compact precharge cell
(see "Compact precharge cell"), and the sense NMOS is of minimum length (see
"Sense").

Study and run
~~~~~~~~~~~~~

The study simulates the extracted cells ``build/pex/tincup_precharge.spice``
and ``build/pex/tincup_sldriver.spice`` (``make pex``). It fails unless
every role of an extraction carries its size in SIZES, with the fingers of
a role summed, because the extraction is otherwise older than the table.
Without an extraction it falls back on the schematic-level copies
``sizing/periphery_precharge.spice`` and ``sizing/periphery_sldriver.spice``.
A size given on the command line (``--size driver_n=150,130``, in nm) is
applied to a copy of the extraction in ``build/sizing/periphery``. In the
copy, the parallel fingers of a device share the new width, fingers are
dropped where one would fall below 0.15 um, and the junction areas scale
with the finger width. The perimeters and the wire stay as drawn. The
candidates below are copies made the same way.

Every figure in this section comes from the run ``make -C sizing JOBS=4``
on the compact precharge cell, the search-line driver and the tile,
extracted with the search lines on Metal5, except where a figure names
another run. Its figures are in
``build/sizing/periphery.txt``. The study
alone runs with ``python3 sizing/run.py periphery`` on the same cells. The
run printed both cells as extracted netlists with nothing resized
(``periphery.extracted.CELL = 1`` and ``periphery.resized.CELL = 0``). The
study writes ``periphery.txt`` only when none of its checks fails, and the
run wrote it. Where the text gives a difference or a ratio of printed
figures, it says so, and it derives no other figure.

Benches
~~~~~~~

=============================  ==================================================
Bench                          Measures
=============================  ==================================================
``periphery_tile.spice``       tile instance and ``.ic`` of every storage node
``periphery_load.spice``       the line load of the words beyond the tile
``periphery_trip.spice``       sense trip point, cell and candidate NMOS lengths
``periphery_keeper.spice``     ML leakage, coupling charge, keeper current and a
                               matching ML over the longest evaluate phase
``periphery_segment.spice``    one-bit miss through the driver, line edges,
                               precharge from 0 V and false misses
``periphery_timing.spice``     setup and hold trials of the driver
``periphery_leakage.spice``    static current in retention and with VGND tied
``periphery_energy.spice``     energy terms of two cycles
``periphery_charge.spice``     device capacitance of the tile's ML and lines
``periphery_devcap.spice``     gate and drain capacitance per um of width
=============================  ==================================================

The extended segment is the extracted tile with one precharge cell per word
(1 fF on MISS for the match-gate input and its wire) and the driver on
column 0, whose miss is farthest from the sense. The tile holds two of the
16 words on each search line. The other 14 are modelled per line by the
tile's own extracted wire per word (the line's capacitors in the tile, half
each) and one search-device gate per word, drawn as a single device of 14
fingers of 0.15 um with source and drain at VSS. Columns 1 to 5 are driven
by ideal 50 ps edges. Every bench that holds the tile sets all 48 storage
nodes with ``.ic`` and prints ``periphery.lost_states``, and a run whose
count is not 0 fails. The driver-only and device benches hold no storage
node and print 0. The run recorded ``periphery.lost_states = 0``.

The segment and energy benches run the same cycle. PREB is low for 1.0 ns,
EVAL rises 0.2 ns after PREB rises and stays high for 2.0 ns, and EVAL
falls 0.8 ns before PREB falls, so a cycle takes 4.0 ns. The one-bit miss
must come while EVAL is high, and a matching word must stay matched from
PREB rising to PREB falling.

Keeper
~~~~~~

The rule is written for a word that matches in all six bits at ff_hot, so
each of its twelve stacks has one device off. At ML = 0.9 VDD, the keeper
must carry at least twice what ML loses there over the longest evaluate
phase that the datasheet quotes, which we set at 100 ns:

   I_keeper(0.9 VDD) >= 2 (I_leak(0.9 VDD) + Q_couple / 100 ns)

* I_leak is the current that a source holding ML at the level delivers to
  the tile, with the lines at the key, after the middle nodes settle. It is
  the larger of keys 111111 and 000000.
* Q_couple is the charge that the rising lines move on a held ML, less the
  leakage over the same interval. The lines push ML up (the charge goes
  into the source), and the rule counts its size as a loss all the same.
* I_keeper is the current that the cell delivers into the held ML.

==============================  ======================
Figure (ff_hot)                 Value
==============================  ======================
I_leak at VDD                   25.3 nA
I_leak at 0.9 VDD               26.2 nA
Q_couple                        0.621 fC
Demand (I_leak + Q/100 ns)      32.4 nA
I_keeper, 0.15/0.5 um (drawn)   3263 nA
Margin (rule: at least 2)       100.9
I_keeper, L = 0.75 um           2152 nA (margin 66.5)
I_keeper, L = 1.0 um            1608 nA (margin 49.7)
==============================  ======================

In the same run, word 1 is precharged once and then evaluates for 100 ns
with only its keeper. Its ML stayed at or above 0.9737 VDD, and MISS peaked
at 0.0026 VDD. Every length meets the rule with a margin of 49 or more, so
the rule does not set the length. It was chosen on energy and on the
one-bit miss at ss_cold and ss_hot (see "Compact precharge cell"). With the
1.0 um keeper of the first cell, the same check gave 48.2 and an ML of at
least 0.9978 VDD.

Compact precharge cell
~~~~~~~~~~~~~~~~~~~~~~

The precharge cell was redrawn to buy energy margin before the segments
are tiled (DR23). The precharge device and the keeper now share their ML
drain, the sense NMOS stands over the sense PMOS below the lower VSS rail,
and the cell is 3.08 um wide instead of 4.04 um (doc/layout.rst). Its
wire came down from 1.27 to 1.02 fF on ML and from 0.85 to 0.70 fF on MISS
at the first cell's sizes, while PREB kept its 0.9 fF, most of which is
its 7.4 um track.

The keeper length was chosen again from 0.5, 0.75 and 1.0 um, and the
precharge device was tried at 0.2 um. The figures of this part come from
the candidate table of the run on the compact cell with the search lines
still on Metal4 (``make -C sizing JOBS=4`` at commit b736d78), whose
segment figures are the worse of ss_cold and ss_hot.

================  ==========  ========  ==========  ==========
Keeper L (um)     Margin      SL to     Precharge   Total
                  (rule 2)    MISS      (ns)        (fJ per bit)
                              (ns)
================  ==========  ========  ==========  ==========
0.5 (chosen)      97.7        0.838     0.828       7.027
0.75              64.4        0.805     0.858       7.081
1.0               48.1        0.804     0.881       7.158
================  ==========  ========  ==========  ==========

We chose 0.5 um. It saves 0.131 fJ per bit against 1.0 um and 0.054 fJ
against 0.75 um (differences), and its one-bit miss is 4% longer than
theirs (a ratio), still within 1% of the first cell's 0.835 ns. The
0.2 um precharge device saves 0.064 fJ against 0.3 um (the rows "keeper L
1.0" and "keeper L 1.0, precharge 0.3") and needs 0.828 ns of the 1.0 ns
precharge phase at ss_hot. A 0.15 um device would save 0.032 fJ more for
0.863 ns, and we kept the margin.

The table gives each lever of the probe on copies of the extracted decks
against what the drawn and extracted cell gave. The energy of the first
cell is the 7.360 fJ of its table (``make -C sizing`` before the redraw).

=====================================  =========  ==========================
Lever                                  Probe      Drawn cell
                                       (fJ)       (fJ per bit)
=====================================  =========  ==========================
cell wire on ML, MISS and PREB halved  0.43       0.110, with the shared
and the ML drain shared (0.03)                    drain: 7.250 from
                                                  ``python3 sizing/run.py
                                                  periphery`` on the
                                                  redrawn cell at the first
                                                  sizes
keeper 0.15/0.5 instead of 0.15/1.0    0.13       0.131
precharge 0.2 um instead of 0.3 um     0.07       0.064
all three                              0.66       0.332 (7.028)
=====================================  =========  ==========================

The wire lever gave a quarter of the probe's figure. The probe halved
every capacitor of the cell's wire, but the PREB track is as long as the
word pitch, and about half of the ML and MISS wire lies in the contacts,
the via stacks and the Metal1 pads that each device needs. We tried a
third change, the PREB track on Metal4, which took PREB from 0.89 to
0.81 fF and the ML to PREB coupling from 0.18 to 0.11 fF in the extraction
(about 0.04 fJ per bit, not simulated). It was not kept, because the
floorplan keeps vertical wires on Metal2. The cell's share of the table
dropped by 0.332 fJ per bit, short of the 0.4 fJ that the precharge cell
was to buy, and ``tincup:study:energy_margin`` in ``signoff/pending``
carries the difference to the bit column's redraw.

Sense
~~~~~

DR6 asks for a trip point set high by a long-channel NMOS with a
near-minimum PMOS. The PMOS is 0.15/0.13 um. In this kit, though, a long
enough NMOS raises the trip at every corner except ss_cold and sf_cold,
where the miss is slowest. There the minimum-length lv NMOS is the
relatively weaker device, so the minimum length gives the highest trip of
the four, and every extra micron of gate adds to the ML load. The table
gives the trip point of the drawn cell in volts, and that of the candidate
NMOS lengths as a fraction of VDD. The drawn cell has the 0.13 um NMOS, so
its trip over VDD is the L 0.13 column.

=========  =========  =========  =========  =========  =========
Corner     Cell       L 0.13     L 0.5      L 1.0      L 2.0
           (V)        (VDD)      (VDD)      (VDD)      (VDD)
=========  =========  =========  =========  =========  =========
tt         0.570      0.475      0.463      0.489      0.520
ss_hot     0.514      0.476      0.448      0.469      0.496
ss_cold    0.525      0.486      0.436      0.437      0.445
ff_hot     0.597      0.452      0.508      0.564      0.619
ff_cold    0.625      0.473      0.482      0.517      0.556
sf_cold    0.572      0.529      0.494      0.506      0.525
fs_hot     0.460      0.426      0.420      0.455      0.494
tt_hot     0.556      0.463      0.478      0.517      0.558
=========  =========  =========  =========  =========  =========

We chose the 0.13 um NMOS, which puts the trip between 0.426 and 0.529 VDD.
That departs from the long NMOS of DR6. A 0.5 um NMOS (candidate
"sense_n L 0.5") slows the miss from SL to 0.850 ns, against 0.816 ns, and
costs 0.240 fJ per bit at tt (a difference of the candidate totals). The
PMOS stays at the minimum that DR6 sets for the retention row.

One-bit miss
~~~~~~~~~~~~

Word 0 misses in bit 0 only, bits 1 to 4 match with a data device on and
bit 5 holds X. Word 1 matches, and a MISS of word 1 above 50% between PREB
rising and PREB falling fails the run. ML starts at 0 V, so the first
precharge is the one from 0 V. The figures are the worse of the two key
senses. "SL" is the driven line at the driver output, and "down" runs from
EVAL falling (50%) to the line at 10% of VDD.

=========  ========  ========  ========  ========  ========  =========
Corner     EVAL to   SL to     EVAL to   SL rise   SL down   Precharge
           MISS      MISS      SL        10-90%    (ps)      to 98%
           (ns)      (ns)      (ps)      (ps)                (ns)
=========  ========  ========  ========  ========  ========  =========
tt         0.701     0.423     277       291       274       0.484
ss_hot     1.279     0.790     489       508       461       0.818
ss_cold    1.268     0.818     450       419       415       0.718
ff_hot     0.526     0.305     221       251       228       0.376
ff_cold    0.453     0.263     190       203       191       0.299
sf_cold    0.909     0.578     332       292       329       0.485
fs_hot     0.935     0.546     389       448       353       0.710
tt_hot     0.753     0.448     306       337       302       0.535
=========  ========  ========  ========  ========  ========  =========

search_delay runs from the search-line edge to the sense output and is
limited to 1.5 ns (``signoff/tincup_array.limits.toml``). SL to MISS is
0.818 ns at its worst corner (ss_cold), 0.682 ns under the limit (a
difference). EVAL to MISS, which adds the driver, is 1.279 ns at ss_hot.
Against the first precharge cell with the search lines on Metal4 (0.826 ns
at ss_cold, 0.835 ns at ss_hot) the worst SL to MISS is 2% shorter (a
ratio). The precharge from 0 V takes up to 22% longer (0.818 against
0.671 ns at ss_hot), because the precharge device went from 0.3 to
0.2 um. It stays within the 1.0 ns phase with 0.182 ns to spare (a
difference).
The wire of the block between the driver and the far word is modelled only
by its capacitance, since the extraction holds no resistance.

EVAL to PREB gap
~~~~~~~~~~~~~~~~

The driven line must be below 10% of VDD when PREB falls, so that no
missing stack conducts into the precharge (DR2). The study fails if the
line's fall ("SL down" above) at any corner is longer than the benches'
gap, and records the longest as ``periphery.gap.needed_ps``. The run
printed "EVAL must fall 461 ps before PREB (ss_hot); the benches use
0.8 ns".

The datasheet must quote 0.8 ns, the gap with which every figure in this
section was simulated. It leaves 339 ps beyond the fall at ss_hot (a
difference). No shorter gap was run apart from one energy check. With EVAL
falling 0.1 ns before PREB, the ML term at tt reads 3.768 fJ per bit
against 3.349 fJ, because the line is still high when the precharge starts
and the missing stacks conduct into it.

The fall starts when the NAND output rises through one 0.15 um PMOS, which
charges the output stage's gates, the NAND's drains and their wire. Because
EVAL sits at the foot of each stack, the two middle nodes of the NAND follow
the output up as well. The output NMOS then empties the line. The candidate
table (worse of ss_cold and ss_hot) shows what each part does.

* A 0.3 um NAND PMOS shortens the fall from 450 to 406 ps and costs
  0.082 fJ per bit (differences of the candidate figures).
* The output NMOS sets most of the fall, through the narrow-width effect of
  its fingers. One finger takes 688 ps at 0.15 um ("driver 0.3/0.15") and
  701 ps at 0.2 um. The chosen two fingers of 0.15 um take 450 ps, and two
  fingers of 0.3 um take 422 ps.
* EVAL next to the output (a copy with the gates of the top and bottom
  NMOS swapped in both stacks) shortens the fall to 429 ps and saves
  0.054 fJ per bit, because the middle nodes then stay low.

Fourfold keeper
~~~~~~~~~~~~~~~

The copy has the keeper four times as wide (0.6/0.5 um) and is otherwise
the chosen segment. It is a copy of the extracted precharge cell with the
keeper resized, so its ML drain junction grows with the width.

=========  ========  ===================================
Corner     Clean     Fourfold
           SL to     SL to MISS
           MISS
           (ns)
=========  ========  ===================================
ss_cold    0.818     no miss while EVAL was high (2.0 ns)
sf_cold    0.578     no miss while EVAL was high (2.0 ns)
=========  ========  ===================================

A miss that does not come in the evaluate window is printed as such and
reads as the window length, which fails search_delay. The study aims the
fault at search_delay when the copy's miss is at least 10% over that
limit, so the run printed "aimed at search_delay at ss_cold". With the
first cell's 0.15/1.0 um keeper the fourfold copy (0.6/1.0 um) still missed
at 1.474 ns at ss_cold, 0.026 ns under the limit, and the fault was aimed
at the datasheet's own delay row. The 0.5 um keeper carries twice the
current of the 1.0 um one, so four of them hold a missing ML against the
compare stack.

Setup and hold
~~~~~~~~~~~~~~

A trial drives one driver with both lines loaded by 16 words (the tile's
wire per word and one gate each). EVAL rises at 0.5 ns and stays high for
2.0 ns. The key or mask changes from its old state to the new one a setup
time before EVAL rises, and back a hold time after EVAL falls, both counted
between 50% points with 50 ps edges.

=========  ===================  ===================  ================
Case       Old (SK, SM)         New (SK, SM)         Selected line
=========  ===================  ===================  ================
keyrise    (0, 0)               (1, 0)               SL
keyfall    (1, 0)               (0, 0)               SLB
maskon     (1, 0)               (1, 1)               none
maskoff    (1, 1)               (1, 0)               SL
=========  ===================  ===================  ================

A setup trial passes when every line but the selected one stays below 10%
of VDD and the selected line reaches 90% of VDD no more than 10% later,
counted from EVAL, than with a settled key. We read "reaches its level"
that way, because a line that rises late lengthens the search. A hold
trial passes when every other line stays below 10% and the selected line
is still above 90% when EVAL crosses 50%. Each limit is found by bisection
between -1000 and 320 ps, which must fail at the lower end and pass at the
upper end, to 5 ps, and the passing end is kept. The table gives the
largest limit of the four cases at each corner.

=========  =========  ========  =========  ========
Corner     Setup      Case      Hold       Case
           (ps)                 (ps)
=========  =========  ========  =========  ========
tt         26         maskoff   -98        keyrise
ss_hot     52         maskoff   -170       keyrise
ss_cold    49         maskoff   -160       keyrise
ff_hot     13         maskoff   -72        keyrise
ff_cold    16         maskoff   -67        keyrise
sf_cold    29         maskoff   -116       keyrise
fs_hot     39         maskoff   -131       keyrise
tt_hot     26         maskoff   -103       keyrise
=========  =========  ========  =========  ========

The mask sets the setup at every corner, because a mask that clears late
holds the selected line back by the SM inverter. Every hold is negative,
because a key that changes back shortly before EVAL falls reaches the line
only after the driver's delay. The datasheet can quote 55 ps setup and
0 ps hold, which cover the worst corners (52 ps at ss_hot and -67 ps at
ff_cold).

With the search lines on Metal4 the setup was at most 49 ps (ss_hot) and
44 ps at ss_cold, so the line on Metal5 needs up to 11% more setup (a
ratio, at ss_cold). The trial holds the selected line to 10% over its
settled rise, and that rise is now shorter (419 against 451 ps at
ss_cold), so the same late mask costs a larger share of it. The quoted
setup rose from 50 to 55 ps with it.

False misses
~~~~~~~~~~~~

Both words store the key in every bit, so each of the 24 stacks has one
device off. Bit 0's key changes from its complement at that corner's setup
limit and back at its hold limit, through the driver. A matching word
whose MISS passes 50% of VDD between PREB rising and PREB falling counts
as a false miss. Both key senses were run at ff_hot and fs_hot, and the
count was 0 at both.

Retention leakage
~~~~~~~~~~~~~~~~~

Both words of the tile hold the same value with their precharge cells, ML
held by the precharge device (PREB low), the search lines low, the bit
lines at VDD and the word lines low, at tt_hot. The footer is a sketch:
main switch 2.0/0.13 um (ACT low), diode-connected device 0.3/0.13 um and
stacked switch 0.3/0.13 um (RET high). The ungated segment has VGND tied to
VSS. The bench finds the operating point with a holding element on every
storage half, which pushes back only when the half comes within 0.1 V of
its flipped state. The study fails if a holding element carries more than
1 pA, and the run passed. The current is the power of every source at its
standby level over VDD, so the sources at 0 V count nothing.

=======  ==========  ==========  ===========  ==========  ========
Stored   Retention   Tied        Periphery    VGND        Ratio
         (nA)        (nA)        tied (nA)    (mV)        (%)
=======  ==========  ==========  ===========  ==========  ========
0        9.07        24.78       5.09         148.7       36.6
1        9.07        24.78       5.09         148.7       36.6
X        9.03        22.55       2.86         148.5       40.1
=======  ==========  ==========  ===========  ==========  ========

The worst figure, 40.1%, is with every bit line at VDD. That meets the 50%
of retention_leakage, but with the bit lines at the X levels of the standby
bias the row fails. The figure is above the 35% of
retention_leakage_stretch (``signoff/tincup_array.limits.toml``). The
periphery supply draws 0.58 to 0.61 nA in retention. With VGND tied it
draws 2.86 to 5.09 nA, because it also feeds the leakage of ML into the
stacks.

Search energy
~~~~~~~~~~~~~

The energy bench has a driver on every column and both words missing in
every bit, at tt, over the second of two cycles (DR9). The terms are:

* ML: the precharge cells' supply charge from the start of the cycle to
  EVAL rising, times VDD. Sense and keeper: the same supply for the rest of
  the cycle.
* SL wire and gates: the charge that passes each rising line's driver
  output while it rises and is held, read by a 0 V source at the output.
* SL driver: the drivers' supply charge less that line charge, from a run
  in which both words match, so only the lines and drivers switch.
* PREB and EVAL: ideal sources charged with VDD times what they deliver
  from one edge before their rise to the start of their fall (DR17).
  The window opens early because ngspice loses part of the first step of
  an ideal edge when the window opens on it.

ML, sense and PREB are per 12 tile bits. The lines, drivers and EVAL serve
16 words, so they are per 96 bits. The hand figure is alpha C V\ :sup:`2`
with every missing ML and every rising line switching once (DR16). C_ML is
the tile's ML wire, the tile's device charge (``periphery_charge.spice`` on
a copy without capacitors), the cell's ML devices and the cell's ML wire.
C_SL is the tile's line wire scaled to 16 words and the device charge of
the tile and the further gates. The cell devices use the gate and drain
capacitance per um from ``periphery_devcap.spice`` (lv NMOS 1.68 fF/um gate
at 0.13 um and 0.91 fF/um drain, lv PMOS 1.42 and 0.75 fF/um). The
driver's figure is its output node, its NAND node and their devices, with
the extracted wire of the nets that switch when that line rises (TRUEB and
SL, or COMPB and SLB). EVAL adds the cell's EVAL wire. MISS and PREB add the
precharge cell's wire on them.

==================  ==========  ========  ===================================
Term (fJ per bit)   Sim         Hand      Hand C
==================  ==========  ========  ===================================
ML                  3.349       2.943     12.26 fF per word
SL wire and gates   1.611       1.583     17.59 fF per line
SL driver           0.587       0.429     4.77 fF per column (SL side)
Sense and keeper    0.765       0.617     2.57 fF on MISS per word
PREB                0.346       0.284     1.18 fF per word
EVAL                0.169       0.161     1.79 fF per column
Cells, bit lines    0.001
**Total**           **6.826**
==================  ==========  ========  ===================================

Key 111111, with no two coupled lines rising together, was the worse of
111111 and 101010 (6.826 against 6.824 fJ). The study fails unless the ML
term and the lines with their drivers (matching run) agree with the hand
figure within 20%, and unless the ML term of the first cycle, which starts
precharged, fails that check. The ratios were 1.138 and 1.078 for key
111111 (1.141 and 1.069 for 101010), and the first cycle's ML ratio was
-0.034.

The row of the specification takes the worst of three placements of the
misses: in segment 0 of every word, in segment 1, and in both. The tile's
two words stand for a word's two segments, and the study runs each key with
word 0 alone missing, word 1 alone missing and both missing. The study
fails unless a one-word placement holds its ML term within 20% of half the
hand figure and draws less than both words missing.

=============  ==========  ==========  ==========
Key            Word 0      Word 1      Both
               missing     missing     missing
=============  ==========  ==========  ==========
111111         4.722       4.722       6.826
101010         4.716       4.716       6.824
=============  ==========  ==========  ==========

The figures are fJ per bit over the tile's 12 bits. With one word missing
the ML term is 1.712 fJ (1.164 of the hand figure's half) for key 111111,
and the lines, drivers and PREB cost what they cost with both missing. The ML term reads high for the reason given under the extracted
column (ML and the raised line move against each other), and more so here
because the precharge window also holds what the keeper and the sense draw
while ML rises. The periphery cells' own wire makes up 0.928 fJ per bit of
the hand figure (1.051 fJ with the first precharge cell).

Block wiring is not in the bench. Its allowance is taken at the tile's
line capacitance per um (0.1187 fF/um with the search lines on Metal5,
0.1326 fF/um on Metal4), with each net switching once per search.

===============================================  ============  ==============
Net                                              Length or C   fJ per bit
===============================================  ============  ==============
PREB trunk over 16 words                         118.4 um      0.105
EVAL trunk over 12 columns                       50.88 um      0.045
MATCH per word, 6 columns of wire and 3 drains   3.43 fF       0.412
MISS wire and match-gate input                   in bench      (1 fF on MISS)
**Allowance**                                                  **0.562**
===============================================  ============  ==============

With the allowance the block comes to 7.388 fJ per bit. The run printed
"worst key 111111: 6.826 fJ per bit, 7.388 with 0.562 of block wiring,
limit 8". The margin to the 8 fJ of search_energy is 0.61 fJ (a
difference), against 0.02 fJ with the first precharge cell (7.982 fJ) and
0.35 fJ with the compact cell and the search lines on Metal4 (7.650 fJ). The
allowance is an estimate at the tile's capacitance per um rather than an
extraction of the block. MATCH is taken from a plain NOR of the two MISS
outputs, which rises and falls in every cycle for a missing word.

Note that the PREB and EVAL trunks of the allowance are the cells' own
tracks abutted (7.4 um of PREB per precharge cell, 4.24 um of EVAL per
driver), whose capacitance the bench already holds in the extracted cells.
The allowance therefore counts them twice, 0.150 fJ per bit of its
0.562 fJ. We keep the allowance as it stands until the block's extraction
replaces it, so the estimate errs high.

Should the extracted block miss 8 fJ, these levers remain. The first three
are differences of the block column of the candidate table.

* EVAL next to the output saves 0.052 fJ and shortens the line's fall, but
  the NAND stacks must be redrawn and extracted.
* A one-finger output NMOS ("driver 0.3/0.15") saves 0.071 fJ, but the
  line's fall grows to 731 ps of the 0.8 ns gap.
* A 0.15 um precharge device saves 0.032 fJ over the chosen 0.2 um one
  and needs 0.852 ns of the 1.0 ns precharge phase.
* The levers of "Closing the aims" (a second segment that evaluates only
  where segment 0 matched, or a match line that swings below VDD) act on
  the ML and sense terms. Neither was simulated with the periphery.

Energy margin
~~~~~~~~~~~~~

The block is to be tiled once the study's block estimate, with MATCH from
a plain NOR of the two MISS outputs, is at most 7.0 fJ per bit (DR23). The
compact precharge cell and the second pass on the bit column bought this
much, each figure from the run named beside it.

==========================================  ========  ========  ==================
Step                                        Table     Block     Run
                                            (fJ)      (fJ)
==========================================  ========  ========  ==================
first precharge cell, search lines Metal4   7.360     7.982     ``make -C
                                                                sizing`` at
                                                                4c3d581
compact precharge cell                      7.028     7.650     the same at
                                                                b736d78
search lines on Metal5                      6.826     7.388     the run of this
                                                                section
==========================================  ========  ========  ==================

The block estimate stays 0.388 fJ over 7.0 fJ. Three attempts on the bit
column stand behind it (doc/layout.rst, "Column wire, second pass").

* Odd columns mirrored with the ML drains shared at the column edges. The
  worst search on the tile rose from 5.87 to 6.35 fJ per bit, because every
  edge contact needed a Metal1 run along the substrate rail to a free
  Metal2 slot. Not kept.
* The match line raised 0.225 um away from the lower word line. ML rose by
  0.48 fF a word, because it came nearer the search lines' via pads and
  VGND. Not kept.
* The search lines on Metal5. The tile's worst search fell from 5.87 to
  5.65 fJ per bit, and the block estimate from 7.650 to 7.388 fJ. Kept.

Two terms of the estimate remain for other parts. The allowance counts the
PREB and EVAL trunks twice (0.150 fJ, see "Search energy"), which the
block's extraction will settle, and the 1 fF stand-in on MISS is to fall to
0.5 fF with the match gate (about 0.13 fJ by the probe of DR23). Both
together would bring the estimate to about 7.1 fJ. The row
``tincup:study:energy_margin`` in ``signoff/pending`` carries the figure.

Candidates
~~~~~~~~~~

Each row changes one role, or both output devices, from the chosen sizes
in a copy of the extraction, made as described above. The segment figures
are the worse of ss_cold and ss_hot for key 1, and the energy terms are
those of the missing run at tt for key 111111 (fJ per bit). "block" adds
the 0.562 fJ allowance. The table is as the run printed it.

===========================  ======  ======  =====  =====  ======  =====  =====  ======  =====  =====
Candidate                    SL to   EVAL    Rise   Down   Pre-    ML     Sense  Driver  Total  Block
                             MISS    to      (ps)   (ps)   charge
                             (ns)    MISS                  (ns)
                                     (ns)
===========================  ======  ======  =====  =====  ======  =====  =====  ======  =====  =====
chosen                       0.816   1.251   496    450    0.816   3.349  0.765  0.587   6.825  7.388
precharge 0.15               0.814   1.249   496    450    0.852   3.338  0.766  0.587   6.793  7.355
keeper L 0.75                0.783   1.241   496    450    0.847   3.428  0.740  0.587   6.880  7.442
keeper L 1.0                 0.783   1.245   496    450    0.869   3.504  0.740  0.587   6.956  7.519
keeper L 2.0                 0.824   1.287   496    450    0.938   3.802  0.805  0.587   7.319  7.881
keeper L 1.0, precharge 0.3  0.788   1.251   496    450    0.641   3.523  0.741  0.587   7.021  7.583
sense_n L 0.5                0.850   1.294   496    450    0.897   3.492  0.861  0.587   7.065  7.627
nand_p 0.3                   0.815   1.277   499    406    0.816   3.349  0.764  0.625   6.907  7.470
driver_n 0.2                 0.814   1.236   491    701    0.816   3.332  0.764  0.551   6.772  7.334
driver_n 0.6                 0.819   1.292   510    422    0.816   3.355  0.765  0.685   6.930  7.493
driver 0.6/0.3               0.784   1.182   363    477    0.816   3.348  0.757  0.670   6.899  7.462
driver 0.3/0.15              0.813   1.229   489    688    0.816   3.332  0.764  0.534   6.754  7.316
EVAL at output               0.816   1.233   496    429    0.816   3.349  0.765  0.538   6.771  7.334
===========================  ======  ======  =====  =====  ======  =====  =====  ======  =====  =====

The "chosen" row is the drawn cells at the sizes above. It is the study's
candidate "driver 0.3/0.3", the output stage 0.3/0.3 um in two fingers
each, which the study leaves out of the list because it equals SIZES. Its
total leaves out the cells and bit lines, so it reads 0.001 fJ below the
energy table (6.825 against 6.826). Its SL figure is key 1 only, against
the worse of both keys in the one-bit-miss table (0.816 against 0.818 ns).
The row "keeper L 1.0, precharge 0.3" is the compact cell at the first
cell's sizes.
In the copies, the output NMOS keeps one finger at 0.15 and 0.2 um, and
two fingers share 0.6 um.

Not run
~~~~~~~

* The figures here come from ``make -C sizing`` alone.
* The candidates are resized copies of the drawn cells, not drawn cells.
  Their perimeters and wire are those of the chosen sizes, and EVAL next to
  the output is a copy with two gates swapped per stack.
* No EVAL-to-PREB gap other than 0.8 ns was simulated, apart from the
  0.1 ns energy check.
* The search line between the driver and the far word has no resistance in
  the benches. The footer is a sketch for the leakage ratio, not the drawn
  footer, and its active-mode bounce is not in the delay benches (VGND is a
  0 V source there).
* Mismatch of the periphery, the MATCH gate itself and the block's 16-word
  extraction.

Footer
------

Each segment's VGND returns to VSS through one ``tincup_footer``, the
multi-mode data-retention footer of "Super-Cutoff Power Gating TCAM Design
with Leakage Current Reduction" (section 5.4.1). Its sizes are the footer
roles of ``tincup.floorplan.SIZES``.

=================  ======================  ==================================
Cell               Ports                   Devices
=================  ======================  ==================================
``tincup_footer``  VGND ACT RET VDD VSS    main switch (VGND to VSS, gate
                                           ACT), diode-connected device (gate
                                           and drain on VGND, source on
                                           INNER), stacked switch (INNER to
                                           VSS, gate RET)
=================  ======================  ==================================

=========  =====  =====  ================================================
Mode       ACT    RET    Footer
=========  =====  =====  ================================================
active     1      1      every device on, VGND near VSS
retention  0      1      VGND rises until the diode path carries the
                         cells' leakage
cut-off    0      0      VGND floats up, data is not kept
=========  =====  =====  ================================================

Sizes
~~~~~

=================  ============  =============
Role               Size (um)     Fingers
=================  ============  =============
footer_main        2.00/0.13     4 of 0.5
footer_diode       0.30/0.13     1
footer_retain      0.30/0.13     1
=================  ============  =============

These are the preliminary sizes of SIZES, and we keep them.

* The footer penalty is 5.2% at its worst corner (ss_cold), under the 10%
  we aimed at and far under the 25% of footer_penalty, so the main switch
  need not grow.
* Retention leakage at tt_hot is 39.8% (all X) with every bit line at VDD.
  That meets the 50% of retention_leakage, but with the bit lines at the X
  levels of the standby bias the row fails. The figure is over the 35% of
  retention_leakage_stretch, and no footer candidate reaches 35% (see
  "Candidates").
* The retention hold SNM of the weakest half is 400 mV at ss_hot and at
  least 372 mV at every corner, against 60 mV.

Study and run
~~~~~~~~~~~~~

The study is part of ``make -C sizing`` and runs alone with
``make -C sizing footer`` or ``python3 sizing/run.py footer``. It writes
``build/sizing/footer.txt`` only when none of its checks fails. Every
figure in this section comes from one run, ``make -C sizing JOBS=4`` on
the compact precharge cell (0.2 um precharge device, 0.15/0.5 um keeper)
with the search lines on Metal5. The two redraws moved only the bounce,
the penalty and the leakage currents, by at most 0.6 points of penalty (a
difference). Where the text gives a difference or a
ratio of printed figures, it says so.

The corners are those of ``signoff/tincup_cells.limits.toml``, and the study
fails if that file names a corner the runner does not know. The segment is
word 0 of the extracted tile (``build/pex/tincup_tile.spice``) with the
extracted precharge cell and 1 fF on MISS. The footer is the extraction
``build/pex/tincup_footer.spice``, which the study holds to SIZES role by
role with the fingers of a role summed. Without that file it uses the
schematic-level ``sizing/footer_cell.spice``. The run printed
``footer.extracted = 1`` and ``footer.column_standin = 0``.

Benches
~~~~~~~

=========================  ==================================================
Bench                      Measures
=========================  ==================================================
``footer_cell.spice``      schematic-level footer, main switch in fingers of
                           0.5 um as drawn
``footer_static.spice``    operating points in active, retention and cut-off
                           mode and with VGND strapped, on-resistance, and
                           the retention butterflies of word 0
``footer_search.spice``    one-bit miss, gated and ungated, and the VGND
                           bounce of six missing bits
=========================  ==================================================

In the static bench both words hold the same value, each with its own
precharge cell and footer. ML is held by the precharge device (PREB low),
the search lines are low, the bit lines are at VDD and the word lines are
low. Each operating point starts from a ``.nodeset`` of the stored values,
and every storage half has a holding element that pushes back only when
the half comes within 0.1 V of its flipped state. The modes are reached in
turn by changing ACT and RET, and the strapped segment by a 1 mOhm strap
from VGND to VSS with ACT and RET low. The study fails if a
holding element carries more than 1 pA in active mode, in retention or
strapped. A storage node that stands more than 10% of its word's swing
(VGND to VDD) from its rail counts in ``footer.lost_states``, which the run
recorded as 0. In cut-off the data need not be kept, so that mode is left
out of the count and its holding current is recorded instead.

The search bench is the column delay bench with the extracted precharge
cell. ML starts at 0 V, PREB rises at 1.0 ns and the search lines switch at
1.2 ns with a 50 ps edge. Word 0 misses in bit 0 only and word 1 matches,
and a MISS of word 1 above 50% fails the run. The delay runs from bit 0's
rising line to MISS, both at 50%, and is the worse of the two key senses.
The gated segment has both footers in active mode and the ungated one has
VGND tied to VSS. For the bounce, word 0 misses in all six bits (key 1).

VGND by mode
~~~~~~~~~~~~

Active and retention levels are the highest over all 0, all 1 and all X,
and cut-off the highest as well. The bounce is the peak of VGND after the
lines switch, with all six bits missing.

=========  ===========  ===========  ===========  ===========
Corner     Active       Retention    Cut-off      Bounce
           (uV)         (mV)         (mV)         (mV)
=========  ===========  ===========  ===========  ===========
tt         0.1          122.6        435.7        69.6
ss_hot     0.6          144.1        579.3        57.6
ss_cold    0.0          205.0        603.8        50.0
ff_hot     38.5         186.7        1128.0       95.5
ff_cold    0.1          155.1        791.6        86.2
sf_cold    0.0          196.3        881.9        54.6
fs_hot     12.0         121.6        262.7        70.4
tt_hot     5.4          151.2        616.7        75.7
=========  ===========  ===========  ===========  ===========

Retention VGND is highest at ss_cold and lowest at fs_hot. In cut-off at
ff_hot the holding elements carried up to 174 pA, so the cells
would not keep their data there. That cut-off level is taken with the data
held and is therefore an estimate.

Retention leakage
~~~~~~~~~~~~~~~~~

The current is the power of every source at its standby level (VDD, the
cells, the bit lines, ACT and RET) over VDD, at tt_hot.

=======  ==========  ==========  ==========  ========
Stored   Retention   Strapped    VGND        Ratio
         (nA)        (nA)        (mV)        (%)
=======  ==========  ==========  ==========  ========
0        8.98        24.73       151.2       36.3
1        8.98        24.73       151.2       36.3
X        8.95        22.50       151.1       39.8
=======  ==========  ==========  ==========  ========

The figures agree with the sketch footer of the periphery study (40.1% for
all X) within 0.3 points (a difference).

Footer penalty
~~~~~~~~~~~~~~

==========  ==========  ==========  ==========
Corner      Ungated     Gated       Penalty
            (ns)        (ns)        (%)
==========  ==========  ==========  ==========
tt          0.352       0.366       4.1
ss_hot      0.635       0.663       4.4
ss_cold     0.664       0.698       5.2
ff_hot      0.272       0.284       4.3
ff_cold     0.227       0.237       4.1
sf_cold     0.485       0.510       5.2
fs_hot      0.448       0.468       4.4
tt_hot      0.377       0.393       4.2
==========  ==========  ==========  ==========

Retention SNM
~~~~~~~~~~~~~

Word 0's VGND is held at its settled retention level and each of its
storage halves has its inverter gates moved to nets of their own (in a copy
of the tile). An E source per gate either closes the loop exactly or traces
the butterfly in axes turned by 45 degrees, as ``snm_ret.spice`` does, with
a 5 mV sweep step. The twelve halves share only nets held by sources, so
they are swept together and each gives its own butterfly. Word 1 keeps its
loops and holding elements. A butterfly whose ends part by more than 5 mV
fails the run. The figure is the weakest half, least over the three stored
values.

==========  ======  ========  ========  ========  =======  ========  ======  ========
Corner      tt      ss_hot    ss_cold   ff_hot    ff_cold  sf_cold   fs_hot  tt_hot
==========  ======  ========  ========  ========  =======  ========  ======  ========
SNM (mV)    453.8   400.0     401.0     410.4     468.0    372.1     376.6   414.9
==========  ======  ========  ========  ========  =======  ========  ======  ========

The twelve halves read the same to 1 uV in the run logs
(``build/sizing/runs/footer_static_*/ngspice.log``), because the extracted
halves are drawn alike and the sweep is static.

Diode deleted
~~~~~~~~~~~~~

The copy drops the device gated by VGND from the footer netlist and is
run through the static bench. Its figures are the highest VGND and the
least SNM over the three stored values.

==========  ==========  ==========  ================
Corner      VGND (mV)   SNM (mV)    Lost nodes
==========  ==========  ==========  ================
tt          470.9       312.8       0
ss_hot      625.3       167.2       0
ss_cold     607.6       195.9       0
ff_hot      1134.0      no lobe     24
ff_cold     820.6       183.5       0
sf_cold     882.9       no lobe     24
fs_hot      289.5       322.6       0
tt_hot      679.1       192.2       0
==========  ==========  ==========  ================

At ff_hot and sf_cold the butterflies cannot be read, and the operating
point loses the data of word 0 (24 nodes off their rail) with the holding
elements pushing back. Where they can be read, the least SNM is 167 mV at
ss_hot, so the copy passes retention_snm_all there. The fault therefore
shows only where VGND comes within 0.2 V of VDD (ff_hot, 1.134 V, and
sf_cold), and retention_snm_all catches it there only if the sign-off bench
reads a collapsed lobe as a failure. This agrees with DR5, which found 6 mV
at ff_hot.

On-resistance and footer leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The on-resistance is 50 mV over the current of a third footer in active
mode with 50 mV across it. The footer's current is what it carries from
VGND to VSS at the settled level of each mode, which is the leakage that
the word's cells send into VGND.

==========  ==========  ===============  ===============
Corner      R_on        Retention (nA)   Cut-off (nA)
            (Ohm)
==========  ==========  ===============  ===============
tt          388         0.065            0.024
ss_cold     505         0.001            0.00001
ss_hot      614         0.435            0.209
ff_hot      404         39.26            13.64
tt_hot      467         4.21             2.03
==========  ==========  ===============  ===============

Candidates
~~~~~~~~~~

The candidates use ``footer_cell.spice``, with the main switch in fingers
of 0.5 um as drawn. Leakage is the worst stored value at tt_hot, SNM the
weakest half at ss_hot and the penalty the worst corner, with key 1 only
(the key senses differ by about 1 ps in the column study). The "chosen" row
is the extracted footer.

===============  ==========  ==========  ==========  ========  ========  =========  ========
Candidate        Main        Diode       Retain      Leakage   SNM       Penalty    at
                 (um)        (um)        (um)        (%)       (mV)      (%)
===============  ==========  ==========  ==========  ========  ========  =========  ========
chosen           2.0/0.13    0.3/0.13    0.3/0.13    39.8      400.0     5.2        ss_cold
main 1.0         1.0/0.13    0.3/0.13    0.3/0.13    39.2      398.0     10.6       ss_cold
main 0.5         0.5/0.13    0.3/0.13    0.3/0.13    39.0      397.1     21.7       ss_cold
main L 0.2       2.0/0.20    0.3/0.13    0.3/0.13    43.7      419.8     5.6        ff_hot
diode 0.15       2.0/0.13    0.15/0.13   0.3/0.13    39.9      396.7     5.2        ss_cold
diode L 0.5      2.0/0.13    0.3/0.50    0.3/0.13    58.9      435.2     5.2        ss_cold
===============  ==========  ==========  ==========  ========  ========  =========  ========

The footer moves the leakage ratio little. Quartering the main switch
gains 0.8 points for four times the penalty (a difference and a ratio). A
longer device, main or diode, leaks more in this kit and lowers VGND, which
raises the ratio. A 0.15 um diode draws
what the 0.3 um one does, because of the narrow-width effect (DR3). The
remaining 36 to 40% is the leakage that VGND does not reduce, from the bit
lines, the match line and the periphery, so the 35% aim needs a change
outside the footer.

Not run
~~~~~~~

* Mismatch. The 40-sample retention_snm row at ss_hot is left to the
  sign-off, with 340 mV of nominal margin (a difference).
* The schematic-level candidates are not drawn, and the stacked switch was
  not varied in the study.
* Wake-up from retention and cut-off, and the bounce with the search-line
  driver in place of ideal edges.
