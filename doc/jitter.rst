Jitter estimate
===============

The stochastic jitter of the core is estimated at the rising edge of g0, the
gate of path 0's switch. ngspice has no periodic noise analysis and its
devices make no noise in a transient, so the figure is an estimate from
``.noise`` integrated per stage, and every table below is labelled as one.
The jitter bench (``benches/jitter.py``) follows the edge from the pad to g0
through thirteen stages and treats each one alone:

1. The stage's input is held by a DC source at the level that puts its output
   at half supply, found by ``.dc``, with the whole core around it as its
   load. The bias inverter of the receiver stays at its own self-biased point.
2. A ``.noise`` run gives the output noise, integrated from 1 MHz to 100 GHz.
3. A transient of the running core gives the slope of that output at the same
   level, and the noise over the slope is the stage's jitter.
4. The stages add in quadrature.

Some nodes must be held for the static point to exist. The partner of a node
in a cross-coupled pair is held at half supply, as it is when the pair
crosses. The duty-cycle correction loop is held at its integrator, and the
divider loop is opened by holding the slave's outputs. The bench also checks
that the kit's rhigh makes its 4kTR of thermal noise, because the bias
inverter's feedback resistor is a noise source of its own, and the ratio
reads 1.000 at every corner.

Each stage is taken at a static point with its full DC gain, while a real
edge passes through the high-gain region in a few tens of ps, so the
estimate errs high. Noise below 1 MHz moves long runs of edges together and
counts as wander rather than jitter.

Results
-------

The figures below come from ``signoff sim signoff/caltaper.toml jitter`` at
every corner and a 1.0 GHz LO. It ran on the blocks as they stand after
commit 6fe3115 (receiver middle pair, latch keepers and duty-loop start-up
changed), with the extracted ct_drivers. All figures are in fs rms.

.. list-table:: Jitter per stage, estimate
   :header-rows: 1

   * - Stage
     - Output node
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - rx1, bias inverter
     - xrx.y
     - 87.3
     - 66.2
     - 107.6
     - 63.8
   * - rx2, second stage
     - xrx.z
     - 69.0
     - 99.1
     - 142.6
     - 41.9
   * - rx3, third stage
     - xrx.w
     - 57.8
     - 77.1
     - 104.0
     - 33.9
   * - rx4, split
     - xrx.b
     - 85.6
     - 126.7
     - 155.9
     - 51.8
   * - rx5, middle stage and pair
     - xrx.b2
     - 60.3
     - 85.0
     - 105.8
     - 34.7
   * - rx6, output driver
     - ckb
     - 24.3
     - 33.1
     - 43.4
     - 14.1
   * - latch, master (q to i)
     - i
     - 80.6
     - 147.5
     - 153.7
     - 42.4
   * - nand, combiner gate 0
     - xcomb.x0.yb
     - 49.5
     - 57.5
     - 85.8
     - 35.4
   * - gate, combiner output
     - p0
     - 38.6
     - 46.7
     - 66.6
     - 24.3
   * - path1, chain stage 1
     - xdrivers.xtop0_s1
     - 37.4
     - 43.9
     - 65.3
     - 23.4
   * - path2, chain stage 2
     - xdrivers.xtop0_s2
     - 26.8
     - 30.9
     - 45.8
     - 16.5
   * - path3, chain stage 3
     - xdrivers.xtop0_s3
     - 32.7
     - 44.5
     - 59.4
     - 19.3
   * - path4, chain stage 4
     - g0
     - 22.7
     - 30.9
     - 40.4
     - 12.8
   * - **stochastic_fs, sum in quadrature**
     -
     - **203.5**
     - **278.5**
     - **356.4**
     - **126.8**
   * - the same bench at commit 6fe3115 (clean-clone CI run)
     -
     - 197.9
     - 270.2
     - 345.0
     - 123.4

The stretch row jitter_stretch holds the estimate to 150 fs at every corner.
It is met at ff_cold alone. It is printed and gates nothing.

Where the jitter comes from
---------------------------

Grouped by block, the receiver carries most of the variance at every corner,
and the master latch is the largest single stage at the slow corners.

