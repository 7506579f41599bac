Bit column layout
=================

Every cell of a bit column is 4.24 um wide, and its generator places the
kit's SG13_dev PCells by gate position and diffusion centre line. Devices of
one strip share their diffusion contacts by abutment, which needs every
device of the strip to be a one-finger device under 0.3 um wide (or all of
one width). A wider access device has its gate 40 nm from its contact's
diffusion, too close to a wider pull-down's diffusion for rule Gat.d, so the
store generator then gives the two devices contacts of their own.

Metal1 is used inside the cells. Metal2 runs vertically and carries the bit
lines, the storage-node jumpers and VGND inside the bit. Metal3 runs
horizontally and carries the word lines, the match line and VGND across the
word. The search lines run vertically on Metal5, and Metal4 holds only the
pads of their via stacks.

=======  ===========  ========  ============================================
Track    Offset (um)  Layer     Net
=======  ===========  ========  ============================================
BL1      -1.89        Metal2    bit line of half 1
BL2B     -1.43        Metal2    complement bit line of half 2
SLB      -1.20        Metal5    complement search line
D1       -0.97        Metal2    half 1's storage node down to the compare
                                stack
SLB      -0.46        Metal2    via stack to the SLB gate only
VGND      0           Metal2    virtual ground, inside the bit only
SL       +0.46        Metal2    via stack to the SL gate only
D2       +0.97        Metal2    half 2's storage node up to the compare stack
SL       +1.20        Metal5    search line
BL1B     +1.43        Metal2    complement bit line of half 1
BL2      +1.89        Metal2    bit line of half 2
=======  ===========  ========  ============================================

The offsets are from the column's centre. Half 1's jumper uses the D1 track
only in half 1 and the top of the compare stack, so half 2 lands its
word-line via on that track, and the compare stack its left match-line via
below its strip. Half 1 lands its word-line via on the D2 track in the same
way.

Horizontal rows
---------------

==========  ==============  =====================================================
Net         Height (um)     Where
==========  ==============  =====================================================
VGND        0.78, 6.62      Metal3 over each store's PMOS pair, 2.0 um from the
                            store's substrate edge
WL          2.345, 5.055    Metal3, one piece in each store
ML          3.215           Metal3, 0.2 um wide, in the compare stack
VDD         0, 7.40         Metal1 well-tie rails, shared with the next word
VSS         2.78, 4.62      Metal1 substrate-tie rails
==========  ==============  =====================================================

Heights are from the bit's lower edge. The rows were chosen for three
reasons.

* VGND belongs to one word segment (design review DR13). Each store drops
  VGND from its strip to its own Metal3 line on a Metal2 stub that ends
  0.54 um short of the well edge, so abutted words keep their virtual
  grounds apart. The tile test builds two mirrored words and fails if their
  VGND nets are one.
* The search lines moved from Metal2, where each ran 0.26 um from the VGND
  track over the whole bit, to Metal4 (DR14). They climb from their gate
  contacts on a via stack and a short Metal3 jog in the compare stack's gate
  row. They stand 2.4 um apart, and 1.84 um from the next column's lines,
  between the storage-node and bit-line tracks below. The second pass on
  the column's wire moved them on to Metal5 (see "Column wire, second
  pass").
* Each end of the compare stack climbs to the match line on its own side,
  through the free Metal2 slots of the search-line via stacks below the gate
  row. The Metal1 wire that used to run the length of the substrate rail is
  gone, and the match line is drawn at the Metal3 minimum width.

The re-track left the bit's size unchanged at 4.24 x 7.40 um between its
boundaries (31.4 um2), and the sign-off's bounding box stays at 34.68 um2,
under the 35 um2 stretch row.

======================  ===========  ==========  ===========================
Per bit (fF), tt        Before       After       Main neighbours after
======================  ===========  ==========  ===========================
ML wire                 1.24         1.16        VSS 0.37, WL 0.18, VGND
                                                 0.09, SL 0.09
SL wire                 1.56         1.03        substrate and VSS 0.35,
                                                 VGND 0.15, SLB 0.12, WL
                                                 0.11, D2 0.11
======================  ===========  ==========  ===========================

