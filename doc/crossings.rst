Crossings
=========

The sign-off corners pair slow MOS with low supply and worst-case passives,
and fast MOS with high supply, cold and best-case passives. The
specification's ranges allow other crossings, and ``make crossings`` runs
each block's shortest bench once at them, outside CI. Its configurations,
``crossings/caltaper.toml`` and ``crossings/ct_drivers.toml``, include the
sign-off configurations and add three corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives (res, cap, hbt)
   * - ss_cold, slow and cold at low supply (a sign-off corner)
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot_lv, fast and hot at low supply
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - ss_hot_bcs, slow MOS against best-case passives
     - ss
     - 1.08 V
     - 105 C
     - bcs
   * - ff_cold_wcs, fast MOS against worst-case passives
     - ff
     - 1.32 V
     - -40 C
     - wcs

Every run is ``signoff sim crossings/caltaper.toml BENCH --corner CORNER
--samples 0`` (``crossings/ct_drivers.toml`` for the drivers bench), on the
extracted ct_drivers and the schematic of the other blocks, at both LO ends
where the bench's rows ask for them. The ss_cold and ff_hot_lv runs used the
drawn block with its straps in phase order, the later corners the
interleaved straps (``doc/layout.rst``). The first of these changes the
nominal skew by up to 3 ps and nothing else in the tables.

Receiver
--------

.. list-table:: rx_loop and startup
   :header-rows: 1

   * - Crossing
     - Bias-loop phase margin
     - ready_ns, 0.4 / 1.0 GHz LO
     - duty_settled_ns, 0.4 / 1.0 GHz LO
   * - ss_cold
     - 92.1 deg
     - 19.0 / 20.1 ns
     - not settled / 74.2 ns
   * - ff_hot_lv
     - 92.4 deg
     - 15.6 / 17.5 ns
     - not settled / 69.5 ns
   * - ss_hot_bcs
     - 92.7 deg
     - 17.1 / 20.6 ns
     - not settled / 42.2 ns
   * - ff_cold_wcs
     - 88.6 deg
     - 13.7 / 16.4 ns
     - not settled / 82.0 ns

At a 0.4 GHz LO the duty does not settle within 0.2 ps after the supply ramp
at any crossing, as at the sign-off corners (the duty_settled row in
``signoff/pending``). At ss_hot_bcs it is still 4.4 ps off at the end of the
ramp segment, the largest error of any run.

Whole circuit
-------------

.. list-table:: pulses, nominal
   :header-rows: 1

   * - Crossing, LO
     - Order errors
     - Skews 01, 12, 23, 30 (ps)
     - Least gap
     - Latch crossing
     - Gate rise / fall
   * - ss_cold, 1.0 GHz
     - 0
     - +3.33, +2.74, -0.88, -5.19
     - 55.2 ps
     - 5.22 ps
     - 44.8 / 47.4 ps
   * - ss_cold, 0.4 GHz
     - 0
     - +4.67, +1.78, +0.00, -6.46
     - 50.3 ps
     - 5.02 ps
     - 44.7 / 47.6 ps
   * - ff_hot_lv, 1.0 GHz
     - 0
     - +1.91, +2.75, -1.14, -3.53
     - 27.5 ps
     - 3.94 ps
     - 33.3 / 37.8 ps
   * - ff_hot_lv, 0.4 GHz
     - 0
     - +0.88, +3.88, -2.26, -2.50
     - 27.3 ps
     - 3.54 ps
     - 33.3 / 37.9 ps
   * - ss_hot_bcs, 1.0 GHz
     - 0
     - -2.30, +3.89, -1.49, -0.10
     - 49.6 ps
     - 5.10 ps
     - 48.5 / 51.2 ps
   * - ss_hot_bcs, 0.4 GHz
     - 0
     - -5.63, +7.49, -5.23, +3.35
     - 45.4 ps
     - 5.55 ps
     - 48.4 / 51.3 ps
   * - ff_cold_wcs, 1.0 GHz
     - 0
     - -0.49, +1.48, -0.40, -0.59
     - 18.3 ps
     - 0.81 ps
     - 22.5 / 24.2 ps
   * - ff_cold_wcs, 0.4 GHz
     - 0
     - -1.17, +2.14, -1.06, +0.08
     - 18.2 ps
     - 0.90 ps
     - 22.5 / 24.1 ps