.. list-table:: Share of the jitter variance, estimate
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - receiver, rx1 to rx6
     - 66%
     - 57%
     - 63%
     - 69%
   * - latch
     - 16%
     - 28%
     - 19%
     - 11%
   * - combiner, nand and gate
     - 10%
     - 7%
     - 9%
     - 12%
   * - chain, path1 to path4
     - 9%
     - 8%
     - 9%
     - 8%

Every stage's output noise lies between 0.5 and 1.9 mV rms, so the split
follows the edge slopes. At ss_hot the latch output and the receiver's b2 node
move at 8.3 and 8.0 V/ns through half supply, the other receiver stages rx1 to
rx4 at 11 to 14 V/ns and the chain at 14 to 23 V/ns. The receiver also holds
six stages in series, and its first stage sees the bench clock's 50 ps edges
at a 0.6 Vpp pad swing, slow against the core's own. Against the 6fe3115 run the
estimate rose by 3 to 4% at every corner, mostly at rx4 and rx5 around the new
middle pair (about 7 fs each at tt) and at the latch at the slow corners.

For comparison, the skew sigma under mismatch is 2.2 to 2.6 ps per pair at
ss_cold, about ten times this estimate, so mismatch rather than noise sets
the timing error of the gate edges.

What 150 fs would cost
----------------------

A stage whose devices and load are scaled together by a factor k keeps its
edge rate, while its output noise voltage falls as one over the root of k,
because the integrated noise goes as kT/C. Its jitter variance therefore
falls as 1/k and its power grows as k. Reaching 150 fs at ss_hot takes
356.4^2 / 150^2 = 5.6 times less variance.

Scaling every block alike by 5.6 would multiply the core's power by about
5.6, and the chain cannot follow all the way, because the switch it drives is
fixed by its on-resistance. The cheapest split puts the scale k_i of a block
in proportion to sqrt(V_i / P_i), for its variance V_i and power P_i, and then
needs P = (sum of sqrt(V_i P_i))^2 / (150 fs)^2 in all. The block powers
below were measured at tt and a 1.0 GHz LO by a scratch copy of the pulses
bench that gives every block its own supply, on the same blocks as the jitter
runs (9.14 mW in all). ct_drivers draws 4.18 mW, of which about 1.4 mW charges
the four 250 fF switch gates (C V^2 f) and stays.

.. list-table:: Cheapest scaling to 150 fs at ss_hot, estimate
   :header-rows: 1

   * - Block
     - Jitter at ss_hot (fs)
     - Scale k
     - Power at tt, now (mW)
     - Power at tt, scaled (mW)
   * - receiver
     - 283.0
     - 6.9
     - 2.83
     - 19.6
   * - divider
     - 153.7
     - 6.0
     - 1.12
     - 6.7
   * - combiner
     - 108.6
     - 4.4
     - 1.02
     - 4.5
   * - chain stages
     - 107.3
     - 2.7
     - 2.74
     - 7.3
   * - switch gates
     -
     -
     - 1.44
     - 1.44
   * - core
     - 356.4
     -
     - 9.14
     - about 40

That is over four times the core's power at tt and more than three times the
specification's 12 mW. The device area of the receiver, divider and combiner
grows by the same four to seven times, and the larger latches and gates load
ck and ckb further. At the 12 mW of the power row, the same split would give
about 285 fs at ss_hot, and today's 9.14 mW split this way would give about
335 fs. tt alone (203.5 fs, 1.8 times the variance) would need about 14 mW.

Sharper edges are the other lever. At a fixed node capacitance, twice the
drive gives twice the slope with the same noise voltage, so a quarter of the
variance, but the stage's input capacitance doubles and the stage before it
must grow to keep its own edge, so the cost comes back as power and area up
the chain. Twice the slope at every stage of the receiver and the latch at
ss_hot would still leave about 220 fs, and twice the slope everywhere about
180 fs. The receiver's first stages would gain most from a faster or larger
clock at the pad, which the bench clock of the specification fixes.

The estimate errs high, as said above, so the true jitter at ss_hot may lie
closer to 150 fs than these figures suggest, but the bench cannot show by
how much. The row stays printed as a missed stretch row with its figure, in
``signoff/pending``.

The tables above were made before ct_drivers was drawn with wide fingers.
In the clean-clone CI run of 32fbf88 the estimate reads 125 fs at ff_cold,
202 fs at tt, 280 fs at ss_cold and 355 fs at ss_hot, within 2 fs of the
tables' totals, and the stage shares were not recomputed.