The figures are the capacitors on each net in ``build/pex/tincup_bit.spice``
(KLayout-PEX), before and after the re-track. In the two-word tile, where
the next column and the next word are present, ML carries 1.13 fF a bit and
a search line 0.98 fF a bit. The energy and delay on that tile are in
doc/sizing.rst.

Column wire, second pass
------------------------

The energy plan asked for three more changes to the bit column before the
segments are tiled (DR23). Each was drawn, checked with ``signoff run
signoff/tincup_cells.toml --only drc,lvs`` and extracted with ``make pex``.
The table gives the capacitors of each net in the two-word tile
(``build/pex/tincup_tile.spice``), per word for ML and over both words for
a search line of an inner column.

=================================  ======  ======  ======  =================
Tile (fF)                          ML      SL      VGND    Kept
=================================  ======  ======  ======  =================
search lines on Metal4 (before)    6.80    1.96    12.10
odd columns mirrored, shared ML    8.84    2.17    14.22   no
drains at the column edges
ML's Metal3 line 0.225 um further  7.28    2.03    12.14   no
from the lower word line
search lines on Metal5             6.63    1.75    11.54   yes
=================================  ======  ======  ======  =================

* **Mirrored columns.** The two compare pairs moved to the column's edges
  so that their ML contacts stood on the boundary, and the tile and the
  ring tile placed odd columns mirrored about y. The strip of the attempt,
  from the column's left edge, is in the table below this list. The tile's ML junction
  area fell from 2.41 to 1.51 um2 (37%), but every ML contact then needed
  a Metal1 run of 1.2 to 1.7 um along the substrate rail to the nearest
  free Metal2 slot, because the bit lines hold the Metal2 tracks at both
  edges. The search gates also needed a poly run of 0.8 um to their via
  slots, and VGND a Metal1 bar across the column. On the tile the worst
  search cost 6.35 fJ per bit against 5.87 fJ and the one-bit miss at
  ss_cold took 0.516 ns against 0.472 ns (``python3 sizing/run.py
  column``). The change was not kept. Sharing the drain pays only where a
  free Metal2 slot or a via site lies at the column's edge, which this
  track plan does not have.
* **Match line spaced from the word line.** The ML line on Metal3 was
  raised by 0.225 um, the most that the search lines' via pads in the gate
  row allow. ML to WL fell from 1.10 to 0.87 fF a word, but ML to SL and
  SLB and to VGND rose by more, and ML as a whole by 0.48 fF. It was not
  kept. Lowering the line brings it nearer the word line.
