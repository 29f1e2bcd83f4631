caltaper datasheet
==================

caltaper is the four-path clock and switch core of a tunable shunt N-path
band-pass filter, built in IHP SG13G2 with sg13_lv MOS. It takes a clock at
twice the LO, divides it into four quadrature phases, turns them into four
non-overlapping 25% pulses and drives four NMOS shunt switches through
exponential-taper inverter chains. Each switch connects the RF node to its own
27 pF MIM baseband capacitor for a quarter of the LO period, so the RF node
sees a high impedance near the LO and a few ohms away from it. The LO tunes
from 0.4 to 1.0 GHz, and the main figure is the skew between adjacent phases
under mismatch at the lowest supply.

::

   clk (50 ohm) --> ct_rx --ck/ckb--> ct_div --i,ib,q,qb--> ct_comb --p0..p3--> ct_drivers --g0..g3--> switches
                    |  duty-cycle                                                (8 x ct_half,              |
                    |  correction loop                                            drawn and extracted)      |
                    en ----------------------------------> (en)                                             |
                                                                  rf (50 ohm source, 50 ohm load) ---------+--> bb0..bb3 (4 x cap_cmim)

The receiver (ct_rx) terminates the clock in 50 ohms, squares it up with a
self-biased inverter and holds the ck duty cycle at 50% with a continuous
correction loop. The divider (ct_div) is two static latches in a master-slave
loop, and the combiner (ct_comb) ANDs adjacent phases with en. The drawn block
ct_drivers holds the four chains and their 180 um switches. The README lists
every cell, and ``doc/sizing.rst`` tells how the chains were sized.

The core holds no synthesised logic (the divider and combiner are
transistor-level CMOS and en is a static pin), so the specification's logic
bench, reset test, OpenROAD flow and logic fault do not apply.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - clock at twice the LO (0.8 to 2.0 GHz), AC-coupled and terminated in
       50 ohms on chip
   * - en
     - input
     - static enable at CMOS levels. Low stops the receiver's bias current,
       holds ck low and ckb high, forces every switch gate low, and equalises
       and resets the duty-cycle correction loop
   * - rf
     - inout
     - RF node, shunted by the four switches
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     -

These nodes are internal and carry no pin. They are named as in the netlists
and the figures below.

.. list-table::
   :header-rows: 1

   * - Node
     - Description
   * - bb0 to bb3
     - baseband capacitor of each path, four 67 um cap_cmim squares (27 pF)
       to vss
   * - g0 to g3
     - switch gates, high for a quarter of the LO period each, in phase order
   * - p0 to p3
     - combiner outputs, the chain inputs
   * - ck, ckb
     - receiver outputs at twice the LO
   * - i, ib, q, qb
     - divider outputs, the four quadrature phases

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - LO frequency
     - 0.4
     -
     - 1.0
     - GHz
   * - Clock at clk (twice the LO)
     - 0.8
     -
     - 2.0
     - GHz
   * - RF source and load
     -
     - 50
     -
     - ohm
   * - RF available power
     -
     - -20
     -
     - dBm

