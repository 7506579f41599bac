Cell leakage
============

The bit's standby leakage is measured on its KLayout-PEX extraction for every
stored value, bit-line bias and search-line bias, and split into the terms of
the review's leakage accounting ("Low Leakage Cell for Ternary Content
Addressable Memory: A Tutorial and Review", section 1.2, equation 4 and
Table IV). The subthreshold term is held to a fitted form of the review's
subthreshold equation (section 1.1.1, equation 1) by the rows
subthreshold_fit_high and subthreshold_fit_low, which `signoff run` judges at
every corner.

Every table and the plot below come from one command, ``make leakage``. It
runs ``signoff sim signoff/tincup_cells.toml leak`` (the sign-off bench at the
eight corners, on ``build/pex/tincup_bit.spice``) and then
``python3 scripts/leakage.py report`` on its runs, which writes
``doc/leakage_tables.rst`` and ``doc/leakage_fit.svg``. The figures quoted in
the text are from the same run.

Bench
-----

The bench is a ``command`` bench of ``signoff/tincup_cells.toml``
(``python3 scripts/leakage.py bench``). Sign-off runs it once per corner with
its own model header and the extracted netlist. It reads the netlist for each
device's terminals and size, because the extraction names the devices afresh
(``X$1`` to ``X$16``), and runs two ngspice decks in its own folder.

The first deck sweeps one device of each kind in the bit (lv NMOS 0.15/0.13
and 0.2/0.13, lv PMOS 0.15/0.13) over V_GS from -0.3 to 0.45 V, V_DS from
25 mV to the corner's supply in 12 steps and V_SB at 0, 0.15, 0.3, 0.45,
0.6, 0.8, 1.0 and 1.2 V. A PMOS is swept in the same magnitudes (V_SG, V_SD,
V_BS). The second deck holds 27 copies of the bit in one operating point,
one for each case:

==============  =========================================================
Setting         Levels
==============  =========================================================
Stored value    0 (D1 = 0, D2 = 1), 1 (D1 = 1, D2 = 0), X (D1 = D2 = 0)
Bit lines       high (all four at VDD), low (all at 0 V), mask (BL1 = BL2
                = 0 V and BL1B = BL2B = VDD, the levels that write X)
Search lines    off (SL = SLB = 0), key 0 (SLB high), key 1 (SL high)
Match line      0 V where the key misses the stored value, VDD otherwise
Word line       0 V
VGND, VSS       0 V
==============  =========================================================

The match line sits at 0 V on a miss because that is its level after the
miss. Held at VDD, the conducting stack of a miss would be read as leakage
(design review DR15). The storage nodes are set with ``.nodeset``, and a
node that settles more than 10% of the swing away from its level counts in
``leak.lost_states``, which the project row leak_lost_states holds at 0.

Every port is driven by its own source, so the current of VDD, the four bit
lines, the word line, both search lines, ML, VGND and VSS is reported for
each case.

Current split
~~~~~~~~~~~~~

The kit's PSP model reports each device's channel current (``ids``), its
gate current (``ige``) and its drain and source junction currents (``idb``
and ``isb``, which include GIDL). A device is off where V_GS is below its
own threshold (``vth`` of the operating point). The terms use the review's
names:

=========  ===========================================================
Term       Sum over
=========  ===========================================================
I_SN       channel current of the off NMOS
I_SP       channel current of the off PMOS
I_GON      gate current of the on NMOS
I_GOFF     gate current of the off NMOS
I_GONP     gate current of the on PMOS
I_GOFFP    gate current of the off PMOS (I_GOFFPK in the review)
I_J        junction current of every device
=========  ===========================================================

Two series devices of an off compare stack carry one current, and both count
towards I_SN, so the terms are a device count of the review's kind rather
than a split of the supply current. The supply column of the tables is the
current that the sources at VDD deliver.

PSP gives a device's drain and source terminal currents for the terminals
that act as drain and source. Where a device conducts backwards (an access
device with its bit line above the storage node) they are swapped against
the netlist, and a PMOS's terminal currents come with the NMOS's sign. The
bench corrects both, and ``tests/test_leakage_bench.py`` holds the device
terminal currents on each port's net to that port's source current within
2% in every case at tt.

Subthreshold fit
----------------

Equation 1 of the review is fitted per device kind and corner:

.. math::

   I = A \exp\left(\frac{V_{GS} - V_{to} - \lambda' V_{SB} + \eta V_{DS}}{n' V_T}\right)
       \left(1 - \exp\left(-\frac{V_{DS}}{V_T}\right)\right)

A and V_to cannot both be fitted from currents alone, so A is fixed at
100 nA times W/L, the usual constant-current threshold, and V_to is the gate
voltage where the extrapolated exponential reaches it. The fit is a
least-squares line in the logarithm of the channel current over every sweep
point at least 0.1 V below the device's threshold. Its prediction for each
off device of a case, from the device's own V_GS, V_DS and V_SB in the
cell's operating point, is summed and compared with the summed channel
current of the same devices. The bench prints the largest and least ratio
over the 27 cases as ``leak.fit_ratio_max`` and ``leak.fit_ratio_min``.

