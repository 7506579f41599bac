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
#. The kit's KLayout LVS (``run_lvs.py``) compares the layout with that
   netlist. Ports that the level above joins (the cell's ``joined`` list) are
   given as implicit nets. The script exits 0 on a mismatch, so the verdict
   is read from its database, and a mismatch stops the build.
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

Both LVS runs use ``ignore_top_ports_mismatch``. The labels of a subcell
(the store's D, DB, BL and BLB inside the bit) merge into the nets of the top
cell, and KLayout then reports the top cell's ports as mismatched although
every net and device matches. The renaming step maps every schematic port to
exactly one layout net or stops, and the sign-off command's LVS compares the
ports of the renamed netlist again.

KLayout-PEX needs Python 3.12, so ``make`` creates a virtual environment for
it in ``build/kpex-venv`` from the pinned list in
``scripts/kpex-requirements.txt``. The project's own code runs on Python
3.11.

Capacitance of the bit
----------------------

The table compares ``build/pex/tincup_bit.spice`` with the command's Magic
extraction (``signoff extract signoff/tincup_cells.toml tincup_bit``), net by
net. It was made by ``python3 scripts/captable.py build/pex/tincup_bit.spice
build/extracted/tincup_bit.spice --largest 10`` on the bit of this commit, and
the figures change when the bit column is re-tracked. Capacitance to the
substrate is counted on VSS.

.. csv-table:: Capacitance of each net to all others
   :header: "Net", "KLayout-PEX (fF)", "Magic (fF)", "Ratio"

   BL1, 1.227, 1.908, 0.64
   BL1B, 1.436, 2.537, 0.57
   BL2, 1.227, 1.908, 0.64
   BL2B, 1.434, 2.530, 0.57
   D1, 1.337, 2.108, 0.63
   D1B, 0.627, 0.890, 0.70
   D2, 1.503, 2.398, 0.63
   D2B, 0.628, 0.890, 0.71
   ML, 1.237, 1.975, 0.63
   SL, 1.558, 2.684, 0.58
   SLB, 1.553, 2.673, 0.58
   VDD, 1.429, 1.632, 0.88
   VGND, 2.033, 3.639, 0.56
   VSS, 4.251, 5.325, 0.80
   WL, 2.387, 3.496, 0.68
   XCOMPARE_NA, 0.109, 0.182, 0.60
   XCOMPARE_NB, 0.109, 0.180, 0.61

.. csv-table:: The 10 largest couplings in Magic's extraction
   :header: "Nets", "KLayout-PEX (fF)", "Magic (fF)", "Ratio"

   VSS to WL, 1.097, 1.608, 0.68
   BL1 to BL2B, 0.686, 1.336, 0.51
   BL1B to BL2, 0.686, 1.336, 0.51
   SL to VGND, 0.687, 1.336, 0.51
   SLB to VGND, 0.687, 1.336, 0.51
   ML to VSS, 0.465, 0.730, 0.64
   BL1B to D2, 0.306, 0.596, 0.51
   D2 to SL, 0.318, 0.593, 0.54
   D1 to SLB, 0.258, 0.475, 0.54
   BL2B to D1, 0.236, 0.455, 0.52

The total is 12.04 fF from KLayout-PEX and 18.48 fF from Magic (ratio 0.65).

Both extractions agree on where the capacitance is, but every coupling
between two Metal2 column tracks comes out at 0.51 of Magic's value, which is
what a doubled sidewall term gives when the sidewall dominates.

Hand calculation of one coupling
--------------------------------

SL and VGND are Metal2 tracks 0.20 um wide on a 0.46 um pitch, so their gap
is s = 0.26 um over the bit's height of L = 7.4 um. The kit's process stack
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
above it, and Magic gives 1.34 fF, 2.3 to 2.7 times the hand figure. A
doubled sidewall is off by a factor of two, and the fringe that neither
formula counts (over the tops of the tracks, and through the gaps in the
Metal1 and Metal3 above and below) can only explain a part of that, so
KLayout-PEX is the extraction that matches the geometry.

Run time
--------

On this machine, ``make pex`` took 10 s for tincup_store, 9 s for
tincup_compare and 13 s for tincup_bit, each single-threaded, as printed by
``scripts/pex.py``. The 2.5D engine costs about 71 MB and 8 to 11 s per bit
at the kit's halo, so the block's extraction is planned with the segments
(design review DR21).
