ct_drivers layout
=================

ct_drivers is the only drawn block. ``layout/ct_drivers.tcl`` draws it in
Magic with the kit's device generators, and ``make layout`` writes
``build/gds/ct_drivers.gds``, which is never committed. The schematic that
LVS compares with is ``build/netlist/ct_drivers.spice``, the ct_half netlist
followed by ``spice/ct_drivers.spice``.

.. image:: ct_drivers_layout.png
   :width: 100%

Array
-----

ct_half is drawn once and placed eight times in two rows, A B C D over
D C B A (A to D are paths 0 to 3). The lower row is mirrored in y, so every
switch drain meets one Metal1 rf spine between the rows. Each path's two
halves sit diagonally, so all four centroids fall on the array centre and a
linear gradient in x or y moves the four paths alike.

In a half, each stage's one-finger devices are drawn as one multi-finger
device with its gates joined, so neighbouring fingers share diffusion. Magic
still extracts one device per finger. The switch is four 22.5 um devices of
four 5.6 um fingers under the chain, sources on the rf strips and drains on the bb
bar. A substrate tie row runs under each vss rail and an n-well tie row under
each vdd rail, within 20 um of every N+ area.

The channel between the rows holds every strap, and every strap runs the full
width of the array. Each p and g strap lies between two quiet tracks, because
side by side in phase order a strap couples to the previous phase's strap,
whose edge runs the other way at the same moment (``doc/failures.rst``).

.. list-table::
   :header-rows: 1

   * - Nets
     - Layer
     - Width
     - Neighbours
   * - p0 to p3
     - Metal5
     - 0.4 um
     - vss dummies of the same width, one between each pair of buses and one
       at each end; taps on Metal4, straight down from the first stage
   * - g0 to g3
     - Metal3, over the rf spine
     - 0.6 um
     - bb straps, and a vss shield after g3; taps on Metal4
   * - bb0 to bb3
     - Metal3, over the rf spine
     - 1.6 um
     - g straps; taps on Metal2

The halves of A and D sit three column pitches apart and those of B and C one.
Straps trimmed to their taps would give A and D about 10 fF more than B and
C, a fixed skew near 0.5 ps in the pattern +, 0, -, 0. With full-width
straps every path has the same length, layers and crossings. Top-row taps
jog to one side and bottom-row taps to the other, because the mirrored rows
put a column's two taps at the same x.

Every port is labelled on metal in the top cell, in the schematic's order.
The inner stage outputs of each half carry top-cell labels (``xtop0_s1`` to
``xbot3_s3``) on small patches of their own Metal2, because the flat
extracted netlist names a net only from a top-cell label, and the jitter
bench probes path 0's stages.

Results
-------

From ``signoff run signoff/ct_drivers.toml`` in the clean-clone CI run of
commit 32fbf88 (extracted, capacitance only):

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, the kit's main and extra KLayout rules
     - 0 errors
   * - LVS
     - match
   * - Area
     - 6479 um^2
   * - Extracted wiring capacitance
     - 697 fF
   * - gate_edge at ss_hot, 1.0 GHz LO
     - 47.9 ps (limit 70 ps)
   * - Layout fault (no substrate tie row)
     - caught by DRC (LU.b)

The extracted netlist holds 272 MOS against the schematic's 176 instances.
The chain keeps its 18 devices a half, and each half's four switches become
16 finger devices. No device carries an ``m=``, and the nets are the
schematic's 39. Widths come out up to 0.2% wide (5.625 um is drawn as
5.63 um), within the 1% that LVS allows.

The fingers are up to 6 um wide in the chain and 5.6 um in the switch. With
the first drawing's 2 um chain fingers and 2.8 um switch fingers the block
extracted to 648 MOS, and every whole-circuit transient spent most of its
time in those devices, so CI ran over its CPU budget. The wider fingers halve
the CPU time of an extracted pulses run (about 170 to 86 CPU-seconds for a
mismatch sample at ss_cold) and cost about 0.05 ps of skew sigma a pair in
the sizer's per-instance term (``doc/sizing.rst``). A 5.6 um switch finger fed
from one side adds about 1 to 2 ps of gate RC, which the capacitance-only
extraction leaves out.

``make layout-check`` extracts the block and prints each path's centroid and
the wiring capacitance of its input and gate nets, which must lie within 2% of
the four-path mean. A coupling capacitor counts for both of its nets.

::

   path  centroid_x_um  centroid_y_um  input_fF  dev_%  gate_fF  dev_%
      0         38.000          0.000     18.04  +0.44    50.52  +0.28
      1         38.000          0.000     17.83  -0.73    50.20  -0.35
      2         38.000          0.000     17.86  -0.57    50.21  -0.32
      3         38.000          0.000     18.12  +0.87    50.57  +0.39
   mean                                   17.96           50.38

The check sums static capacitance, so it cannot see the coupling to a strap
that switches the other way. The nominal skew of the whole circuit is the
check for that: with the interleaved straps, the extracted block's nominal
skews matched the schematic's within 0.4 ps at tt on the first drawing with
narrow fingers, and the drawing with wide fingers reads 0.24 ps at most at
tt and 1.0 GHz (a scratch pulses run of the same sources).

Extraction is capacitance only, so the resistance of the bb and g straps is
not simulated.
