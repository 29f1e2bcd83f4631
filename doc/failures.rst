Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Figures are from schematic runs at tt unless stated.

Divider stuck with equal outputs
--------------------------------

Started from i = ib = 1 and q = qb = 0 with a 2 GHz clock, the first divider
stayed in that state for 3.3 ns at tt and 4.4 ns at ss_cold, and left it only
through numerical noise. Both latches rewrite the same levels on every clock
phase, and a symmetric keeper has nothing to decide with. With the kit's
mismatch the state breaks by chance, but a nominal corner run need not. We made
one side of the keeper stronger (MN5 0.6 um against 0.5 um, MP6 0.8 um against
0.7 um), so the equal state falls to q high within a clock: 0.25 to 0.6 ns from
either equal state at tt, ss_cold and ff_cold (scratch runs of ct_div and
ct_comb with complementary bench clocks behind 100 ohms). The divstart bench
now starts the divider from both equal states, with mismatch, at every corner.

Latch outputs crossing 13 ps apart
----------------------------------

With 3 um pmos in the clocked stacks, qb fell 13 ps before q rose (and the
reverse on the other edge), and the combiner's pulses overlapped by 5.5 ps at
the gate outputs. The stacked pmos was too weak against the stacked nmos and
the keeper. At 3.75 um the two outputs cross within 2 ps at tt. The same run
showed the NAND3's single pull-up (1.5 um) no faster than its three-high
stack, so the pulse's end was not the fast edge. A 3 um pull-up and a 2 um
output pull-down give a 27 ps gap at the gate outputs at tt.

Slow latch edges skewing the q-side pulses
------------------------------------------

With 1.5 um nmos and 3.75 um pmos in the clocked stacks, the latch outputs
took 175 ps from 20 to 80% at ss_hot into the slave, two gates and the wire.
The NAND3 starts a pulse late and ends it early on such a slow input, so the
gate pulses shrank to 125 to 190 ps and the chain passed the narrow pulses
with unequal delays. The pulses at the q and qb boundaries came out 15 to
17 ps early and late at ss_hot and ss_cold (scratch runs of the whole circuit
with an ideal complementary clock in place of the receiver). Doubling every
latch device, keeper included so that the equal-state fix keeps its ratio,
cut the output edges to 100 to 112 ps and the deterministic skew to 2.7 ps.
The latch crossing fell from 4.9 to 1.5 ps and the least gap from 78 to
52 ps at ss_hot, for 0.2 mW more.

Start-up split at an en wiggle on the ramp
------------------------------------------

At ss_cold and a 0.4 GHz LO the startup post stopped with too few clock
periods before the en stop. en follows the supply through two kit inverters,
so it rises slowly through half supply during the ramp (at 12.6 ns, with the
supply near 0.68 V), and timestep noise put a falling crossing there. The
measurement took that as the en stop at 80 ns. It now counts only en falls
after the supply has settled at 95% of vdd, and a test with such a wiggle
covers it.

Receiver duty and crossing off at the slow corners
--------------------------------------------------

An earlier sizing of ct_rx, with the same topology, gave ck a duty error of
+2.4 to +5.1 ps and let ck and ckb cross up to 7.5 ps apart at ss_cold (direct
runs of ct_rx loaded by ct_div and its wire at 0.8 and 2.0 GHz). The stages
after the bias inverter switch at thresholds, and with rise and fall delays,
that move apart from corner to corner. Stage 2 is a replica of the bias
inverter with its own always-on series devices, so it switches at the bias
point. The pass gate and the inverter of the split, and the pmos lengths of
the output drivers, were then trimmed over all corners together. The duty is
now within 1.6 ps of half a period, and ck and ckb cross within 1.7 ps, at
every corner and both clock ends. With the clocks aligned, q and qb still
cross up to 8.9 ps apart at ss_hot. Scratch runs point at the slow ck edges
(66 ps from 20 to 80% at ss_hot) rather than the latch itself. That is still
open.

Gate pulses lost at ss_hot behind the larger chain input
--------------------------------------------------------