* **Search lines on Metal5.** Each line climbs from its Metal3 jog through
  Via3, a Metal4 pad and Via4. A search line lost 10.5% of its capacitance
  and ML 2.6%. On Metal5 a line couples most to the other search lines
  (0.27 fF over two words to its SLB, 0.26 fF to the next column's SLB)
  and less to the word-row nets below. The bit alone carries 0.93 fF on
  SL against 1.03 fF, and the search-line driver 1.30 fF against 1.27 fF,
  from its taller via stack. The energy is in doc/sizing.rst.

=============  ==========  ================================================
Contact or     x (um)      In the mirrored attempt
gate
=============  ==========  ================================================
ML             0           shared with the mirrored neighbour, Metal1 to
                           the ML via on the D1 slot (1.15 um)
D1 gate        0.285       Metal1 to the D1 track (1.15 um)
NA             0.57
SLB gate       0.855       poly along the gate row to the SLB slot
                           (1.66 um)
VGND           1.14        Metal1 bar to the right pair's VGND (3.10 um)
SL gate        3.385       poly to the SL slot (2.58 um)
NB             3.67
D2 gate        3.955       Metal1 to the D2 track (3.09 um)
ML             4.24        shared, Metal1 to the ML via on the SL slot
                           (2.58 um)
=============  ==========  ================================================

In the kept column the strip stands in the middle, with its ML contacts at
0.805 and 3.435 um, each 0.35 to 0.86 um from its via slot.

Cells
-----

============  =========  =====================================================
Cell          Height     Rows from the lower edge
============  =========  =====================================================
store         2.78 um    substrate tie, word-line contacts, NMOS strip
                         (BL, access, D, pull-down, VGND, pull-down, DB,
                         access, BLB), two rows of cross-coupling contacts,
                         PMOS pair, well tie
compare       1.84 um    substrate tie, match-line wire, NMOS strip (ML, D1,
                         SLB, VGND, SL, D2, ML), gate contacts, substrate tie
bit           7.40 um    store (turned by 180 degrees), compare, store
============  =========  =====================================================

The two inverters of a storage half have their gates 0.91 um apart, so that
each pull-down and pull-up keeps a supply contact of its own and the
cross-coupling contacts clear the storage-node wires by the Metal1 spacing.
The D side's gate is contacted in the lower row and joined to DB, and the DB
side's gate in the upper row and joined to D, which also carries the D
jumper's via.

Ports are labelled on metal in each cell's top cell. The bit's word line,
VDD and VSS come in two pieces each, and the configuration lists them as
joined by the level above, where the word-line driver and the supply straps
connect them.

The tile (tincup_tile) holds two words of six bits, the upper word mirrored
about the x axis as the block places odd words. The bit carries a VDD rail
at both its lower and upper edges, so the two words share the rail at
their common edge whether mirrored or not. It is the
extracted column of the sizing study and the cell on which the words'
separate virtual grounds are checked.

The well-tap column (tincup_tap) has the bit's pitch and height. It repeats
the bit's ties on its rails and joins them to a VDD and a VSS strap on
Metal2, and carries the word lines, the match line and VGND across on
Metal3.

Match-line periphery
--------------------

The precharge cell (tincup_precharge) sits in the word row right of a
segment's last bit and has the word pitch, 7.40 um, as its height. It is
3.08 um wide at the chosen sizes (4.04 um before the compact redraw). Its
rails are those of the bit: well-tie VDD rails at 0 and 7.40 um,
substrate-tie VSS rails at 2.78 and 4.62 um, joined by a Metal1 strap on
the right edge track. The two VDD rails are left to the level above, as in
the bit, because a Metal2 strap beside the PREB track had put 1.0 fF of
coupling on PREB.

Every device stands in the lower half of the cell, between the VDD rail and
the lower VSS rail.

* The PMOS row holds, from left to right, the precharge device, the keeper
  and the sense PMOS on one diffusion. The precharge device and the keeper
  share their ML drain, and the keeper and the sense PMOS their VDD source.
* The sense NMOS stands over the sense PMOS, above the well's edge and
  below the lower VSS rail, and one poly line joins the two gates. The
  inverter's output (MISS) then runs about 1.2 um on Metal2 from drain to
  drain, where the sense NMOS had stood between the VSS rails before.
* ML leaves the shared drain on Metal2, turns along the sense row to the
  sense gates' contact (over the column of the pair's first contacts) and
  climbs to its Metal3 line over the keeper's gate. A climb on the drain's
  own column ran beside the PREB track and put 0.32 fF on PREB, and a climb
  on the sense gates' column ran over the sense NMOS's source strip.

========  ========  ====================================================
Port      Layer     Where
========  ========  ====================================================
ML        Metal3    0.20 um wide at y = 3.215 um, from the left edge
MISS      Metal3    0.20 um wide at y = 1.405 um, to the right edge
PREB      Metal2    full-height track at x = 0.62 um, joined by abutment
                    into the vertical PREB wire of the block
VDD, VSS  Metal1    the rails
========  ========  ====================================================

The two word-line tracks stay free of other Metal3 from edge to edge, and
the generator draws the word-line pieces through the cell when the word
tiler asks for them (``word_lines=True``). Drawn in the cell alone they
would be floating nets, which the extraction's renaming refuses.

The wire of each net, as the sum of its capacitors in
``build/pex/tincup_precharge.spice`` (KLayout-PEX, ``make pex``), is:

=======================================  ======  ======  ======
Cell                                     ML      MISS    PREB
                                         (fF)    (fF)    (fF)
=======================================  ======  ======  ======
before the redraw, precharge 0.3 um,     1.27    0.85    0.87
keeper 0.15/1.0 um
redrawn, same sizes                      1.02    0.70    0.89
redrawn, chosen sizes (precharge         0.96    0.61    0.90
0.2 um, keeper 0.15/0.5 um)
=======================================  ======  ======  ======

