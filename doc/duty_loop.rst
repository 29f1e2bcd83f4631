Duty-cycle correction loop
==========================

The master and slave latches of the divider act on opposite clock edges, so a
duty error of ck moves every q edge against the i edges and shows at the gates
as an alternating skew. ct_rx therefore holds the duty of ck and ckb at 50%
with a continuous loop. It averages ck and ckb, integrates their difference,
and turns the integral into a current into the bias node x, the input of the
self-biased inverter that carries the AC-coupled clock. A current I into x only
moves x - y by I RF, so the bias loop does not fight it, and the moved
threshold moves both clock edges in opposite directions.

The loop as built
-----------------

ck and ckb each pass one RC section of rhigh and MIM (RA with CA, RB with CB,
about 1.5 ns with the pair's gate) to fa and fb. A square wave of duty d
averages to d vdd, so the sensing gain is 2 vdd / T per second of duty error:
4.3 mV/ps at a 2 GHz clock and 1.08 V, 1.7 mV/ps at 0.8 GHz. The degenerated
nmos pair MN6A and MN6B with the pmos mirror MP6A and MP6B (diode node d1)
integrates on its own output node c, through RZ into CI. The correction pair
MN7A and MN7B compares c with d1 and its mirror drives xc, which feeds x
through RI. While en is low, or until the late enable ei a few ns after en
rises, the equaliser shorts fa to fb and the reset ties c and CI to d1, so
every start begins from zero correction.

Ripple and offset
-----------------

The clock's fundamental passes the filter in antiphase on the two sides, so
the pair and the correction stage see large ripple. The table gives it peak
to peak with the settled means, from scratch copies of the startup deck that
save the loop's nodes (settled supply, en rising at 2 ns, the last 15 ns of a
100 ns run at ss_hot and of a 60 ns run at ss_cold, schematic ct_rx with
ct_div and ct_comb). The "after" columns belong to attempt 5 below, which has
not landed.

.. list-table::
   :header-rows: 1

   * - Node
     - ss_hot, 0.8 GHz clock, as built
     - attempt 5
     - ss_cold, 2 GHz clock, as built
     - attempt 5
   * - fa - fb at the pair (mV)
     - 416
     - 281
     - 121
     - 42
   * - c (mV)
     - 31
     - 10
     - 15
     - 1.9
   * - d1 (mV)
     - 40
     - 22
     - 6.0
     - 2.2
   * - correction pair's reference, d1 or dr (mV)
     - 40
     - 2.1
     - 6.0
     - 0.4
   * - correction pair's input, c or cout (mV)
     - 31
     - 19
     - 15
     - 8.6
   * - xc, the correction output (mV)
     - 356
     - 248
     - 188
     - 99
   * - mean of fa - fb (mV)
     - -2.35
     - -0.35
     - -0.69
     - +0.15
   * - settled ck duty (ps)
     - -1.38
     - -0.15 (after 200 ns)
     - -0.18
     - -0.03

The -1.38 ps at ss_hot with a 0.8 GHz clock is the duty error behind the
1.77 ps nominal skew at a 0.4 GHz LO. Ripple turned out to be the smaller part
of it. In scratch copies at ss_hot with a 0.8 GHz clock, a 20 um CX (xc
ripple from 356 to 15 mV) moved the settled duty only from -1.38 to -1.05 ps,
and a second filter pole (fa - fb ripple from 415 to 80 mV) to -1.15 ps. The
main cause is the integrator's gain. c is the first pair's own output, whose
DC gain is about 18 (DC sweep of ck - ckb with the bias node held, ss_hot),
and the correction pair needs tens of mV between c and d1 to deliver its
current. The pair therefore settles 1 to 3 mV off balance, 0.6 to 1.7 ps of
duty at a 0.8 GHz clock, and the loop behaves as a proportional one. The
same cause costs the range at the crossing of slow MOS, 105 C and best-case
passives, where the loop leaves 5.57 ps with a 0.4 GHz LO.

The ripple rule asks for at most 0.2 ps of duty error from the loop's ripple
with a 0.8 GHz clock. We take that share as the settled duty of the startup
deck minus the duty at which a DC sweep of ck - ckb, with x and xc held, gives
the settled correction current, because the sweep has no ripple at all. With
attempt 5's integrator the share is about 0.13 ps at ss_hot with a 0.8 GHz
clock (-0.15 ps settled against -0.02 ps from the sweep, still creeping by
0.003 ps per 10 ns) and about 0.02 ps at ss_cold with a 2 GHz clock. With the
loop as built the two cannot be told apart, because its integrator's offset
of 1 to 3 mV is larger than the ripple's.

