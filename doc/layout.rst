Bit column layout
=================

Every cell of a bit column is 4.24 um wide, and its generator places the
kit's SG13_dev PCells by gate position and diffusion centre line. Devices of
one strip share their diffusion contacts by abutment, which needs every
device of the strip to be a one-finger device under 0.3 um wide (or all of
one width). A wider access device has its gate 40 nm from its contact's
diffusion, too close to a wider pull-down's diffusion for rule Gat.d, so the
store generator then gives the two devices contacts of their own.

Metal1 is used inside the cells. Metal2 runs vertically on nine tracks, and
Metal3 carries the word lines and the match line across the column.

=======  ===========  ====================================================
Track    Offset (um)  Net
=======  ===========  ====================================================
BL1      -1.89        bit line of half 1
BL2B     -1.43        complement bit line of half 2
D1       -0.97        half 1's storage node down to the compare stack
SLB      -0.46        complement search line
VGND      0           segment virtual ground
SL       +0.46        search line
D2       +0.97        half 2's storage node up to the compare stack
BL1B     +1.43        complement bit line of half 1
BL2      +1.89        bit line of half 2
=======  ===========  ====================================================

The offsets are from the column's centre. The search lines stand 0.46 um
from their neighbours, 0.05 um more than the Metal2 minimum pitch. Half 1's
jumper uses the D1 track only in half 1 and the top of the compare stack, so
half 2 lands its word-line via on that track, and the compare stack its
match-line via below its strip. Half 1 lands its word-line via on the D2
track in the same way.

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

The well-tap column (tincup_tap) has the bit's pitch and height. It repeats
the bit's ties on its rails and joins them to a VDD and a VSS strap on
Metal2.