PREB's wire is mostly its 7.4 um track, which the word pitch sets. We
also tried that track on Metal4. At the old sizes it took PREB from 0.89 to
0.81 fF and the ML to PREB coupling from 0.18 to 0.11 fF, about 0.04 fJ per
bit, and it was not kept, because the floorplan gives vertical wires to
Metal2.

Footer
------

The footer (tincup_footer) sits in the word row between a segment's last
bit and its precharge cell, the word pitch high and 3.75 um wide at the
current sizes. The main switch stands between the two substrate rails with
its gate contact beside its diffusion at the match line's height. The diode
and the stacked switch share their inner node's contact in the row below.
Each drawn finger is a device of its own in the schematic, because
KLayout-PEX's LVS does not merge parallel fingers, and ``footer.fingers()``
gives the split that the schematic test checks.

========  ========  ====================================================
Port      Layer     Where
========  ========  ====================================================
VGND      Metal3    0.29 um wide at y = 0.78 and 6.62 um from the left
                    edge, joined on Metal2 inside the cell
ACT       Metal2    full-height track at x = 3.105 um
RET       Metal2    full-height track at x = 3.515 um
VDD, VSS  Metal1    the rails, the two VDD rails joined by the level above
========  ========  ====================================================

The match line and the word lines cross the cell on Metal3 when the word
tiler asks for them (``feed_through=True``). VDD touches only the well ties,
so KLayout-PEX's LVS keeps no net for it, and the extraction's renaming
takes the port's label name for a port that no device touches.

Search-line driver
------------------

The search-line driver (tincup_sldriver) is a bit-column cell, 4.24 um wide
and 6.75 um high between its boundaries at the chosen sizes, placed under
each bit column at the block's lower edge. From the bottom up it holds the VSS rail, the output and
input-inverter NMOS row, the NAND NMOS strip, the well edge, the NAND PMOS
strip, the output and input-inverter PMOS row and the VDD rail. Each output
device is two fingers. EVAL is the lowest device of both NAND stacks, so one
contact serves both EVAL gates.

========  ========  ====================================================
Port      Layer     Where
========  ========  ====================================================
SL, SLB   Metal5    at the search-line positions, to the top edge
EVAL      Metal3    y = 3.215 to 3.415 um, edge to edge
SK        Metal2    x = 3.14 um, from the lower edge
SM        Metal2    x = 1.10 um, from the lower edge
VDD, VSS  Metal1    top and bottom rails
========  ========  ====================================================

The four bit-line tracks are kept free of Metal2 from edge to edge, so the
bit lines can pass down to the write driver below.

Guard ring and tap rules
------------------------

The guard ring (tincup_guard) is drawn around a given box. A 0.30 um p+ ring
(ptap, tied to VSS) stands 0.40 um outside the box, and a 0.30 um n+ ring
(ntap, tied to VDD) sits outside it in a 0.78 um NWell ring, 0.24 um of well
on each side. Both rings carry contacts along their centre lines and in
every corner. The ring adds 1.72 um to each side of the box.

A cell with no device fails LVS alone (design review DR10), so the ring and
the tap column are judged inside tincup_ringtile: two bit columns and one
tap column in one word, inside the ring. The tap's VDD and VSS straps run on
to the n+ and p+ rings. Its schematic is written by
``scripts/ringtile_schematic.py``.

``make rules`` runs ``scripts/rules.py`` on the ring tile, and with
``--no-ring`` (the tap distance only) on every other listed cell. It checks
what the kit's deck does not:

* every MOS gate lies within 10 um of a contacted tap of its own well, an
  NMOS outside NWell of a ptap and a PMOS of an ntap in its own NWell
  island. The kit's LU.a and LU.b allow 20 um for the well ties only, and
  the project's rule covers both device kinds at half that distance;
* the block's outline (its prBoundary) is enclosed by a closed p+ ring and
  a closed n+ ring with no gap.

It prints one line per violation and ends with ``RULES PASS`` or
``RULES FAIL``. A missing or unreadable GDS, or a missing cell, exits 2. The
fault ``guard_ring_removed`` of ``signoff/tincup_cells.toml`` removes the p+
ring in a copy and must make the script fail.
