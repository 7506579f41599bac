Integrating the cells
=====================

A TINCUP word is a row of 7.40 um high cells placed by abutment. Twelve
bits form two segments of six, and each segment has its own match line (ML)
and virtual ground (VGND). Between the segments stands the central column of
footers, precharge cells and the match gate, and the word-line driver closes
the row at its left end. Words are stacked 16 high over one search-line
driver per bit column. Release 1 delivers the primitives and the two tiles
listed below. The word-line driver, write driver, match gate, strap,
segments and block come with Release 2 and are not drawn yet.

This note gives what a chip team needs to place the Release 1 cells without
reading their tests. Unless a figure names another source, it comes from the
generators in ``tincup/cells``, the schematics in ``xschem`` or the built
layouts in ``build/gds`` (``make gds``).

Cells
-----

The boundary is each cell's prBoundary, at which neighbours abut. The drawn
extent goes beyond it where a rail or a well is shared with the neighbour.

================  ==============  ==============  =============================
Cell              Boundary (um)   Drawn (um)      Use
================  ==============  ==============  =============================
tincup_store      4.24 x 2.78     4.24 x 3.35     inside the bit
tincup_compare    4.24 x 1.84     4.24 x 2.20     inside the bit
tincup_bit        4.24 x 7.40     4.24 x 8.18     in the word row, one per bit
tincup_tap        4.24 x 7.40     4.24 x 8.18     in the word row, between bits
tincup_tile       25.44 x 14.80   25.44 x 15.58   two words of six bits, the
                                                  sizing study's column
tincup_footer     3.75 x 7.40     3.75 x 8.18     central column, one per
                                                  segment
tincup_precharge  3.08 x 7.40     3.08 x 8.18     central column, one per
                                                  segment
tincup_sldriver   4.24 x 6.75     4.34 x 7.32     under each bit column
tincup_guard      box + 1.72      box + 1.72      around the block
                  each side       each side
tincup_ringtile   12.72 x 8.18    16.16 x 11.62   two bits and a tap column in
                                                  a guard ring, which judges the
                                                  tap and the ring
================  ==============  ==============  =============================

The drawn sizes are those that ``make gds`` printed. The ring tile's
prBoundary is the box that its guard ring encloses, so the ring lies outside
it.

Ports
-----

Every port is a pin shape with a label on its metal in the cell's top cell.
The LVS runs of the extraction flow read a copy of the layout with only the
top cell's labels (doc/extraction.rst), so a tiler must label its own ports
and cannot rely on those of the cells inside it. The positions
below are the centre lines of the pin shapes, in um from the lower left
corner of the boundary, read from ``build/gds/CELL.gds`` with klayout.db
after ``make gds``. The directions are those of the xschem symbols
(``xschem/CELL.sym``), and of the pins of ``xschem/tincup_tile.sch`` and
``xschem/tincup_ringtile.sch`` for the two tiles. The tap and the guard ring
hold no device and have no schematic, so their ports are given as supplies.

Where a net has more than one piece in a cell and the cell does not connect
them, the piece count is followed by "joined above". These are the
``joined`` ports of ``signoff/tincup_cells.toml``, which the extraction flow
gives the kit's LVS as implicit nets. The cell passes with them apart, and
the level above must connect them, through the word-line driver for the
word lines and through tap columns or supply straps for the rails. A count followed by "joined inside" means that the cell connects the
pieces itself.

tincup_store
~~~~~~~~~~~~

======  ======  ======  ===================================  ================
Port    Dir.    Layer   Position (um)                        Pieces
======  ======  ======  ===================================  ================
BL      inout   Metal2  x = 0.23, full height                1
BLB     inout   Metal2  x = 3.55, full height                1
WL      in      Metal3  y = 0.435, edge to edge              1
D       inout   Metal1  x = 1.38, storage node inside        1
DB      inout   Metal1  x = 2.86, storage node inside        1
VGND    inout   Metal3  y = 2.00, edge to edge               1
VDD     inout   Metal1  rail at y = 2.78                     1
VSS     inout   Metal1  rail at y = 0                        1
======  ======  ======  ===================================  ================

tincup_compare
~~~~~~~~~~~~~~

======  ======  ======  ===================================  ================
Port    Dir.    Layer   Position (um)                        Pieces
======  ======  ======  ===================================  ================
ML      inout   Metal3  y = 0.435, edge to edge              1
SL      in      Metal5  x = 3.32, full height                1
SLB     in      Metal5  x = 0.92, full height                1
D1      in      Metal2  x = 1.15, from y = 1.21 to the top   1
D2      in      Metal2  x = 3.09, from the bottom to 1.50    1
VGND    inout   Metal2  x = 2.12, full height                1
VSS     inout   Metal1  ties at y = 0 and 1.84, label on     2, joined above
                        the lower one
