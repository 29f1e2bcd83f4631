Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases by hand and with small estimates from the kit's
Liberty tables and mismatch library, without simulating a circuit. A second
reading of the plan and the specification added cases C1 to C3. After the
first cut was measured, a second round on the revised plan (duty-cycle
correction loop, larger front end, drawn ct_drivers) added R10 to R15. A third
round, on the repair of the duty loop and the second LO octave, added R16 to
R21. Every finding is covered by a test or a sign-off row, named below, except
those of the second octave, which is not built yet. Rows are those of
``signoff/caltaper.toml`` and the locked limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - At the figure-of-merit optimum (N = 4, last taper 4.4 to 6.3) the
       switch gate edge at ss_hot is 75 to 110 ps, over the 70 ps limit.
     - high
     - N and Gamma_N are chosen from the edge first. The sizer takes the
       smallest even N whose last taper is at most 2.8 and whose predicted
       ss_hot edge is at most 55 ps, and reports the cost against the optimum.
     - ``tests/test_sizer.py`` (chosen N meets the edge bound); rows
       gate_rise and gate_fall at ss_hot; ``doc/sizing.rst``
   * - R2
     - A single-ended latch makes q and qb switch one inverter apart, so two
       of the four pulse boundaries overlap at every corner.
     - high
     - ct_latch is differential: two clocked inverters write q from db and
       qb from d at the same instant, and a weak cross-coupled pair holds the
       state.
     - rows non_overlap (every corner) and latch_crossing (q to qb within
       5 ps, every corner)
   * - R3
     - Centre loss printed as a gain is never above 0 dB, so a dead core
       passes the 2 dB row.
     - high
     - Centre loss is printed as a positive loss, and rejection as the gain
       at flo over the gain at the offset.
     - ``tests/test_measure.py`` (a 25 ohm shunt gives 6.02 dB, sign and
       factor-of-2 errors caught); row centre_loss
   * - R4
     - The kit draws length and width errors per instance that do not shrink
       with area, so each stage keeps about 1.5% delay sigma however wide.
     - high
     - Large stages and the switch are several separate instances. The
       sizer reports this term beside the chain paper's deterministic jitter.
     - ``tests/test_sizer.py`` (the term falls as one over the root of the
       instance count); rows skew_sigma_01 to skew_sigma_30
   * - R5
     - A sigma from 30 samples has about 13% standard error, so a true 3.5 ps
       fails a 4.0 ps row in about a third of seed sets.
     - medium
     - The skew budget aims below 3.0 ps root sum square.
     - rows skew_sigma_01 to skew_sigma_30; ``doc/datasheet.rst`` states the
       sample count and the 95% range of each sigma
   * - R6
     - Rejection with real switches is about 1 dB below the ideal-switch
       estimate, near 7 dB at ss_hot.
     - medium
     - R_on at most 7 ohm at ss_hot, 7 dB target at every corner, and the
       model takes switch conductance against gate voltage.
     - rows rejection_below and rejection_above at every corner;
       model_agreement (model not built yet)
   * - R7
     - Timed from 90% of the supply ramp, a healthy receiver's start-up is
       negative, and a lone max fails it.
     - medium
     - ready_ns is timed from the start of the ramp and from en rising, and
       the later is printed.
     - row rx_startup at every corner and both LO ends;
       ``tests/test_measure.py`` (early and late starts)
   * - R8
     - A 400 ns start-up run costs about eight pulses runs.
     - low
     - The startup bench runs 150 ns.
     - CI wall time in the README
   * - R9
     - Overlap under mismatch is never judged.
     - low
     - A stretch row on gap_min_ps over the 30 samples at ss_cold.
     - row gap_under_mismatch_stretch
   * - C1
     - Both latches rewrite i = ib = 1 and q = qb = 0 (or the opposite pair)
       on every clock phase, so the divider can sit there with all gates low.
     - high
     - The keeper is deliberately unbalanced so that an equal state falls to
       q high within a clock, and the keepers are strong enough to split it
       within a phase at 2 GHz.
     - row divider_start: divstart bench from both equal states, five
       mismatch samples, every corner
   * - C2
     - With R_f C_c near 20 ns the receiver's duty error is still growing
       in the 12 ns pulses window, so the skew rows read about 2.8 ps where
       the settled sigma is about 4 ps.
     - high
     - R_f C_c is 2.0 ns (7.9 kohm of rhigh, 0.25 pF of MIM), and the pulses
       window starts 15 ns after the clock, more than five clocked time
       constants.
     - rows skew_settled (every corner) and skew_settled_mismatch (the 30
       samples of the skew rows): the mean skew may move at most 0.5 ps
       between the window's halves
   * - C3
     - The locked skew and edge rows judge a schematic. Once ct_drivers is
       drawn and its wire loads removed, they would pass on a schematic with
       neither wire loads nor extraction.
     - high
     - ct_drivers is listed in ``signoff/caltaper.toml`` with its ``layout``
       key, so the skew, nominal-skew and edge rows of the whole circuit run
       on its extracted netlist, and the top level drops its wire loads only
       then. The analog configuration ``signoff/ct_drivers.toml`` holds the
       locked gate_edge row on the block alone. It does not repeat the skew
       rows, which belong to the whole circuit.
     - rows skew_sigma_01 to skew_sigma_30, skew_nominal, gate_rise and
       gate_fall on the extracted ct_drivers; row gate_edge of
       ``signoff/ct_drivers.toml``

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R10
     - The correction loop's forward gain is a duty conversion inside a
       switching waveform. At a static operating point the later receiver
       stages rest at the rails, so an .ac sees no gain and no unity
       crossing.
     - high
     - The dcc_loop bench measures the conversion gain in a transient at the
       corner and LO and multiplies it by an .ac of the loop's linear part
       (filters, pair, correction output).
     - own row dcc_stability: phase margin at least 60 degrees at every
       corner and both LO ends
   * - R11
     - With en low, ck rests low and ckb high, so the averaging capacitors
       start a supply apart and the loop slews for tens of ns, past the
       start of the pulses window.
     - high
     - A kit MOS switch driven by en equalises the filter capacitors while
       en is low, every bench starts with en low for a short interval, the
       correction range is small, and the measurement windows start after
       the printed settling time.
     - own row duty_settled (startup bench, at most 100 ns at every corner
       and both LO ends); skew_settled and skew_settled_mismatch
   * - R12
     - Magic extracts each gate finger as a device, so the extracted block
       has about three times the schematic's MOS devices, each with its own
       mismatch draw. The extracted skew reads lower, and 30 extracted
       pulses samples cost much more CPU time.
     - high
     - The loop's pre-balance keeps the pulses window short, the whole CI
       run is held to 2.5 CPU-hours, and the skew budget is run on both
       netlists.
     - ``make skew-budget`` on the schematic and on the extracted block
       (``doc/skew_budget.rst``); CI wall and CPU time in the README
   * - R13
     - Gates eight times larger load the latches, which load ck and ckb, and
       the core reaches about 11 mW at tt.
     - medium
     - Sharper edges before area, and a node-by-node C V^2 f budget held to
       10.5 mW at tt and 1.0 GHz.
     - row power; the budget and a run with one supply per block in
       ``doc/sizing.rst``
   * - R14
     - In A B C D over D C B A the straps of A and D are three column
       pitches long and those of B and C one, about 0.5 ps of fixed skew in
       the pattern +, 0, -, 0.
     - medium
     - B and C take detours to the same length, layers and crossings.
     - the layout check's print of each path's centroid and input and gate
       net capacitance, within 2% across the four paths
   * - R15
     - The sigma rows are taken about the mean, so a fixed skew of 3 to 5 ps
       passes them.
     - high
     - The pulses bench prints the largest absolute nominal skew.
     - own row skew_nominal: at most 1.0 ps at every corner and both LO
       ends; ``tests/test_measure.py`` (known answer, both signs, both
       orders)