The V_SB sweep reaches 1.2 V because the middle node of a stack whose data
device is on and search device off charges to about VDD less a threshold.
That data device sits at V_SB near 0.87 V at ss_cold and 1.07 V when the
same corner runs at 1.32 V. A sweep that stopped at 0.4 V put the ratio at
1.66 at ss_cold (case 0/mask/off), and one that stopped at 1.0 V put it at
1.43 at ss_cold with a 1.32 V supply, both from the extrapolated body term.

Over the eight corners the ratio runs from 0.960 (ff_cold, case X/mask/off)
to 1.118 (ss_cold, case X/low/off), against the rows' 2.0 and 0.5. The bench
was also run once at the supply crossings that the locked corners leave
out, with ``signoff sim signoff/tincup_cells.toml leak --corner C --at
vdd=V``:

==========  ========  =======  =======  ===========
Corner      Supply V  Largest  Least    Lost states
==========  ========  =======  =======  ===========
ss_cold     1.32      1.242    1.043    0
ss_hot      1.32      1.084    1.044    0
ff_hot      1.08      1.025    1.000    0
ff_cold     1.08      1.020    1.003    0
==========  ========  =======  =======  ===========

The fitted parameters of every corner and the ratio at each are in the tables
below. The plot shows the simulated channel current of every off device
against its fitted current, at every corner and in every case, for the
devices that carry at least 0.1% of their case's fitted current. The dashed
lines are 2 and 0.5 times the fit.

.. image:: leakage_fit.svg

Results
-------

At tt_hot the bit leaks 1.22 to 2.24 nA, and at tt 21.4 to 33.6 pA. Subthreshold
current of the off NMOS is the largest term everywhere. At tt_hot the gate
terms are about 1% of it and the junction term is about 2% (mostly the
drain junction of the off pull-up, 15 pA each). At tt the gate current of
an on pull-down (2.27 pA) is about that of an off pull-up's channel
(2.15 pA), so the review's order of the terms, I_SN > I_SP >> I_GON >
I_GOFF >> I_GONP > I_GOFFPK, holds here only at the hot corners.

Equation 4 for the mask state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With X stored and both bit-line pairs at the mask levels, the bit's two 6T
halves hold exactly the devices of equation 4: one leaking pull-down and one
leaking pull-up in each half, two on pull-downs, six off NMOS (four access
devices and two pull-downs) and two PMOS in each state. Evaluated with the
mean current of each term's devices, equation 4 gives 994 pA at tt_hot and
19 pA at tt. The whole bit draws 1.22 nA and 21.4 pA in that case. The
difference is the compare stack, whose two off stacks leak 198 pA from ML
at tt_hot, and the junctions, both outside the review's 6T accounting.

Standby bit-line bias
~~~~~~~~~~~~~~~~~~~~~

With the search lines low, averaged over the three stored values, the bit
leaks 1.76 nA at tt_hot with its bit lines at the mask levels, against
1.96 nA with all of them high or all low (27.1 against 29.6 and 28.9 pA at
tt). Stored 0 and 1 leak the same under every bias, through one access
device in each half. A masked digit has no access device with voltage across
it only at the mask levels, and one digit in three is masked when the data
is random, as the review argues.

The write driver therefore holds BL1 and BL2 at 0 V and BL1B and BL2B at VDD
while WE is low. The plan's probe had favoured bit lines at VDD. On the
drawn bit, high and low differ by less than 1%. The choice is made in
active mode, with VGND at 0 V. In retention this bias fails the 50%
retention_leakage row at tt_hot, because each low node at VGND leaks
through its access device into a bit line at 0 V, past the footer.

Tests
-----

* ``tests/test_leakage_fit.py``: sweeps made from known parameters are fitted
  back within 1% at 27 and 125 C. Devices at 2.1 and 0.45 times the equation
  read ratios past 2 and under 0.5, and at 1.9 and 0.55 times inside them.
  The largest and least ratios are picked from values in both orders. An
  empty, garbled or single-level sweep, one with too few points below
  threshold, and a damaged raw file fail.
* ``tests/test_leakage_bench.py`` runs the bench at tt on the extracted bit.
  Stored 0 with key 1 (and the other misses) reads an ML current below
  100 pA, while the same bench with ML held at VDD on a miss reads more than
  1 uA (DR15). The fitted equation of the off pull-down of D1B in case
  X/mask/off is evaluated in the test from its parameters, outside the fit
  code, and matches the bench's prediction within 1e-6 and the simulated
  channel current within 25%, and the device currents add up to every source's current
  within 2%. A netlist without the bit, with a resistor, or with its ports
  in another order, a failed simulation and a missing environment stop the
  bench. The report fails on a missing or garbled corner.

Tables
------

.. include:: leakage_tables.rst