======  ======  ======  ===================================  ================

tincup_bit
~~~~~~~~~~

======  ======  ======  ===================================  ================
Port    Dir.    Layer   Position (um)                        Pieces
======  ======  ======  ===================================  ================
BL1     inout   Metal2  x = 0.23, full height                1
BL2B    inout   Metal2  x = 0.69, full height                1
BL1B    inout   Metal2  x = 3.55, full height                1
BL2     inout   Metal2  x = 4.01, full height                1
SLB     in      Metal5  x = 0.92, full height                1
SL      in      Metal5  x = 3.32, full height                1
WL      in      Metal3  y = 2.345 and 5.055, edge to edge    2, joined above
ML      inout   Metal3  y = 3.215, edge to edge              1
VGND    inout   Metal3  y = 0.78 and 6.62, edge to edge,     2, joined inside
                        label on the lower one
VDD     inout   Metal1  rails at y = 0 and 7.40              2, joined above
VSS     inout   Metal1  rails at y = 2.78 and 4.62           2, joined above
======  ======  ======  ===================================  ================

tincup_tile
~~~~~~~~~~~

Column c (0 to 5) starts at x = 4.24 c, and its bit-line and search-line
ports stand at the bit's offsets in that column. Word 1 is the mirror image
of word 0 about y = 7.40. Every port is an inout pin of the tile's
schematic.

==============  ======  ===================================  ================
Port            Layer   Position (um)                        Pieces
==============  ======  ===================================  ================
BL1_c, BL1B_c,  Metal2  the bit's tracks, full height        1 each
BL2_c, BL2B_c
SLc, SLBc       Metal5  the bit's tracks, full height        1 each
WL0             Metal3  y = 2.345 and 5.055                  2, joined above
WL1             Metal3  y = 9.745 and 12.455                 2, joined above
ML0, ML1        Metal3  y = 3.215 (ML0) and 11.585 (ML1)     1 each
VGND0           Metal3  y = 0.78 and 6.62, label on 0.78     2, joined inside
VGND1           Metal3  y = 8.18 and 14.02, label on 14.02   2, joined inside
VDD             Metal1  rails at y = 0, 7.40 and 14.80       3, joined above
VSS             Metal1  rails at y = 2.78, 4.62, 10.18 and   4, joined above
                        12.02
==============  ======  ===================================  ================

tincup_precharge
~~~~~~~~~~~~~~~~

======  ======  ======  ===================================  ================
Port    Dir.    Layer   Position (um)                        Pieces
======  ======  ======  ===================================  ================
ML      inout   Metal3  y = 3.215, from the left edge to     1
                        x = 1.695
PREB    in      Metal2  x = 0.62, full height                1
MISS    out     Metal3  y = 1.405, from x = 2.36 to the      1
                        right edge
VDD     inout   Metal1  rails at y = 0 and 7.40              2, joined above
VSS     inout   Metal1  rails at y = 2.78 and 4.62           2, joined inside
======  ======  ======  ===================================  ================

tincup_footer
~~~~~~~~~~~~~

======  ======  ======  ===================================  ================
Port    Dir.    Layer   Position (um)                        Pieces
======  ======  ======  ===================================  ================
VGND    inout   Metal3  y = 0.78 and 6.62, from the left     2, joined inside
                        edge to x = 0.60
ACT     in      Metal2  x = 3.105, full height               1
RET     in      Metal2  x = 3.515, full height               1
VDD     inout   Metal1  rails at y = 0 and 7.40              2, joined above
VSS     inout   Metal1  rails at y = 2.78 and 4.62           2, joined inside
======  ======  ======  ===================================  ================

tincup_sldriver
~~~~~~~~~~~~~~~

======  ======  ======  ===================================  ================
Port    Dir.    Layer   Position (um)                        Pieces
======  ======  ======  ===================================  ================
EVAL    in      Metal3  y = 3.315, edge to edge              1
SK      in      Metal2  x = 3.14, from the bottom to 1.21    1
SM      in      Metal2  x = 1.10, from the bottom to 5.465   1
SL      out     Metal5  x = 3.32, from y = 6.03 to the top   1
SLB     out     Metal5  x = 0.92, from y = 6.03 to the top   1
VDD     inout   Metal1  rail at y = 6.75                     1
VSS     inout   Metal1  rail at y = 0                        1
======  ======  ======  ===================================  ================

