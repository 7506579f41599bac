Extraction
==========

Every listed cell is signed off on its KLayout-PEX extraction, which the
configuration gives the sign-off command as ``extracted``. The command holds
that netlist to the schematic in its own LVS and to at least half of Magic's
capacitance. We do not sign off on the command's Magic extraction because
the installed Magic (8.3.629) counts each sidewall edge against the full
sidewall value, which doubles the coupling between neighbouring tracks
(design review DR20). KLayout-PEX refuses Magic versions before 8.3.679 for
that reason.

Flow
----

``make pex`` runs these steps for every cell of
``signoff/tincup_cells.toml``, up to ``JOBS`` cells at a time (2 by default):

#. The xschem netlist is flattened into the form that the kit's KLayout LVS
   reads, with every device an ``M`` line and every inner net named
   ``instance_net`` (``xcompare_NA``), as the sign-off command names them.
#. The kit's KLayout LVS (``run_lvs.py``) compares the layout, with the
   subcells' labels removed, with that netlist. Ports that the level above
   joins (the cell's ``joined`` list) are given as implicit nets. The script
   exits 0 on a mismatch, so the verdict is read from its database, and a
   mismatch stops the build.
#. KLayout-PEX 0.6.12 runs its 2.5D engine in capacitance mode, single
   threaded. Its own LVS run gets the same implicit nets through a KLayout
   wrapper (``KPEX_KLAYOUT_EXE``).
#. Every net of the extracted netlist is renamed to its schematic name
   through the cross-reference of KLayout-PEX's LVS database, and the ports
   are written in the schematic's order. A net with no partner, or two
   layout nets on one schematic net, stops the build.

The result is ``build/pex/CELL.spice``, and the work files of each cell stay
in ``build/pex/work/CELL``. ``PEX_HALO`` sets the 2.5D engine's sidewall
halo in um, and the kit's value is used when it is empty.

Both LVS runs read a copy of the layout whose only labels are the top
cell's. A subcell's port labels (the bit's WL inside the tile) would
otherwise name the top cell's nets as well, and the kit's LVS then neither
joins the pieces of a net as implicit nets nor matches the top cell's ports.

KLayout-PEX needs Python 3.12, so ``make`` creates a virtual environment for
it in ``build/kpex-venv`` from the pinned list in
``scripts/kpex-requirements.txt``. The project's own code runs on Python
3.11.

Capacitance of the bit
----------------------

The table compares ``build/pex/tincup_bit.spice`` with Magic's extraction of
the same layout, net by net. Both come from ``make captable``, which runs
``signoff extract`` on a copy of the configuration without its
``extracted`` key and then ``scripts/captable.py``. It was made on the
re-tracked bit, with the search lines on Metal4 (doc/layout.rst).
Capacitance to the substrate is counted on VSS.

.. csv-table:: Capacitance of each net to all others
   :header: "Net", "KLayout-PEX (fF)", "Magic (fF)", "Ratio"

   BL1, 1.280, 1.958, 0.65
   BL1B, 1.491, 2.545, 0.59
   BL2, 1.280, 1.958, 0.65
   BL2B, 1.486, 2.530, 0.59
   D1, 1.285, 1.978, 0.65
   D1B, 0.620, 0.889, 0.70
   D2, 1.443, 2.251, 0.64
   D2B, 0.621, 0.889, 0.70
   ML, 1.156, 1.865, 0.62
   SL, 1.027, 1.419, 0.72
   SLB, 1.017, 1.400, 0.73
   VDD, 1.443, 1.648, 0.88
   VGND, 2.060, 2.905, 0.71
   VSS, 4.755, 5.792, 0.82
   WL, 2.355, 3.544, 0.66
   XCOMPARE_NA, 0.094, 0.153, 0.61
   XCOMPARE_NB, 0.115, 0.192, 0.60

.. csv-table:: The 10 largest couplings in Magic's extraction
   :header: "Nets", "KLayout-PEX (fF)", "Magic (fF)", "Ratio"

   VSS to WL, 0.968, 1.441, 0.67
   BL1 to BL2B, 0.686, 1.336, 0.51
   BL1B to BL2, 0.686, 1.336, 0.51
   BL1B to D2, 0.306, 0.596, 0.51
   VGND to WL, 0.350, 0.594, 0.59
   ML to VSS, 0.366, 0.550, 0.67
   VGND to VSS, 0.408, 0.457, 0.89
   BL2B to D1, 0.236, 0.455, 0.52
   SLB to VSS, 0.362, 0.424, 0.85
   VDD to VSS, 0.419, 0.415, 1.01

The total is 11.76 fF from KLayout-PEX and 16.96 fF from Magic (ratio 0.69).

Both extractions agree on where the capacitance is. Every coupling between
two parallel Metal2 tracks comes out at 0.51 of Magic's value, which is what
a doubled sidewall term gives where the sidewall dominates. The search lines
no longer run beside a Metal2 track, so their ratio is higher (0.72).

Hand calculation of one coupling
--------------------------------

BL1 and BL2B are Metal2 tracks 0.20 um wide on a 0.46 um pitch, so their
gap is s = 0.26 um over the bit's height of L = 7.4 um. Before the re-track,
SL and VGND had the same geometry and the same figures. The kit's process stack
(``libs.tech/parasitics/itf/sg13g2_typ.itf``) gives Metal2 a thickness of
t = 0.49 um in oxide with a relative permittivity of 4.1. The oxide under
Metal2 is 0.92 um thick and holds the 0.42 um of Metal1, so the height h to
the nearest plane lies between 0.50 um (over Metal1) and 0.92 um.

* The parallel-plate sidewall term alone is
  C = e0 er t L / s = 8.854e-12 x 4.1 x 0.49e-6 x 7.4e-6 / 0.26e-6 = 0.51 fF.
* The Sakurai-Tamaru fit for the coupling of two lines over a plane,
  C = e0 er L (0.03 w/h + 0.83 t/h - 0.07 (t/h)^0.222) (s/h)^-1.34, gives
  0.49 fF at h = 0.50 um and 0.57 fF at h = 0.92 um.

The hand figure is 0.49 to 0.57 fF. KLayout-PEX gives 0.69 fF, 20 to 40%
above it, and Magic gives 1.34 fF, 2.3 to 2.7 times the hand figure.
``tests/test_pex.py`` holds the extracted BL1 to BL2B coupling between 0.8
times the lower and 1.5 times the upper hand figure. A
doubled sidewall is off by a factor of two, and the fringe that neither
formula counts (over the tops of the tracks, and through the gaps in the
Metal1 and Metal3 above and below) can only explain a part of that, so
KLayout-PEX is the extraction that matches the geometry.

Run time
--------

The times below are those that ``scripts/pex.py`` printed in a CI run on a
clean clone of commit 4c3d581 (``HOME=$(mktemp -d) CI=true bash .ci/run``, ``JOBS=2``, two cells at a
time on a machine with eight cores). Each cell runs single-threaded, and the
times include the kit's KLayout LVS and the renaming.

================  ========
Cell              Time (s)
================  ========
tincup_store      11
tincup_compare    10
tincup_bit        13
tincup_tile       119
tincup_precharge  11
tincup_sldriver   13
tincup_footer     11
tincup_ringtile   24
================  ========

A second build on the same machine with ``JOBS=4`` gave the same times
within 10 s (129 s for the tile). At the kit's halo the 2.5D engine costs
about 10 s a bit on the 12-bit tile, so the block's extraction is planned
with the segments (design review DR21).