With the chains resized to N = 4, the first stage of a path draws 49 fF of
charge instead of 10 fF. The first cut's gate output stage (3 um pmos, 2 um
nmos) could not drive that and its 10 fF of wire at ss_hot. p0 peaked at
0.79 V, the first chain stage never switched, and the pulses bench saw no gate
pulse at all (scratch runs of the whole circuit at ss_hot, confirmed by a
direct ngspice probe of p0 and the first stage's output). A larger gate
output stage, built from several separate instances, restored 50 ps gate
edges at ss_hot. The chain and the gate are now sized against the same
40 fF input.

Sizer engines differing in the last bit
---------------------------------------

The test that the numba and numpy engines of the random taper search draw the
same sets failed on this machine with the committed code. numba's exp and log
differ from numpy's in the last bit (largest relative difference 5.7e-16), and
the test compared exactly. It now compares the sets within a relative
1e-14. The benchmark's comparison of the best set found by each engine still
matches exactly.

g and bb shorted between paths in the mirrored row
--------------------------------------------------

The bottom row of ct_drivers is only mirrored in y, so a column's two halves
put their taps at the same x. Where the top half's track lay below the bottom
half's, the taps overlapped, and LVS reported g1 with g2, g0 with g3, bb1
with bb2 and bb0 with bb3 shorted. Each row now jogs its taps to its own
side.

Bottom row off the rf spine
---------------------------

Magic's ``upsidedown`` flips a cell about its bounding box. When the input tap
stopped setting the half's top edge, the box shrank by 0.4 um and every
bottom-row rf strip and tap opened (LVS: 100 merged devices against 36). The
script now measures the half's box, places the rows from it, and stops with an
error if the box does not start at the origin.

Paths 1 to 3 dead behind long input buses
-----------------------------------------

The first p0 to p3 buses ran round the array and carried about 50 fF of
wiring each. At ss_hot the drivers bench's kit inverter left p1 to p3 peaking
at 0.76 V, so g1 to g3 never rose. The buses moved into the channel between
the rows on Metal5 with taps straight down, which cut them to 22 fF.

Unequal input capacitance across the paths
------------------------------------------

With straps trimmed to the span of their taps, the taps at the row ends missed
some crossings and the outer p tracks had no neighbour, so the paths' input
capacitance differed by up to 7.5%. Wider dummies made it worse (4.4%),
because a wide neighbour couples more. Full-width straps and two vss dummies
of the same width at each end of the group brought every path within 0.6% of
the mean.

Negative gap from symmetric NAND pull-ups
-----------------------------------------

With equal a and b pmos in the NAND3 and a stronger output pmos, a pulse ended
later than the next one started: the gap was -8.7 ps at ss_cold and -14.2 ps
at ss_hot (nominal, scratch bench of the front end with each combiner output
loaded like a chain input). Input a falls only after b has ended the pulse,
so the a pmos went down to 1 um and the b pmos up to 12 um, and the output
nmos was made as wide as its pmos. The gap at ss_cold became 32 ps on the
pulses bench.

Thin gap at ff_cold
-------------------

With the b pmos at 9 um and the output nmos at 10 um, the gap was 0.39 ps at
the switch gates at ff_cold (pulses bench, nominal). At the fast corner the
pulse end was no faster than the next start. 12 um for both gave 8.9 ps.

Latch crossing moved with the gate load
---------------------------------------

Enlarging the gates' b pmos loaded the latch outputs unevenly, and with the
latch pmos at 8.5 um the crossing of q and qb grew to 6.1 ps at ss_cold
(scratch bench, sharper clock). Latch pmos at 9 um, 2.4 times the stacked
nmos, brought it to 0.33 to 2.81 ps over every corner and both LO ends.

Gate skew from the a-input nmos
-------------------------------

Mismatch runs with one device group at a time showed that the gate's share of
the skew came mostly from the a-input nmos, whose threshold error turns into
delay through the slow latch edge (1.25 to 1.59 ps of the gate's 1.38 to
1.90 ps). Doubling it to six 2 um instances took the gate split to 1.06 to
1.24 ps (scratch front-end bench, 20 samples at ss_cold).

Heavier clock load on the first-cut receiver
--------------------------------------------

The resized latches put about 73 fF on each of ck and ckb (20 fF before). The
first cut's receiver could not drive that with aligned edges: ck rose 18 ps
before ckb fell at ss_hot, the latch crossing reached 23.5 ps, the
receiver-only skew sigma doubled to 8.8 to 9.7 ps, and in 3 of 30 samples two
gate pulses overlapped. The larger latches only land with the redesigned
receiver, whose output drivers are sized for up to 120 fF.

Duty loop too slow for the bench windows
----------------------------------------

The first correction loop integrated the pair's current on a 40 um MIM behind
averaging filters of rhigh (l = 18 um) and 7.3 um MIM, and injected its
correction at the receiver's bias node. Its unity gain spread from 0.76 to
20 MHz over the corners and the two clock ends, because the conversion from
correction current to averaged duty varied from 2.9 to 27.7 kohm, and at tt
with a 2 GHz clock the duty had not settled within 0.2 ps 110 ns after the
ramp (dcc_loop and startup benches). The large input pair's gate made most of
the filter capacitance (a pole near 13 ns). A smaller pair (8u/1u) with its
sources degenerated by rhigh on separate tails, filters of 1.5 ns, a zero
resistor in series with a smaller integrator, and a smaller coupling capacitor
brought the phase margin to at least 77 degrees and the settling after en to
at most 29 ns at a 2 GHz clock. At 0.8 GHz it still takes 42 to 74 ns,
because the injection at the bias node keeps a 9x gain spread.

Duty loop wound up at the start
-------------------------------

When en rose, the bias node started near 0 V, ck sat high for 4.5 ns at
ss_cold, and the integrator wound up before the receiver toggled. Holding the
bias inverter on while en was low did not help. The equaliser and the
integrator's reset are now released by a late enable (rhigh and MIM behind two
small inverters), 2.8 to 7.3 ns after en rises. After the supply ramp at a
0.8 GHz clock the integrator still winds up and recovers too slowly, which is
open.