Attempt 5
---------

Attempt 5 gives the integrator a second stage, so that the loop integrates.
It ran in scratch copies only (schematic ct_rx with the extracted ct_drivers)
and has not landed, for the reasons under "Why it has not landed".

- Two short RC sections per side (RA with CA1, RA2 with CA and the pair's
  gate), each with an 8 um equaliser. Two short poles pass less ripple than
  one long pole for the same phase at the crossover.
- A second integrator stage MP9, a common-source pmos with the sink MN9, drives
  cout, and CI with RZ in series is the Miller capacitor from cout back to c.
  The two stages give a DC gain of 700 to 1000 from fa - fb to cout (DC sweeps
  at every corner), so 10 uA of correction needs under 0.3 mV at the pair.
  MN9 takes its gate from the replica MP9R and MN9R, where MP9R sees d1, so
  the second stage balances with c at d1 and the first pair carries no
  systematic offset (0.02 to 0.32 mV at zero correction over the corners).
- The reset closes the second stage on itself (MNR with MPR from c to cout),
  so its output starts at the replica's level and the correction at zero. A
  reset that tied cout to d1 instead pushed the second stage's current into
  the diode node and swung the duty by 30 to 50 ps after the release.
- The correction pair compares cout with dr, d1 filtered by RR and CR, so its
  reference carries 2 mV of ripple instead of 40 mV. Its tails are over twice
  the earlier ones and RS7 sets the gain apart from them, so the range is
  +-13 uA or more at every corner, over +-20 ps at a 0.8 GHz clock
  (-56 to +39 ps at ss_hot_bcs, whose open-loop error is -12.2 ps).
- MNO sinks about 0.5 uA from xc to centre the correction's start on the hot
  corners' open-loop error, where the loop is slowest.
- A clock detector holds the loop reset while ck stands still. The divstart
  bench starts with en high from an operating point with a static clock,
  where a two-stage integrator has no defined output. Without the detector it
  sat at a rail in every one of five ss_cold mismatch samples, the bias node
  fell by 0.28 V and ck stopped. With it divider_start read 1.66 to 2.66 ns
  over the same samples and both states, once the divstart bench also started
  the first filter section and the detector node at their en-low levels.

dcc_loop needs its break moved for this loop: a controlled source holds cout
at dr (a plain tie would push the second stage's current into the
reference), and the .ac holds the detector at "clock present". The figures
below use that break.

.. list-table:: Attempt 5, scratch runs, schematic ct_rx with extracted ct_drivers
   :header-rows: 1

   * - Corner
     - LO (GHz)
     - dcc_loop margin (deg)
     - skew_nominal (ps)
     - duty_settled (ns)
     - step overshoot (%)
   * - tt
     - 0.4 / 1.0
     - 88.5 / 86.2
     - 0.38 / 0.29
     - 73.4 / 69.6
     - 0 / 0
   * - ss_cold
     - 0.4 / 1.0
     - 88.0 / 69.2
     - 0.55 / 0.36
     - 102.3 / none
     - 0 / 32.3
   * - ss_hot
     - 0.4 / 1.0
     - 87.5 / 82.5
     - 0.65 / 0.51
     - 91.1 / 73.2
     - 0 / 0
   * - ff_cold
     - 0.4 / 1.0
     - 89.0 / 86.3
     - 0.52 / 0.28
     - 79.6 / 56.5
     - 0 / 0.6
   * - ss_hot_bcs
     - 0.4
     - no figure
     - 1.28
     - 102.3
     - not run