tincup_tap
~~~~~~~~~~

======  ======  ======  ===================================  ================
Port    Dir.    Layer   Position (um)                        Pieces
======  ======  ======  ===================================  ================
VDD     supply  Metal2  x = 0.23, full height, on the ntap   1
                        rails at y = 0 and 7.40
VSS     supply  Metal2  x = 4.01, full height, on the ptap   1
                        rails at y = 2.78 and 4.62
======  ======  ======  ===================================  ================

The tap also carries unlabelled Metal3 across the column at the heights of
both word lines, the match line and both VGND lines, so it can stand
between any two bits of a segment.

tincup_guard
~~~~~~~~~~~~

======  ======  ======  ===================================  ================
Port    Dir.    Layer   Position (um)                        Pieces
======  ======  ======  ===================================  ================
VSS     supply  Metal1  lower side of the p+ ring, 0.40 to   1
                        0.70 um outside the box
VDD     supply  Metal1  lower side of the n+ ring, 1.18 to   1
                        1.48 um outside the box
======  ======  ======  ===================================  ================

The ring is drawn around a box that the caller gives, and its positions
are from that box. Both rings are closed and carry contacts along their
centre lines and in every corner (doc/layout.rst).

tincup_ringtile
~~~~~~~~~~~~~~~

Two bits stand at x = 0 and 4.24 and the tap column at 8.48. Positions are
from the first bit's lower left corner, which is 0.39 um above the lower
edge of the prBoundary. The ports of column c (0 or 1) are named as in the
tile. Every port is an inout pin of the ring tile's schematic.

==============  ======  ===================================  ================
Port            Layer   Position (um)                        Pieces
==============  ======  ===================================  ================
BL1_c, BL1B_c,  Metal2  the bit's tracks, y = 0 to 7.40      1 each
BL2_c, BL2B_c
SLc, SLBc       Metal5  the bit's tracks, y = 0 to 7.40      1 each
WL              Metal3  y = 2.345 and 5.055                  2, joined above
ML              Metal3  y = 3.215                            1
VGND            Metal3  y = 0.78 and 6.62, label on 0.78     2, joined inside
VDD             Metal1  lower side of the n+ ring,           1
                        y = -1.72
VSS             Metal1  lower side of the p+ ring,           1
                        y = -0.94
==============  ======  ===================================  ================

Encoding
--------

A digit is stored as the pair D1, D2 and written in one word-line pulse
through both bit-line pairs. Each storage half's access device joins BL to
D (``xschem/tincup_store.sch``), and the bit puts half 1 on BL1 and BL1B and
half 2 on BL2 and BL2B (``xschem/tincup_bit.sch``), so each bit line carries
its node's level and the complement line the inverse.

=============  ===  ===  ==========  ====  =====  ====  =====
Stored value   D1   D2   (WM, WD)    BL1   BL1B   BL2   BL2B
=============  ===  ===  ==========  ====  =====  ====  =====
0              0    1    (0, 0)      0     1      1     0
1              1    0    (0, 1)      1     0      0     1
X (mask)       0    0    (1, 0)      0     1      0     1
invalid        1    1    (1, 1)      1     0      1     0
=============  ===  ===  ==========  ====  =====  ====  =====

While WE is low the write driver holds the bit lines at the X levels
(BL1 = BL2 = 0, BL1B = BL2B = VDD), the bias at which the bit leaks least
(doc/leakage.rst). In retention this bias fails the 50% retention_leakage
row at tt_hot (see the open items). An invalid digit misses every unmasked
key, so a word that holds one matches only a search that masks that bit.

The search-line driver gives SL = EVAL & SK & !SM and SLB = EVAL & !SK & !SM.

==================================  ===  ===  ===  ===
Key                                 SK   SM   SL   SLB
==================================  ===  ===  ===  ===
0                                   0    0    0    1
1                                   1    0    1    0
masked                              any  1    0    0
any, outside the evaluate phase     any  any  0    0
==================================  ===  ===  ===  ===

The stored-value and key pairs are those of ``tests/test_encoding.py``,
which simulates every pair on the bit and checks ML, and the driver's logic
is that of ``tests/test_sldriver.py``, which checks every input state on the
driver's schematic at every corner.

Cycles
------