Equaliser and reset switches too weak
-------------------------------------

With 1 um switches the two filter capacitors stayed 0.2 V apart at ss_cold
while en was low, and a 0.5 um reset could not hold the integrator. Both are
4 um transmission gates now.

Duty read from ck alone
-----------------------

Taken from the half-supply crossings of ck alone, the duty read up to 4 ps off
the value that the latches act on, because ck and ckb do not cross at half
supply. The startup bench takes the duty from the zero crossings of
ck - ckb.

Path 0 early from neighbour coupling of the straps
--------------------------------------------------

On the first extraction of the drawn ct_drivers, path 0 reached its switch
gates 3.0 to 4.5 ps before the other paths at every corner, although the
layout check gave every path's input and gate net within 0.6% of the mean.
The p buses and the g straps ran side by side in phase order. When a gate
rises, the previous phase falls at nearly the same moment, so a strap lying
next to the previous phase's strap sees its coupling twice over. Paths 1 to 3
had that neighbour, and path 0 did not, because phase 3 lay at the far end
of the group. The static capacitance that the check sums cannot show this.
Every p and g strap now lies between quiet tracks (vss dummies between the p
buses, bb straps between the g straps and a vss shield after g3), and the
extracted nominal skews match the schematic's within 0.4 ps at tt and 0.8 ps
at ss_cold (pulses, 1.0 GHz).

KLU failing operating points
----------------------------

ngspice's KLU solver takes about a third off the extracted pulses and filter
runs, with figures within 0.1 ps of the sparse solver's. In the same
configuration it reported singular matrices in the dcc_loop decks at every
corner and in the jitter bench's transient at the cold corners, refused
.noise, and never found the divstart bench's operating point with the
divider forced into an equal state, so those runs ground on for over ten
minutes. The divstart, dcc_loop and jitter decks now switch back to the
sparse solver, and only the pulses and filter runs use KLU.

Divider start-up stalls at ss_cold with the correction loop
------------------------------------------------------------

With the correction loop in ct_rx, the divstart bench found no operating
point at ss_cold (gmin and source stepping failed), fell back to a
transient op, and its runs then needed over 6 CPU-minutes for 30 ns, so they
hit the bench's 2-minute limit. The forced divider state was not the cause.
With the pad at rest and en high, the loop closes a DC path around the
receiver's latching stages (the a2/b2 pair and the ck/ckb keepers), whose
only operating point has every stage at mid-supply. Newton finds that point
at tt, so those runs started from a half-supply clock, and loses it at
ss_cold. The bench now starts the averaging nodes fa and fb equal at vdd/2,
as the en-low equaliser leaves them. That opens the loop at the operating
point, every op converges by gmin stepping, and a run takes 17 to 36 CPU-s.
divider_start reads 2.15 ns at worst (ss_cold, 40 of 40 runs).

Duty loop wound up at power-up
------------------------------

The late enable followed en, which follows the supply ramp, so the loop was
released 14 to 22 ns after the ramp began, while the pair's diode node d1 was
still rising (by up to 0.37 V at ff_cold), and the integrator capacitor
behind RZ was never reset. The integrator node ended 160 to 390 mV below d1,
past the correction pair's range, and crept back at 3 to 5 mV/ns, so at a
0.8 GHz clock the duty had not settled 120 ns after the ramp at any corner.
An RC power-up delay (RP, CP) is now ANDed into the late enable, the
integrator capacitor is reset as well (MNR2, MPR2), and the integrator is
released about 4 ns after the filters, because opening the equaliser kicks
fa - fb by tens of mV for a few filter time constants. A 0.3 um NAND stack
first switched at 0.6 to 0.8 of the supply and released the loop at 54 ns at
ss_cold against 34 ns at tt, so the stack is 1 um wide.

