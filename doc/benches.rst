Bit testbenches
===============

The bit's SNM and write testbenches are xschem testbenches (``xschem/tb``),
netlisted by ``make benches`` into ``build/benches`` and listed as benches of
``signoff/tincup_cells.toml``. ``signoff run`` simulates them on the extracted
bit at the eight locked corners, and the 40-sample rows under mismatch at the
corners that their limits name. ``scripts/bitbench.py`` reads the curves that
each run writes and prints the figures.

The storage nodes are inner nets of the bit. The testbenches drive them by
their flattened names (``xdut.d1``) through resistors that ``alter`` closes
one at a time, because the extraction flow renames every net to its
schematic name, so ``xdut.d1`` is one node in the schematic and in the
extracted netlist. Every curve of a mismatch sample then comes from one
instance with one draw of deviations. Labels on D1 to D2B would have made
them ports of the bit that every tile must leave open.

Figures
-------

These are the worst figures of the ``signoff run signoff/tincup_cells.toml``
that passed on the commit that added the leakage bench.

=================  =================  =====  ========  ==================
Row                Figure             Limit  Worst     Where
=================  =================  =====  ========  ==================
hold_snm           snm.hold_mv        >= 60  408.8 mV  fs_hot
read_snm           snm.read_mv        >= 60  137.9 mV  fs_hot
read_snm_mc        snm.read_mv        >= 60  94.2 mV   fs_hot, sample 27
write_trip         write.trip_mv      >= 60  278.0 mV  sf_cold
write_time_mc      write.time_ns      <= 2   0.102 ns  ss_cold, sample 7
snm_lost_states    snm.lost_states    = 0    0         every corner
write_lost_states  write.lost_states  = 0    0         every corner
=================  =================  =====  ========  ==================

Supply crossings
----------------

The locked corners pair the slow corners with 1.08 V and the fast ones with
1.32 V. Both benches were run once at the other supply with
``signoff sim signoff/tincup_cells.toml BENCH --corner C --at vdd=V
--samples 0``, and nothing was lost:

=======  ========  ========  ========  ========  =========
Corner   Supply V  Hold mV   Read mV   Trip mV   Write ns
=======  ========  ========  ========  ========  =========
ss_cold  1.32      572.3     260.3     432.9     0.058
ss_hot   1.32      521.5     216.1     488.1     0.063
ff_hot   1.08      389.8     146.1     423.2     0.053
ff_cold  1.08      440.2     193.6     368.0     0.051
=======  ========  ========  ========  ========  =========

Known differences
-----------------

* The sizing study's read SNM once read higher than this bench's at the
  hot corners (ff_hot 243 against 154 mV), because the study took the
  largest gap over its whole sweep, including the tails past the stable
  points (design review DR22). The study now counts only points whose loop
  nodes lie within the supply. ``tests/test_snm_method.py`` holds the
  study, this bench on the schematic and a transfer-curve computation to
  one another within 2% at tt, ff_hot and fs_hot. At every corner the
  study's read SNM (``make -C sizing``, ``build/sizing/cell.txt``) and this
  bench on the schematic (``signoff sim signoff/tincup_cells.toml snm
  --schematic --samples 0``) now agree within 0.1 mV:

  =======  ========  ========
  Corner   Study     Bench
           (mV)      (mV)
  =======  ========  ========
  tt       209.41    209.35
  ss_hot   194.39    194.32
  ss_cold  226.52    226.44
  ff_hot   154.34    154.32
  ff_cold  212.93    212.88
  sf_cold  240.63    240.60
  fs_hot   137.94    137.91
  tt_hot   178.67    178.65
  =======  ========  ========
* A write that never happens prints the window (about 2.3 ns) as its time,
  so a bit that cannot be written fails the 2 ns row.