Every bench drives clk from a 1.2 Vpp open-circuit source behind 50 ohms with
50 ps 20 to 80% edges, so the pad swings 0.6 Vpp. en comes from the supply
through two kit inverters, as the chip's logic would drive it, and the
whole-circuit benches hold it low for their first 2 ns. The figures are taken
at the four sign-off corners below. The other
crossings of these ranges were run once outside CI (``doc/crossings.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst case
   * - ss_hot
     - slow
     - 1.08 V
     - 105 C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -40 C
     - best case

Electrical characteristics
--------------------------

Min and Max are the least and greatest figure over the corners, LO ends and
samples in the Conditions column, and Typ is the figure at tt and a 1.0 GHz
LO. A row that runs at one condition alone gives its figure under Typ when
that is tt, and under Max otherwise. In the From column, "extracted" is the
whole circuit with ct_drivers extracted from its layout (capacitance only)
and the other blocks as schematics with junction areas and estimated wire
loads, "schematic" is the receiver and divider from their schematics, and
"model" is the real-number filter model. The jitter row is an estimate from
``.noise`` integrated per stage, because ngspice has no periodic noise
analysis (``doc/jitter.rst``).

The table is generated by ``scripts/datasheet_plots.py`` from the
``values.csv`` of the sign-off runs named in the Run column:

.. list-table::
   :header-rows: 1

   * - Run
     - What ran
   * - CI 32fbf88
     - ``.ci/run`` on a clean clone of commit 32fbf88, ``signoff run
       signoff/caltaper.toml``

.. characteristics table start

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
     - Run
   * - Supply power
     - tt, 1.0 GHz
     -
     - 9.06
     -
     - mW
     - at most 12
     - extracted
     - CI 32fbf88
   * - Centre loss
     - tt, 1.0 GHz
     -
     - 1.31
     -
     - dB
     - at most 2
     - extracted
     - CI 32fbf88
   * - Rejection 200 MHz below centre
     - every corner, 0.4 and 1.0 GHz
     - 7.6
     - 10.5
     - 12.4
     - dB
     - at least 6
     - extracted
     - CI 32fbf88
   * - Rejection 200 MHz above centre
     - every corner, 0.4 and 1.0 GHz
     - 7.54
     - 9.47
     - 9.89
     - dB
     - at least 6
     - extracted
     - CI 32fbf88
   * - Switch gate 20 to 80% rise
     - ss_hot, 1.0 GHz
     -
     -
     - 47.9
     - ps
     - at most 70
     - extracted
     - CI 32fbf88
   * - Switch gate 80 to 20% fall
     - ss_hot, 1.0 GHz
     -
     -
     - 46
     - ps
     - at most 70
     - extracted
     - CI 32fbf88
   * - Least gap between adjacent gate pulses
     - every corner, 0.4 and 1.0 GHz
     - 16.7
     - 27.8
     - 51.7
     - ps
     - at least 0
     - extracted
     - CI 32fbf88
   * - Least gap, every mismatch sample
     - ss_cold, 1.0 GHz, 30 samples
     - 45.5
     -
     - 52.3
     - ps
     - at least 0 (stretch)
     - extracted
     - CI 32fbf88
   * - Skew sigma, each adjacent pair, rising gate edges
     - ss_cold, 1.0 GHz, 30 samples
     - 2.43
     -
     - 3.07
     - ps
     - at most 4, at most 2.5 (stretch)
     - extracted
     - CI 32fbf88
   * - Nominal skew, largest pair, rising gate edges
     - every corner, 0.4 and 1.0 GHz
     - 0.221
     - 0.242
     - 1.77
     - ps
     - at most 1
     - extracted
     - CI 32fbf88
   * - Latch output crossing
     - every corner, 0.4 and 1.0 GHz
     - 1.79
     - 2.05
     - 3.93
     - ps
     - at most 5
     - extracted
     - CI 32fbf88
   * - Receiver start-up
     - every corner, 0.4 and 1.0 GHz
     - 14.3
     - 17.5
     - 21.2
     - ns
     - at most 100
     - schematic
     - CI 32fbf88
   * - Duty settled
     - every corner, 0.4 and 1.0 GHz
     - 31.5
     - 36.1
     - 91.1
     - ns
     - at most 100
     - schematic
     - CI 32fbf88
   * - Divider start from an equal state
     - every corner, 1.0 GHz, 5 samples
     - 0.13
     -
     - 2.16
     - ns
     - at most 5
     - schematic
     - CI 32fbf88
   * - Receiver bias loop phase margin
     - every corner
     - 90.6
     - 90.6
     - 92.1
     - deg
     - at least 60
     - schematic
     - CI 32fbf88
   * - Duty loop phase margin
     - every corner, 0.4 and 1.0 GHz
     - 62.9
     - 91.3
     - 116
     - deg
     - at least 60
     - schematic
     - CI 32fbf88
   * - Stochastic jitter at g0, an estimate
     - every corner, 1.0 GHz
     - 125
     - 202
     - 355
     - fs
     - at most 150 (stretch)
     - extracted
     - CI 32fbf88
   * - Model against transistors, rejection
     - every corner, 1.0 GHz
     - 0.007
     - 0.0088
     - 0.125
     - dB
     - at most 1.5
     - model
     - CI 32fbf88
   * - Switch on-conductance spread of the four paths
     - every corner, 1.0 GHz
     - 0
     - 0
     - 0
     - %
     - at most 1
     - extracted
     - CI 32fbf88
   * - Baseband capacitance spread of the four paths
     - every corner, 1.0 GHz
     - 0.007
     - 0.0077
     - 0.0086
     - %
     - at most 1
     - extracted
     - CI 32fbf88

.. characteristics table end

In this run skew_nominal misses at one point only, ss_hot with a 0.4 GHz LO
(1.77 ps). Of the stretch rows, jitter_stretch misses at every corner but
ff_cold, and skew_sigma_12_stretch, skew_sigma_23_stretch and
skew_sigma_30_stretch miss. Each of
these stands in ``signoff/pending`` with its figure and reason.

dcc_stability is not met at ss_cold with a 1.0 GHz LO. The known duty step
of the startup bench overshoots 18.7% there (``make loop-step``, schematic),
which implies 49.4 degrees for a second-order loop against 60, so the 62.9
degrees of dcc_loop in the table above are not confirmed at that point
(``doc/loop_step.rst``).

The drawn block alone (``signoff run signoff/ct_drivers.toml``) has no DRC
error, matches its schematic in LVS, covers 6479 um^2 and gives a 47.9 ps
worst gate edge at ss_hot (``doc/layout.rst``).

Skew under mismatch
-------------------

The skew rows take the sigma of each adjacent-phase skew, measured between
rising gate edges, over 30 mismatch samples at ss_cold (1.08 V, -40 C) and a
1.0 GHz LO, on the extracted ct_drivers. Skew is untrimmed. A sigma from 30
samples has about 13% standard error, so the table gives the 95% range of the
true sigma beside each estimate (chi-square with 29 degrees of freedom, 0.80
to 1.34 times the estimate). The mean is the fixed part, which the nominal
skew row judges.

.. skew table start

.. list-table::
   :header-rows: 1

   * - Pair
     - Samples
     - Mean (ps)
     - Sigma (ps)
     - 95% range of sigma (ps)
   * - 01
     - 30
     - -0.41
     - 2.43
     - 1.93 to 3.26
   * - 12
     - 30
     - +0.43
     - 2.86
     - 2.28 to 3.85
   * - 23
     - 30
     - +0.33
     - 3.07
     - 2.45 to 4.13
   * - 30
     - 30
     - -0.35
     - 2.54
     - 2.02 to 3.42

.. skew table end

.. image:: skew_histogram.png
   :width: 100%

Every estimate meets the 4.0 ps limit, but the upper end of pair 23's range
(4.13 ps) lies above it, so a 30-sample estimate cannot rule out that its
true sigma misses by a few percent. The 2.5 ps stretch limit lies inside
every range, so 30 samples cannot tell whether the stretch rows are met
either. The split of this sigma by block is in ``doc/skew_budget.rst``,
made on the first drawing of ct_drivers with narrow fingers.

Curves
------

The plot below shows the switch gates at ss_hot (1.08 V, 105 C) and a
1.0 GHz LO, the corner of the edge rows, from the nominal pulses run of the
CI 32fbf88 run. The dotted lines are 20, 50 and 80% of the supply.

.. image:: gate_waveforms.png
   :width: 100%

The rejection against offset from the centre and the sensitivity of the
filter's figures to skew come from the real-number model and are drawn by
``scripts/model_sweeps.py``, with a few transistor points at tt on top
(``doc/model_sweeps.rst`` gives the runs and their limits). At a 1.0 GHz LO
the model agrees with the transistors within 0.13 dB on the rejection 200 MHz
above the centre at every corner (the model bench of the CI 32fbf88 run). The
model sweeps were made on the first drawing of ct_drivers, with narrow
fingers, and have not been rerun on the present one.

.. image:: rejection_offset.png
   :width: 100%

.. image:: skew_sensitivity.png
   :width: 100%

The drawn ct_drivers is pictured below by ``layout/png.py``
(``doc/layout.rst``).

.. image:: ct_drivers_layout.png
   :width: 100%

Regenerating
------------

The figures and both generated tables come from one command, run from the
project's root on the folders of a sign-off run::

    .venv/bin/python scripts/datasheet_plots.py \
        --gates build/signoff/caltaper --skew build/signoff/caltaper \
        --values "CI=build/signoff/caltaper/spec/values.csv"

Each ``--values`` entry labels the rows it holds, and a later entry replaces
the rows of an earlier one. The table above took every row from the CI
32fbf88 run. The paragraphs below the
two generated tables name the rows that miss and the ranges against the
limits, so they must be checked against every new run.