A search is a precharge phase with PREB low, then an evaluate phase in
which EVAL is high. A write is a word-line pulse with PREB low and EVAL
low. Searches and writes never overlap. The drawings are to scale in their
phases, at 0.1 ns a character, but the edges of SL, ML and MISS are drawn
only to show their order.

Search cycle::

   t (ns)          0         1 1.2                 3.2     4
                   '         ' '                   '       '
               ____           _____________________________
   PREB            |_________|                             |_______
                                ___________________
   EVAL        ________________|                   |_______________
   SK, SM      xxxxxxxxxxxxxxx<===== stable =======>xxxxxxxxxxxxxxx
                              ^ setup              ^ hold
                                   ___________________
   SL or SLB   ___________________|                   |____________
               ____________________________________________________
   ML, match
                         ________________                        __
   ML, miss    _________|                |______________________|
               __________                  ______________________
   MISS, miss            |________________|                      |_

Only the selected line of each column rises. ML is restored to VDD in every
precharge, so MISS falls there in every word that missed in the cycle
before. EVAL must fall before PREB falls, so no missing stack conducts
while the match line is precharged.

Write cycle::

   t (ns)            0                   2
                     '                   '

   PREB        __________________________________

   EVAL        __________________________________
   WSEL,WD,WM  xxx<======== stable =========>xxxx
                  ^ setup                   ^ hold
                      ___________________
   WE          ______|                   |_______
                        ___________________
   WL, word    ________|                   |_____
   bit lines   -------<=== write levels ====>----

Outside the pulse the bit lines stand at the X levels above. The bit's
write testbench (``xschem/tb/tb_write.sch``) drives two 2.0 ns word-line
pulses with 50 ps edges. It changes the bit lines between them, 0.15 ns
after the first pulse ends and 0.15 ns before the second begins.

Phase lengths and limits
~~~~~~~~~~~~~~~~~~~~~~~~

The search phases are those of the periphery study's segment and energy
testbenches, and the setup and hold are its trials on the driver loaded by
16 words (``python3 sizing/run.py periphery``, doc/sizing.rst).

===================================  ==========  ==============================
Figure                               Value       Source
===================================  ==========  ==============================
precharge, PREB low                  1.0 ns      study cycle. ML reaches 98%
                                                 from 0 V in at most 0.818 ns
                                                 (ss_hot)
EVAL rising after PREB rises         0.2 ns      study cycle
evaluate, EVAL high                  2.0 ns      study cycle. EVAL to MISS
                                                 takes at most 1.279 ns
                                                 (ss_hot)
EVAL falling before PREB falls       0.8 ns      study cycle. The line needs
                                                 461 ps to fall (ss_hot)
search cycle                         4.0 ns      sum of the above
SK, SM setup before EVAL rises       55 ps       setup trials, worst 52 ps
                                                 (ss_hot, mask clearing)
SK, SM hold after EVAL falls         0 ps        hold trials, worst -67 ps
                                                 (ff_cold)
longest evaluate phase               100 ns      keeper rule at ff_hot
word-line pulse                      2.0 ns      ``tb_write.sch``. The
                                                 write_time rows allow 2.0 ns
write time of the bit                0.102 ns    write_time_mc, worst sample
                                                 at ss_cold (doc/benches.rst)
===================================  ==========  ==============================

Setup and hold are counted between 50% points with 50 ps edges. The write
time of the bit comes from ideal word-line and bit-line sources. The block's
write bench must hold the locked 2.0 ns row with the word-line driver and
the write driver in place.

These figures are not yet held on the block. The rows of
``signoff/pending`` that hold them are:

* search_timing, in which the block's search testbench holds the 55 ps
  setup, the 0 ps hold and EVAL falling 0.8 ns before PREB.
* write_setup_hold, in which the write testbench runs with WSEL, WD and WM
  changing at their setup limit before WE rises and their hold limit after
  it falls. No limits are set yet.
* match_timing, the delay from EVAL to MATCH into a stated load and how long
  MATCH holds after PREB falls. MATCH comes from the match gate, whose form
  is chosen in Release 2, so the search drawing has no MATCH trace.

The locked rows search_delay (at most 1.5 ns) and write_time (at most
2.0 ns) of ``signoff/tincup_array.limits.toml`` also wait for the block.

Pictures
--------

.. figure:: images/tincup_bit.png
   :alt: Layout of tincup_bit

   tincup_bit, 4.24 x 7.40 um. Half 2 is at the bottom turned by 180
   degrees, the compare stack in the middle and half 1 at the top.