.. list-table:: filter and the drawn block's own bench
   :header-rows: 1

   * - Crossing
     - Centre loss, 1.0 GHz
     - Rejection below / above, 1.0 GHz
     - Rejection below / above, 0.4 GHz
     - drivers edge_max_ps
   * - ss_cold
     - 0.67 dB
     - 7.07 / 7.07 dB
     - 10.19 / 9.38 dB
     - 49.0 ps
   * - ff_hot_lv
     - 1.32 dB
     - 9.42 / 8.64 dB
     - 10.68 / 9.00 dB
     - 37.0 ps
   * - ss_hot_bcs
     - 0.83 dB
     - 7.13 / 7.13 dB
     - 9.51 / 8.59 dB
     - 51.4 ps
   * - ff_cold_wcs
     - 1.62 dB
     - 12.08 / 10.44 dB
     - 13.26 / 10.71 dB
     - 24.0 ps

What the crossings found
------------------------

Every block works at every crossing: no order errors, positive gaps, the
bias loop above 88 degrees, start-up within 21 ns, rejection above 6 dB and
gate edges within the 70 ps row. The rows that miss there are the ones that
already miss at the sign-off corners and stand in ``signoff/pending``
(latch_crossing at the slow crossings, skew_nominal everywhere,
duty_settled at the 0.4 GHz LO).

One case is worse than any sign-off corner: slow MOS with best-case passives
at a 0.4 GHz LO leaves the ck duty 4.4 ps off after the ramp and puts a
duty pattern of 5 to 7.5 ps on the nominal skew. The correction loop is
slowest at a 0.8 GHz clock, and the best-case rhigh and MIM shorten its
filters without raising its gain. This case is listed in ``signoff/pending``.

The tables above ran on the receiver and latch as they stood before the
p-heavy middle pair, the single keeper imbalance and the staged release of
the correction loop. Of the crossings only ss_hot_bcs at a 0.4 GHz LO has run
on the merged design (the startup and pulses lines of ``make crossings``, and
the dcc_loop bench there):

.. list-table:: ss_hot_bcs, 0.4 GHz LO, merged design
   :header-rows: 1

   * - Figure
     - Value
   * - duty_settled_ns, ramp / en
     - 89.8 / 75.6 ns
   * - settled ck duty error (duty_ps)
     - -5.57 ps
   * - skews 01, 12, 23, 30
     - -5.87, +6.07, -5.50, +5.29 ps
   * - latch crossing, least gap
     - 2.42 ps, 41.9 ps
   * - dcc_loop
     - no figure: averaged ck - ckb stays below zero over the bench's
       -4 to +4 uA of correction

So the loop now settles in time there but runs out of correction range, and
the duty error stays. Twice the correction-pair tail (a scratch copy) brought
it to -3.8 ps but cut the loop margin at ss_cold and 1.0 GHz to 33 degrees,
because the pair's transconductance rose with its range. The case stays in
``signoff/pending``.

A loop with three times the correction tail and CI and RZ refitted for the
same crossover was tried for the nominal skew and not kept, because its
mismatch samples failed divider_start and skew_settled_mismatch
(``doc/failures.rst``). In scratch runs of that loop
on the first drawing of ct_drivers, with ``crossings/caltaper.toml`` at
ss_hot_bcs and a 0.4 GHz LO, the duty error fell to -3.43 ps and the skews
to -3.83, +4.03, -3.46 and +3.23 ps, with duty_settled 81.9 ns, and dcc_loop
still found no correction within its +-4 uA that brings the averaged ck -
ckb to zero. ``make crossings`` has not been rerun on the drawing with wide
fingers.

The divstart runs of ``make crossings`` first printed no figure: with
``--samples 0`` signoff leaves out the only row that gives the bench its LO,
so the post script found no SIGNOFF_FLO. The recipe now gives divstart
``--at flo=1e9 --at eqstate=0,1``. With the averaging nodes started at
vdd/2 (``doc/failures.rst``), the divider starts from either equal state in
these times, nominal runs without mismatch (the divstart lines of ``make
crossings`` in a scratch copy of the tree):

.. list-table:: divstart, ready_ns at a 1.0 GHz LO
   :header-rows: 1

   * - Crossing
     - eqstate 0
     - eqstate 1
   * - ss_cold
     - 1.899 ns
     - 1.899 ns
   * - ff_hot_lv
     - 0.721 ns
     - 0.721 ns
   * - ss_hot_bcs
     - 1.146 ns
     - 1.146 ns
   * - ff_cold_wcs
     - 0.630 ns
     - 0.630 ns