For R12 we looked at the extracted ct_drivers: 648 MOS against the
schematic's 424 instances on the first drawing, since each of a half's four
8-finger switches became eight devices while the one-finger chain devices
stayed one each. No device carries a merged ``m=``. With mismatch drawn per
finger, the chains-only split on that extracted block (1.18 to 1.82 ps a
pair) read about the same as on the schematic (1.38 to 1.99 ps), within the
spread of a 20-sample sigma (``doc/skew_budget.rst``). Those 648 devices
made CI run over its CPU budget, so the block is now drawn with chain
fingers of up to 6 um and 4-finger switches: 272 MOS against 176 instances,
counted in the extracted netlist of ``make layout-check``. The split has not
been rerun on this drawing.

The correction loop keeps the skew untrimmed. It holds no code or stored
state, it runs continuously while en is high, and its own pair's offset is
drawn in every mismatch sample of the skew rows, so the sigma includes it.

Third round
-----------

The plan was revised to repair the receiver's duty loop and to add the second
LO octave (a prescaler and a clock select ahead of the divider, set by a div4
pin). The draft moved the duty correction to a loop that sensed the four
switch gates, and it was dropped on R16 and R17. As before, the cases were
worked by hand and with small estimates, against the netlists and the records
of a clean-clone CI run, without simulating a circuit. R21 came later, from
the waveforms of a clean-clone CI run and from scratch copies of the startup
deck with a known duty step.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R16
     - A first-order RC average leaves a ripple of about 2 vdd / pi at the
       clock, and a nonlinear stage behind it turns the ripple into an
       offset. A 40 MHz crossover with 60 degrees needs the sense pole at
       70 MHz or above, which leaves 24 mV at the pair with a 2 GHz clock
       and 59 mV with 0.8 GHz. The loop as built shows it: fa - fb carries
       121 mV peak to peak at ss_cold with a 2 GHz clock and 415 mV at
       ss_hot with 0.8 GHz, and the settled offset at ss_hot with 0.8 GHz is
       -2.55 mV at the pair, the 1.37 ps of duty error seen there.
     - high
     - The ripple counts as an offset, at most 0.2 ps of duty error with a
       0.8 GHz clock. The sense integrates over whole clock periods (a charge
       pump steered by ck and ckb into MIM) or adds a second pole ahead of
       any nonlinear stage. The loop stays in ct_rx, so the slowest clock it
       serves stays 0.8 GHz.
     - row skew_nominal at every corner and both LO ends; ``make crossings``;
       ``doc/duty_loop.rst`` records the ripple at the pair and the
       correction output for the loop as built and for the candidate of
       attempt 5, which has not landed. skew_nominal stays open
   * - R17
     - A loop that nulls the pulse widths at the switch gates does not null
       edge skew. With path 1 slower by 1 ps on both edges its width is
       unchanged, nothing is corrected, and s01 = +1.0 ps and s12 = -1.0 ps
       stay. Of independent rise and fall errors it removes a quarter of the
       path variance, and of a delay-only error none.
     - medium
     - The gate-sensing loop is dropped. The loop stays in ct_rx and senses
       ck and ckb, and the skew budget keeps the receiver's share.
     - answered by the dropped design, so no test of its own beyond the skew
       rows (skew_sigma_01 to skew_sigma_30, skew_nominal)
   * - R18
     - The whole circuit costs about 1.8 CPU-s per simulated ns at the slow
       corners (2.1 at tt, 3.4 at ff_cold). Divide-by-four pulses at 0.2 and
       0.5 GHz at four corners with ten samples, on 17% more devices, add
       about 3600 CPU-s to the 8031 of the CI run of 32fbf88, over 3.0
       CPU-hours before the loop benches, startup runs, filter, model and
       mode change.
     - high
     - The loop is held while div4 is high, so the divide-by-four windows
       open once the divider runs (about 20 ns). A bench-by-bench CPU budget
       closes at 3.0 CPU-hours. The loop step, the en-phase sweep and a
       30-sample divide-by-four skew run are make targets with recorded
       results.
     - belongs to the second LO octave, not built yet; to be covered by the
       bench-by-bench CPU table against the CPU time of the clean-clone CI
       run
   * - R19
     - At a true 3.0 ps, at least one of four 10-sample sigma rows reads
       above 4.0 ps in about 22% of seed sets (2.4% with 30 samples), so a
       10-sample row aimed at 3.0 ps fails by chance.
     - medium
     - The divide-by-four skew rows aim at 2.5 ps (about 2.3% of seed sets
       fail), and the datasheet states the sample count.
     - belongs to the second LO octave, not built yet; to be covered by the
       divide-by-four skew sigma rows
   * - R20
     - A prescaler built as two ct_latch puts about 76 um of clock gate back
       on ck and ckb, and the select adds at least 0.5 mW, about 11.1 mW
       against the 10.5 mW budget.
     - medium
     - The prescaler is clock-gated while div4 is low and sized for the
       select alone. Power is counted node by node.
     - belongs to the second LO octave, not built yet; to be covered by the
       power row at tt and 1.0 GHz and a recorded scratch run with one
       supply per block
   * - R21
     - At ss_cold with a 1.0 GHz LO the release in the startup bench moves
       the ck duty from about -3.5 ps through +1.6 and -0.7 ps to a settled
       -0.15 ps, about 55% overshoot, while dcc_loop gives 62.9 degrees. A
       known step after settling (0.2 uA into fa in a scratch copy, about
       1.7 ps of duty) overshoots 13% there, about 55 degrees for a
       second-order loop, and 0 to 3% at tt, ss_hot and ff_cold. The release
       rings because the integrator starts from reset, so one method alone
       does not show the margin.
     - medium
     - The startup bench adds a known duty step at the clock source after
       settling and prints the overshoot of the return, with no test port in
       the product. The step and dcc_loop must agree within 10 degrees.
     - own row dcc_step_overshoot (the step's overshoot at most 15% where
       dcc_loop gives the least margin); row dcc_stability; ``make
       loop-step`` (``doc/loop_step.rst``) at every corner, LO end and
       crossing, which fails where the two margins differ by more than 10
       degrees. Both still fail at ss_cold with a 1.0 GHz LO (18.7% against
       62.9 degrees) and stand open