Loop gain held by the ss_cold margin
------------------------------------

The conversion gain at ss_cold is five times higher with a 2 GHz clock than
with a 0.8 GHz one. RZ at 12 um and CI at 7.5 um settled the 0.8 GHz corners
faster but left 59.8 to 60.7 degrees at ss_cold and 1.0 GHz, so the loop
stays at RZ 10 um and CI 7.8 um with 65 degrees there.

Last cycle before en falls in the duty figure
---------------------------------------------

At ss_cold and a 0.8 GHz clock the ck cycle that ends as en falls read 0.27
ps off the settled duty, with the cycles before it within 0.03 ps, so the
ramp segment never settled however well the loop did. That cycle is cut
short by the receiver's own shutdown. The startup post now ends the ramp
segment's duty one clock period before en falls.

Keeper tie-break skewing pairs 12 and 30
----------------------------------------

MN5 was wider than MN6 and MP6 wider than MP5, and each rising latch output
works against these keepers, so qb and ib always rose later than q and i,
by 1.7 to 2.0 ps at ss_hot, all on pairs 12 and 30. One imbalance is enough,
because either equal state of the divider holds one latch at q = qb = 0. Only
the pmos imbalance is kept, MN6 is a tenth wider than MN5 to cancel its
delay, and both nmos keepers shrank to 2.0 and 2.2 um.

Middle pair setting the clock crossing
--------------------------------------

Doubling the receiver's middle pair as n-heavy (pm 5, nm 8) brought ckb into
line with ck, but its nmos held back every a2 and b2 rise, so ck and ckb
fell 6.7 to 7.8 ps late and the latch crossing rose to 9 to 10 ps at ss_hot.
The pair's p to n ratio sets where the clocks cross. With pm 9.5 and nm 6
the falls came up to 0.9 ps late and the latch crossing reached 5.33 ps at
ss_cold, because the latch already lets its falling output lead by 2.5 to
3.9 ps at the slow corners. The pair is now pm 10.5 and nm 5.5, which aligns
ck and ckb within 0.5 ps and gives 3.58 to 3.93 ps at ss_cold.

Recovered singular matrix read as a failure
-------------------------------------------

The first tt run of the model bench failed although its transient had
completed. ngspice's first attempt at the operating point reported a
singular matrix, gmin stepping then completed, and the shared runner's log
check took the warning as fatal. The check now treats that warning like a
failed gmin step, recovered when a later homotopy step of the same
operating point completes, with a test on the recorded log.

Linear gate edges in the model
------------------------------

The first model read 0.19 to 0.22 dB more rejection than the transistors at
the slow corners. The gate edges take about 50 ps from 80 to 100% of the
supply at ss_cold, where a linear edge takes 10 ps, so the model overstated
the switch's conductance by 2 to 4%. The model now takes one edge shape,
measured at 13 levels from the same transient, for every path, and the worst
error fell to 0.10 dB.

Tone on a multiple of the LO
----------------------------

At a 0.4 GHz LO a tone 400 MHz above the centre lands exactly on 2 x LO and
becomes DC on the baseband capacitors, so its rejection read anywhere from
0.8 to 11 dB with its phase against the gates. The offset sweep leaves out
every tone at 0 Hz or on a multiple of the LO.

Skew slope of centre loss and rejection in the model
----------------------------------------------------

With one path delayed by 10 to 18 ps (a MIM on p1 in a scratch copy), the
transistors lose 0.014 dB/ps of centre loss and 0.022 dB/ps of rejection at
tt, while the model, given the same measured gate timing, shows almost none.
The image response agrees within 0.5 dB. The likely cause is gate-edge
feedthrough into the RF node through the switch gate capacitance and channel
charge, which the model leaves out: with no tone, the delayed path raises the
LO component of v(rf) from 0.03 to 0.95 mV against about 27 mV of centre
tone (``doc/model_sweeps.rst``). The model does not carry it yet, so those
two slopes are quoted from the transistors.

CI over its CPU budget
----------------------

CI took 15261 CPU-seconds (4.2 CPU-hours) against 2.5. Every whole-circuit
transient spent over 90% of its time evaluating PSP devices, and the
extracted ct_drivers held 648 of the circuit's 864, because Magic extracts
each gate finger as a device and the chain was split into 2 um fingers. The
chain now uses fingers of up to 6 um and the switch 5.6 um fingers (272
devices), which halves the CPU time of an extracted pulses run for 0.05 ps
of predicted skew sigma a pair. The filter window at a 0.4 GHz LO starts at
30 ns, where its figures are within 0.01 dB of the settled ones, divstart runs
20 ns instead of 30, and CI left out the tt benches of ``make typical``
for a while. A tighter reltol or the trapezoidal method had taken only 5 to
10% off a run. CI runs ``make typical`` again, because nothing else keeps the
README's main command working, and its two benches cost about 380
CPU-seconds at tt.