.. figure:: images/tincup_ringtile.png
   :alt: Layout of tincup_ringtile

   tincup_ringtile. Two bits and a tap column (right) inside the p+ and
   n+ guard rings.

Both pictures are made by ``make views``, which runs
``klayout -zz -r scripts/render.py -rd gds=build/gds -rd out=doc/images`` on
the built layouts with the kit's layer colours
(``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp``). Each PNG
carries the script's name in its Software text field. Only the top cell's
labels are shown, and the labels of vertical wires are turned upright and
staggered so that they do not overlap. The script exits 1 and writes
nothing if a layout or its cell is missing.

Floorplan of a word
-------------------

::

   +--------+-------+-----+-------+--------+-----------+-------+-----------+--------+-------+-----+--------+
   | word-  | bit 0 | ... | bit 5 | footer | precharge | match | precharge | footer | bit 6 | ... | bit 11 |
   | line   |       |     |       | seg. 0 | seg. 0    | gate  | seg. 1    | seg. 1 |       |     |        |
   | driver |       |     |       |        |           |       | mirrored  | mirr.  |       |     |        |
   +--------+-------+-----+-------+--------+-----------+-------+-----------+--------+-------+-----+--------+
     R2       4.24          4.24    3.75     3.08        R2      3.08        3.75     4.24          4.24

The word is 7.40 um high, and the widths are in um. The word-line driver
and the match gate (R2) are not drawn yet. Segment 1's precharge cell and
footer are the segment 0 cells mirrored about the y axis, so that ML and
VGND enter them from the segment's side and both MISS outputs face the
match gate. A segment's VGND ends at the footer's edge on the bit side and
its ML inside the precharge cell, so the two segments share neither. The
footer carries ML and both word lines across, and the precharge cell both
word lines, when the word tiler asks for them (``feed_through=True`` and
``word_lines=True``). The Release 1 cells of a word, 12 bits and two
footers and precharge cells, are 64.54 um wide. Each tap column adds
4.24 um.

Tiling
------

Bit-column cells are 4.24 um wide (``COLUMN_WIDTH`` of
``tincup/floorplan.py``, twice 1.89 um plus 0.46 um) and word-row cells are
7.40 um high (two storage halves of 2.78 um and a compare stack of
1.84 um). Cells abut at their boundaries with no gap, and every wire that
reaches an edge meets its neighbour's there.

* Even words are placed unmirrored with their origin at y = 7.40 w. Odd
  words are mirrored about the x axis with their origin at
  y = 7.40 (w + 1) (``tincup/cells/tile.py``), so their heights read
  downward from their upper edge.
* Columns are placed unmirrored at x = 4.24 c in the Release 1 tilers.
* The VDD rail at a word boundary is one rail, shared by the two words, and
  the lowest one is shared with the search-line drivers' VDD rail at their
  upper edge. The VSS rails at 2.78 and 4.62 um and the VDD rails run edge
  to edge in every word-row cell, so they join from cell to cell along the
  word.
* Bit lines (Metal2) and search lines (Metal5) run through every word and
  join from word to word. The search-line driver keeps the four bit-line
  tracks free, so the bit lines pass it to the write driver below.
* The word line, match line and VGND (Metal3) join along the word. VGND
  stops at the footer and ML in the precharge cell, which keeps each
  segment's own.
* PREB, ACT and RET (Metal2) are full-height tracks, so they join from word
  to word into the vertical wires of the central column. EVAL (Metal3) joins
  along the row of search-line drivers, and SK and SM enter each driver at
  its lower edge.
* The guard ring encloses the block, 1.72 um wide on each side.

The project's tap rule (``scripts/rules.py``, run by ``make rules``) puts
every MOS gate within 10 um of a contacted tap of its own well. That is half
of the 20 um that the kit's LU.a and LU.b allow for well ties, and the
project counts NMOS and PMOS alike. Every cell with devices carries
contacted ties along its own rails, so the rule holds in each cell alone and
asks for no tap column. We ran ``python3 scripts/rules.py --no-ring
--tap-distance D build/gds/CELL.gds CELL`` at shorter distances. Every gate
of the store, compare stack, bit, tile, footer and precharge cell passed at
1 um, and the search-line driver passed at 3 um and failed at 2.5 um.

A tap column is therefore placed for the supply, not for the latch-up rule.
It joins the VDD rails and the VSS rails of its word on Metal2 straps, and
these are pieces that the cells leave joined above. Every word row needs at
least one tap column or another strap to the supply. How many more it needs
depends on the drop along the Metal1 rails, for which the project gives no
figure yet.