The dcc_loop and pulses figures come from scratch runs of the candidate
netlist (``signoff sim signoff/caltaper.toml BENCH --samples 0`` with its
netlist in place of the schematic's), the duty_settled and step figures from
one scratch startup run per corner and LO with enphase 0.5.
Power at tt with a 1.0 GHz LO was 9.25 mW, latch_crossing at most 3.56 ps,
and with mismatch at ss_cold ten pulses samples gave skew_drift at most
0.41 ps and skew sigma 1.9 to 3.2 ps per pair.

Why it has not landed
---------------------

- duty_settled reads 102.3 ns after the supply ramp at ss_cold with a 0.4 GHz
  LO (82 ns after en), against 100 ns. The loop's gain follows the
  conversion from correction current to averaged ck - ckb, which spreads by
  12 times over the corners and clock ends (29.1 kohm at ss_cold with a 2 GHz
  clock, 2.4 kohm at ff_cold with 0.8 GHz), and ss_cold with a 2 GHz clock
  sets the margin. The crossover at a 0.8 GHz clock is then 3 to 5 MHz.
- At ss_cold with a 1.0 GHz LO the startup bench prints no duty_settled.
  Single ck cycles scatter by 0.08 to 0.10 ps rms around the settled duty
  (0.04 to 0.05 ps with the loop as built), so a cycle beyond 0.2 ps falls in
  the last 15 ns of the ramp segment. The scatter is not an interpolation
  error of the crossing (a cubic fit of the saved points gives the same), and
  its source was not found.
- The known step overshoots 32.3% at ss_cold with a 1.0 GHz LO, where
  dcc_loop reads 69.2 degrees. The loop as built reads 18.7% there against
  62.9 degrees (``doc/loop_step.rst``). A 1.56 times larger CI took it only to
  26% and made the ramp segment slower, so the ringing is not set by the
  crossover alone.
- At ss_hot_bcs the correction now covers the open-loop error, but the loop
  is too slow for the 0.4 GHz pulses window, so skew_nominal reads 1.28 ps.

The changes against the loop as built, enough to rebuild attempt 5:

.. list-table:: Attempt 5, devices new or changed against the loop as built
   :header-rows: 1
   :widths: 8 18 12 16 18 28

   * - Device
     - Nodes
     - Model
     - Size
     - Was
     - Reason
   * - RA
     - ck fa1 vss
     - rhigh
     - w=0.5u l=6u
     - ck fa vss; w=0.5u l=8u
     - First pole of the ck average
   * - RB
     - ckb fb1 vss
     - rhigh
     - w=0.5u l=6u
     - ckb fb vss; w=0.5u l=8u
     - As RA (ckb)
   * - CA1
     - fa1 vss
     - cap_cmim
     - w=2u l=2u
     - new
     - First section
   * - CB1
     - fb1 vss
     - cap_cmim
     - w=2u l=2u
     - new
     - As CA1
   * - MNQ1
     - fa1 endb fb1 vss
     - sg13_lv_nmos
     - w=8u l=0.13u ng=2
     - new
     - With MPQ1 equalises the first filter capacitors while ck rests low and ckb high, 8 um so that the second stage starts within a few mV of balance at ss_cold
   * - MPQ1
     - fa1 end fb1 vdd
     - sg13_lv_pmos
     - w=8u l=0.13u ng=2
     - new
     - As MNQ1
   * - RA2
     - fa1 fa vss
     - rhigh
     - w=0.5u l=4u
     - new
     - Second pole, with CA and the pair's gate. Two short poles pass less ripple than one long pole for the same phase at the crossover
   * - RB2
     - fb1 fb vss
     - rhigh
     - w=0.5u l=4u
     - new
     - As RA2
   * - CA
     - fa vss
     - cap_cmim
     - w=2u l=2u
     - fa vss; w=4u l=4u
     - Second section
   * - CB
     - fb vss
     - cap_cmim
     - w=2u l=2u
     - fb vss; w=4u l=4u
     - As CA
   * - MNQ
     - fa endb fb vss
     - sg13_lv_nmos
     - w=8u l=0.13u ng=2
     - fa endb fb vss; w=4u l=0.13u ng=1
     - With MPQ equalises the pair's inputs until the late enable
   * - MPQ
     - fa end fb vdd
     - sg13_lv_pmos
     - w=8u l=0.13u ng=2
     - fa end fb vdd; w=4u l=0.13u ng=1
     - As MNQ
   * - MND3
     - ens pu ens2 vss
     - sg13_lv_nmos
     - w=1u l=0.13u ng=1
     - ens pu vss vss; w=1u l=0.13u ng=1
     - With MPD3 ands the power-up delay into the late enable, wide so that the gate switches near half supply at ss_cold
   * - MPD7
     - endb kp vdd vdd
     - sg13_lv_pmos
     - w=0.5u l=0.13u ng=1
     - new
     - As MND7
   * - MND7
     - ens2 kp vss vss
     - sg13_lv_nmos
     - w=1u l=0.13u ng=1
     - new
     - With MPD7 adds the clock detector to the late enable, so the loop is reset whenever ck stops
   * - MPD8
     - kd1 ck vdd vdd
     - sg13_lv_pmos
     - w=0.5u l=0.13u ng=1
     - new
     - Detector delay 1
   * - MND10
     - kd1 ck vss vss
     - sg13_lv_nmos
     - w=0.3u l=0.13u ng=1
     - new
     - Detector delay 1
   * - MPD9
     - kd2 kd1 vdd vdd
     - sg13_lv_pmos
     - w=0.5u l=0.13u ng=1
     - new
     - Detector delay 2
   * - MND11
     - kd2 kd1 vss vss
     - sg13_lv_nmos
     - w=0.3u l=0.13u ng=1
     - new
     - Detector delay 2
   * - MPD10
     - kd3 kd2 vdd vdd
     - sg13_lv_pmos
     - w=0.5u l=0.13u ng=1
     - new
     - Detector delay 3
   * - MND12
     - kd3 kd2 vss vss
     - sg13_lv_nmos
     - w=0.3u l=0.13u ng=1
     - new
     - Detector delay 3
   * - MND6
     - k ck kn vss
     - sg13_lv_nmos
     - w=4u l=0.13u ng=1
     - new
     - With MND9 empties k while ck is high and kd3, ck delayed and inverted by three small inverters, is still high, about 50 to 100 ps after every rising edge
   * - MND9
     - kn kd3 vss vss
     - sg13_lv_nmos
     - w=4u l=0.13u ng=1
     - new
     - See MND6
   * - MPD11
     - kb1 ckb vdd vdd
     - sg13_lv_pmos
     - w=0.5u l=0.13u ng=1
     - new
     - With MND13 and MND14 the same load on ckb as the detector puts on ck
   * - MND13
     - kb1 ckb vss vss
     - sg13_lv_nmos
     - w=0.3u l=0.13u ng=1
     - new
     - As MPD11
   * - MND14
     - vss ckb vss vss
     - sg13_lv_nmos
     - w=4u l=0.13u ng=1
     - new
     - As MPD11
   * - RD4
     - vdd k vss
     - rhigh
     - w=0.5u l=100u
     - new
     - Fills k within about 10 ns without a clock, so a stopped or not yet running clock holds the loop reset. At a 0.8 GHz clock each edge empties k again
   * - CD4
     - k vss
     - cap_cmim
     - w=4u l=4u
     - new
     - Detector hold cap
   * - MPD6
     - kp k vdd vdd
     - sg13_lv_pmos
     - w=0.5u l=0.13u ng=1
     - new
     - Detector inverter k->kp
   * - MND8
     - kp k vss vss
     - sg13_lv_nmos
     - w=0.3u l=0.13u ng=1
     - new
     - As MPD6
   * - MN6TA
     - s6a nb vss vss
     - sg13_lv_nmos
     - w=2u l=1u ng=1
     - s6a nb vss vss; w=1u l=1u ng=1
     - Twice the tail of the previous loop, so the pair's linear range doubles and the 0.3 V of ripple at a 0.8 GHz clock rectifies into less offset
   * - MN6TB
     - s6b nb vss vss
     - sg13_lv_nmos
     - w=2u l=1u ng=1
     - s6b nb vss vss; w=1u l=1u ng=1
     - As MN6TA
   * - MP6A
     - d1 d1 vdd vdd
     - sg13_lv_pmos
     - w=4u l=0.5u ng=1
     - d1 d1 vdd vdd; w=8u l=0.5u ng=1
     - Narrow mirror, so its diode node adds little phase at the crossover
   * - MP6B
     - c d1 vdd vdd
     - sg13_lv_pmos
     - w=4u l=0.5u ng=1
     - c d1 vdd vdd; w=8u l=0.5u ng=1
     - As MP6A
   * - MP9
     - cout c vdd vdd
     - sg13_lv_pmos
     - w=32u l=0.5u ng=4
     - new
     - Second stage of the integrator. With the first pair it gives a DC gain of 700 to 1000, so 10 uA of correction needs under 0.3 mV at the pair
   * - MP9R
     - r9 d1 vdd vdd
     - sg13_lv_pmos
     - w=8u l=0.5u ng=1
     - new
     - Replica of the second stage at the diode node's voltage; it sets MN9's current, so the second stage balances with c at d1 and the first pair carries no systematic offset
   * - MN9R
     - r9 r9 vss vss
     - sg13_lv_nmos
     - w=1u l=2u ng=1
     - new
     - Replica diode for MN9
   * - MN9
     - cout r9 vss vss
     - sg13_lv_nmos
     - w=4u l=2u ng=4
     - new
     - Second-stage sink, 4x MN9R
   * - RZ
     - c ci vss
     - rhigh
     - w=0.5u l=3u
     - c ci vss; w=0.5u l=10u
     - Short, so the zero stays near the crossover. A lower zero lifts the gain where the bias node's lag and the filter poles have used up the phase, and the release rings
   * - CI
     - ci cout
     - cap_cmim
     - w=16u l=16u
     - ci vss; w=7.8u l=7.8u
     - Miller integrator, about 0.4 pF, sets the crossover: 41 MHz and 69 degrees at ss_cold with a 2 GHz clock, where the conversion is largest
   * - MNR
     - c eib cout vss
     - sg13_lv_nmos
     - w=4u l=0.13u ng=1
     - c eib d1 vss; w=4u l=0.13u ng=1
     - With MPR closes the second stage on itself until the late enable, so the output starts at the replica's level, the diode node's voltage, and the correction starts from zero
   * - MPR
     - c ei cout vdd
     - sg13_lv_pmos
     - w=4u l=0.13u ng=1
     - c ei d1 vdd; w=4u l=0.13u ng=1
     - As MNR
   * - MNR2
     - ci eib cout vss
     - sg13_lv_nmos
     - w=1u l=0.13u ng=1
     - ci eib d1 vss; w=1u l=0.13u ng=1
     - With MPR2 empties CI as well
   * - MPR2
     - ci ei cout vdd
     - sg13_lv_pmos
     - w=1u l=0.13u ng=1
     - ci ei d1 vdd; w=1u l=0.13u ng=1
     - As MNR2
   * - RR
     - d1 dr vss
     - rhigh
     - w=0.5u l=20u
     - new
     - Filters the diode node's ripple off the correction pair's reference, about 3 ns
   * - CR
     - dr vss
     - cap_cmim
     - w=6u l=6u
     - new
     - With RR
   * - MN7A
     - d2 dr s7a vss
     - sg13_lv_nmos
     - w=4u l=0.5u ng=1
     - d2 c s7a vss; w=4u l=0.5u ng=1
     - Gate on the reference, MN7B on the integrator's output, because the second stage inverts
   * - MN7B
     - xc cout s7b vss
     - sg13_lv_nmos
     - w=4u l=0.5u ng=1
     - xc d1 s7b vss; w=4u l=0.5u ng=1
     - Correction pair, integrator side
   * - RS7
     - s7a s7b vss
     - rhigh
     - w=0.5u l=3u
     - s7a s7b vss; w=0.5u l=2u
     - Degeneration as RS6. The tails are over twice those of the previous loop, so the range is +-13 uA or more at every corner (over +-20 ps at a 0.8 GHz clock) at about the same gain
   * - MN7TA
     - s7a nb vss vss
     - sg13_lv_nmos
     - w=6u l=1u ng=2
     - s7a nb vss vss; w=1.25u l=0.5u ng=1
     - Correction tail (range)
   * - MN7TB
     - s7b nb vss vss
     - sg13_lv_nmos
     - w=6u l=1u ng=2
     - s7b nb vss vss; w=1.25u l=0.5u ng=1
     - As MN7TA
   * - MP7A
     - d2 d2 vdd vdd
     - sg13_lv_pmos
     - w=6u l=0.5u ng=2
     - d2 d2 vdd vdd; w=2u l=0.5u ng=1
     - Correction mirror for the larger tail
   * - MP7B
     - xc d2 vdd vdd
     - sg13_lv_pmos
     - w=6u l=0.5u ng=2
     - xc d2 vdd vdd; w=2u l=0.5u ng=1
     - As MP7A
   * - MNO
     - xc nb vss vss
     - sg13_lv_nmos
     - w=0.5u l=2u ng=1
     - new
     - Sinks about 0.5 uA from xc. It centres the correction's start on the hot corners' open-loop error, where the loop is slowest, and moves the fast corners' start instead
   * - RI
     - xc x vss
     - rhigh
     - w=0.5u l=3.5u
     - xc x vss; w=0.5u l=5u
     - Into the bias node, which only moves x - y by I RF, so the bias loop does not fight it. Short enough that the full range drops about 0.2 V across it
   * - CX
     - xc vss
     - cap_cmim
     - w=4u l=4u
     - xc vss; w=2u l=2u
     - With RI cuts the bias node's clock swing on xc to under a third (250 mV at ss_hot)
   * - RBI
     - vdd nb vss
     - rhigh
     - w=0.5u l=50u
     - vdd nb vss; w=0.5u l=100u
     - About 4 uA; the loop runs while en is low so the reset holds the integrator at balance
   * - MN8
     - nb nb vss vss
     - sg13_lv_nmos
     - w=2u l=1u ng=1
     - nb nb vss vss; w=1u l=1u ng=1
     - Small gates on nb, here and in the tails, keep its settling short at power-up
