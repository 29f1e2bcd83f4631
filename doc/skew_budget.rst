Skew budget
===========

The skew rows take the sigma of each adjacent-phase skew over 30 mismatch
samples at ss_cold (1.08 V, -40 C) and a 1.0 GHz LO, and hold it to 4.0 ps.
We aim below 3.0 ps, because a sigma from 30 samples has about 13% standard
error. The budget splits that figure by block, so that each block can be
sized to its own share:

.. list-table::
   :header-rows: 1

   * - Block
     - Share of the skew sigma per pair
   * - ct_rx (the ck duty cycle)
     - 1.2 ps
   * - ct_latch, both latches
     - 1.5 ps
   * - ct_gate, all four
     - 1.5 ps
   * - driver chains and switches
     - 1.5 ps
   * - root sum square
     - 2.9 ps

``make skew-budget`` measures the split. It copies the sources and netlists
into ``build/skew_budget/``, one tree per block, and adds ``mm_ok=0`` to every
kit device outside that block, so only the block's own devices draw mismatch.
Each tree then runs the pulses bench with ``signoff sim`` at ss_cold and
1.0 GHz with 20 samples, and the table gives the sigma that signoff computes
for each skew row. The product netlists are never changed. With the extracted
ct_drivers the script takes ``--extracted`` and simulates the extracted
netlist in place of the layout.

A duty error of the receiver moves the i to q spacing, because the master and
the slave latch on opposite clock edges. It therefore shows in all four
pairs with alternating sign. The other blocks act on one or two paths at a
time.

First cut
---------

Schematic, 20 samples at ss_cold and 1.0 GHz, mismatch only in the named
block. Run: ``scripts/skew_budget.py --source build/skew_budget_src/firstcut``
on a tree exported from the first cut (the sources as they stood when the
whole circuit first met the function rows at every corner).

.. list-table::
   :header-rows: 1

   * - Mismatch only in
     - 01
     - 12
     - 23
     - 30
     - Share
   * - ct_rx
     - 5.89
     - 5.94
     - 5.86
     - 5.80
     - 1.2
   * - latches
     - 1.80
     - 1.67
     - 1.79
     - 1.43
     - 1.5
   * - gates
     - 3.03
     - 2.40
     - 3.84
     - 4.16
     - 1.5
   * - chains (ct_path)
     - 4.00
     - 4.42
     - 3.91
     - 4.02
     - 1.5

The variances add up to the whole: their root sum square, 7.9 to 8.3 ps per pair, is
close to the 8.4 to 8.9 ps of the 30-sample skew rows with mismatch
everywhere. The receiver is the largest share and the only one that is the
same on every pair.

Redesign, block by block
------------------------

Each block was resized against its share with the others held at an earlier
state, so these splits come from scratch copies rather than from
``make skew-budget`` on one tree. All are schematic, at ss_cold and 1.0 GHz,
mismatch only in the named block.

.. list-table::
   :header-rows: 1

   * - Mismatch only in
     - 01
     - 12
     - 23
     - 30
     - Run
   * - latches
     - 1.26
     - 1.27
     - 1.24
     - 1.16
     - pulses, 20 samples, resized latches and gates with the first cut's
       receiver and chains
   * - gates
     - 1.25
     - 1.16
     - 1.40
     - 1.25
     - as above
   * - chains (eight ct_half)
     - 1.99
     - 1.88
     - 1.65
     - 1.38
     - pulses, 20 samples, the chains of ``doc/sizing.rst`` with the first
       cut's receiver, latches and a larger gate output stage

The receiver's share was measured on a smaller deck, because the whole
circuit behind it was being resized at the same time: ct_rx with the
correction loop driving ct_div, mismatch in every device of that deck, 20
samples at ss_cold with a 2 GHz clock, 60 ns runs. The settled ck duty had a
sigma of 0.76 ps (mean 0.07 ps). A duty error moves each pair by the same
amount, so this is the receiver's skew sigma per pair, against a share of
1.2 ps and the first cut's 5.9 ps.

With every block at its new size and mismatch everywhere, the pulses bench at
ss_cold and 1.0 GHz gave 2.38, 2.29, 2.56 and 2.54 ps per pair over 30
samples (``signoff sim`` on a scratch copy of the configuration whose
ct_drivers was still the schematic, window from 36 ns). The root sum square
of the shares above (0.76, about 1.25, about 1.3 and 1.4 to 2.0 ps) is 2.4
to 2.8 ps, so the blocks add as the budget assumes.

Extracted ct_drivers
--------------------

``make skew-budget`` with ``--extracted`` runs the same split with the
extracted netlist of the drawn block in place of its layout, on one tree
that holds every block at its final size. 20 samples at ss_cold and 1.0 GHz,
mismatch only in the named block (``scripts/skew_budget.py --extracted
build/extracted/ct_drivers.spice``):

.. list-table::
   :header-rows: 1

   * - Mismatch only in
     - 01
     - 12
     - 23
     - 30
     - Share
   * - ct_rx
     - 0.80
     - 0.80
     - 0.79
     - 0.77
     - 1.2
   * - latches
     - 1.09
     - 0.96
     - 1.02
     - 0.99
     - 1.5
   * - gates
     - 1.65
     - 1.51
     - 1.74
     - 1.50
     - 1.5
   * - chains (extracted ct_drivers)
     - 1.49
     - 1.18
     - 1.33
     - 1.82
     - 1.5

The receiver and latch rows ran on the drawn block with its straps in phase
order, the chains and gates rows on the final interleaved straps
(``doc/layout.rst``). A sigma about the mean does not see the fixed skew that
the strap order made. The gates row ran later than the others
(``scripts/skew_budget.py --extracted build/extracted/ct_drivers.spice
--only gates``, same tree and sizes) and reads above its schematic split
(1.16 to 1.40 ps), because the gates now drive the extracted first stages
and straps.

The receiver, latches and chains meet their shares within the sampling error
of a 20-sample sigma (about 16%). The gates exceed theirs by up to 0.24 ps,
inside that error as well, and the root sum square of the four rows, 2.3 to
2.7 ps, agrees with the sign-off run's 2.24 to 2.55 ps. The extracted chains
read slightly lower than the schematic's on three pairs, as expected from
one mismatch draw per finger. The skew rows of the sign-off run, with
mismatch everywhere and the extracted block, are in the README.

Every split above was made on the first drawing of ct_drivers, with 2 um
chain fingers and 2.8 um switch fingers. The present drawing uses fingers of
up to 6 um (``doc/layout.rst``), and its whole-circuit sigma in the
clean-clone CI run of 32fbf88 reads 2.43, 2.86, 3.07 and 2.54 ps per pair,
against 2.42, 2.79, 2.92 and 2.41 ps on the first drawing. The split has not
been rerun on it.