Nominal skew at ss_hot with a 0.4 GHz LO
----------------------------------------

The largest nominal skew reads 1.77 to 1.80 ps at ss_hot with a 0.4 GHz LO,
against 1.0 ps, in an alternating pattern over the pairs. The duty loop
leaves 1.37 ps of ck duty error there, because with a 0.8 GHz clock the
averaged ck - ckb is 2.5 times smaller per picosecond than at 2 GHz. Scaling
the correction pair and CI up and RZ down by one factor did not hold the
crossover, because the correction pair takes d1 as its other input and the
capacitance on c does not scale. Most of the error was the correction pair's
own offset current: 360 mV of clock ripple on xc took MN7B's drain below its
source at ss_hot, and the P7 mirror held d2 60 mV above xc. A loop with three
times the tail, a narrower pair, a 3 um CX, P7 sized for d2 near xc, CI at
14.5 um and RZ at its minimum length met the row everywhere in scratch runs
(0.80 ps at most, 62.7 degrees of margin). In the clean-clone CI run of
a25c73c its mismatch samples then failed. In two of the five ss_cold samples
of divstart the divider started only after 7.4 to 7.9 ns from both states
(the receiver's clock is not clean for that long), and one pulses sample
drifted 1.47 ps across the window. The wider correction range lets a
mismatched receiver swing further before the loop settles. The loop was
taken back to its earlier sizes, and the row stays open with this attempt
recorded.

Duty loop integrating on a node with a gain of 18
-------------------------------------------------

The nominal skew at ss_hot with a 0.4 GHz LO and the lost range at
ss_hot_bcs have one cause. The loop integrates on the duty pair's own output
node, whose DC gain is about 18 (DC sweep of ck - ckb with the bias node
held, ss_hot). The correction pair needs tens of mV between c and d1 to
deliver its current, so the duty pair settles 1 to 3 mV off balance, 0.6 to
1.7 ps of duty at a 0.8 GHz clock, and the loop behaves as a proportional one.
Ripple only moves that need: in scratch copies at ss_hot with a 0.8 GHz
clock, a 20 um CX (xc ripple from 356 to 15 mV) moved the settled duty from
-1.38 to -1.05 ps, and a second filter pole (fa - fb ripple from 415 to
80 mV) to -1.15 ps. A larger correction tail shrank the error, as attempt 4
did, but could not remove it.

Attempt 5 gave the integrator a second stage with replica bias and a Miller
capacitor (DC gain 700 to 1000) and met skew_nominal at every corner and LO
end in scratch runs, 0.65 ps at most. It has not landed, because it misses
duty_settled at ss_cold (102.3 ns with a 0.4 GHz LO, no figure with 1.0 GHz)
and its known step overshoots 32% at ss_cold with a 1.0 GHz LO. The duty-cycle
correction loop document holds its design, figures and devices.

Three traps met on the way. A reset that tied the second stage's output to
d1 pushed that stage's current into the diode node, started the correction
50 mV off balance at ss_cold and swung the duty by 30 to 50 ps after the
release. Closing the second stage on itself fixed it. The dcc_loop bench's
tie from the integrator to d1 did the same and also let d1's signal through
the correction pair. It read 77 degrees for a loop whose release rang with
about 60% overshoot at ss_cold with a 1.0 GHz LO, and 42 degrees once the
integrator's output was held by a controlled source at the correction pair's
reference. The third was divider_start. The divstart bench starts with en
high from an operating point with a static clock, where a two-stage
integrator has no defined output. With mismatch it sat at a rail, the bias
node fell by 0.28 V and ck stopped in all five ss_cold samples at both
states. A clock detector that holds the loop reset while ck stands still
fixed it.

Duty loop margin below 60 degrees at ss_cold
--------------------------------------------

The duty loop was sized on the dcc_loop bench, which reads 62.9 degrees at
ss_cold with a 1.0 GHz LO (clean-clone CI run of 3549f56, schematic). The
known step of the startup bench returns there with 18.7% overshoot (``make
loop-step``, schematic), 49.4 degrees for a second-order loop, and its trace
rises again after the trough, so the loop has a slower mode that dcc_loop's
linear part does not hold. The first cycles after the step belong to the
receiver's own self-bias and are left out of the reading
(``doc/loop_step.rst``). No fix has landed, and dcc_stability stands on the
open list as not met.
