Duty loop step and en phase
===========================

The startup bench gives the duty loop a known step once it has settled
after en rises, and prints how the ck duty returns. The step comes from the
bench clock, so the product has no test port for it. A second pulse source
(vstep) sits in series with the clock source and, from the first clock
period after ``tstep`` (240 ns), adds a trapezoid of 1.2 V * dstep / tedge
under every falling ramp of the clock. The sum of two linear ramps is again
a linear ramp, so each fall moves exactly ``dstep`` later and the rising
edges stay where they were. The high time of ``v(clksrc)`` therefore grows
by exactly 8 ps, which the post script checks from the source waveform
itself. The run ends 30 ns after the step, at 270 ns.

The step's size
---------------

The receiver's own self-bias answers the step first. Its feedback resistor
re-centres the AC-coupled input within about 1 ns, and at ss_cold it leaves
a duty change of the other sign. In a scratch copy of the run at ss_cold and
a 1.0 GHz LO with the correction resistor XRI removed (so no correction at
all), a 2 ps source step moved the ck duty by -1.87 ps in the first cycle
and left +0.44 ps about 2.5 ns later. The loop therefore sees a small step
and a short kick, and the first cycles after the step say nothing about the
loop. With 8 ps the loop's own return at ss_cold and 1.0 GHz is about
2.5 ps, which reads well against the per-cycle noise of the ck duty (0.04
to 0.05 ps rms when settled, less after the six-cycle running mean).
Smaller steps gave the same return per ps but a smaller trough beyond it:

.. list-table:: ss_cold, 1.0 GHz LO, step size (scratch runs of the bench, schematic)
   :header-rows: 1

   * - Source step
     - Return
     - Overshoot
     - Implied margin
   * - 2 ps
     - 0.63 ps
     - 3.6%
     - 66.5 deg
   * - 4 ps
     - 1.25 ps
     - 15.8%
     - 52.4 deg
   * - 8 ps (the bench)
     - 2.49 ps
     - 18.7%
     - 49.4 deg

Normalised to the source step, the 4 and 8 ps traces agree within 0.01 at
every cycle, while the 2 ps trace loses its trough in the noise. 8 ps is
0.4% of a 2 GHz clock period, and the 2.5 ps return is about 11 mV at the
correction pair (4.3 mV per ps at a 2 GHz clock), so the loop stays linear.

How the post reads it
---------------------

The loop integrates, so the ck duty settles after the step where it settled
before it, and that value (the mean over the last 15 ns before the step) is
the final value. The post takes a running mean over six ck cycles and
leaves out the first 3 ns, which belong to the receiver. The loop's return
is the largest excursion of the running mean from the final value after
that. The overshoot is the largest excursion beyond the final value on the
other side, after the return's peak, over the return's size. For a
second-order loop the ratio of two successive extremes of its free response
equals the overshoot of its step response, whatever started it, so the
receiver's kick does not change the reading. The implied margin is that of
the second-order loop L(s) = wn^2 / (s (s + 2 zeta wn)) with the same
overshoot.

.. list-table:: startup figures of the step
   :header-rows: 1

   * - Figure
     - Meaning
   * - step_source_ps
     - change of the bench clock's high time, from ``v(clksrc)``
   * - step_jump_ps
     - largest ck duty change in the first three cycles after the step
   * - step_return_ps
     - the loop's return, signed, after the first 3 ns
   * - step_overshoot_pct
     - excursion beyond the final value over the return, in percent
   * - step_margin_deg
     - phase margin of the second-order loop with that overshoot
   * - step_residual_ps
     - mean over the run's last 15 ns less the final value

A return without overshoot reads 0% and 76.3 degrees, the margin at a
damping of one. That margin is then a lower bound, and the table marks it
with ">=". At a 0.4 GHz LO every return is overdamped and slow. When the
run ends, 56 to 75% of it is still there (step_residual_ps), so the bench
reads no more than that the loop does not ring. The en segment is judged up
to the step, so duty_settled_en_ns and duty_ps keep their meaning, and
every figure the bench printed before is still printed.

Loop step against dcc_loop
--------------------------

``make loop-step`` runs the startup bench and dcc_loop at every corner,
both LO ends and every crossing of ``crossings/caltaper.toml``, two runs at
a time, and prints the table below. A case fails where the two margins
differ by more than 10 degrees. Where the step shows no overshoot, it fails
only where dcc_loop reads more than 10 degrees below 76.3.

The table comes from one run of ``make loop-step`` on the schematic (the
receiver, latches and gates as schematics, as the startup and dcc_loop
benches always run), with ``enphase`` at 0, before the default moved to the
slowest phase. Each case has its run folders
in ``build/loop_step/CORNER_LOghz/startup`` and ``.../dcc_loop``.

.. list-table:: Loop step against dcc_loop, schematic
   :header-rows: 1

   * - Corner
     - LO
     - Return
     - Overshoot
     - Step margin
     - dcc_loop margin
     - Verdict
   * - tt
     - 0.4 GHz
     - -5.69 ps
     - 0%
     - >= 76.3 deg
     - 105.8 deg
     - agrees
   * - tt
     - 1.0 GHz
     - -3.28 ps
     - 0%
     - >= 76.3 deg
     - 91.3 deg
     - agrees
   * - ss_cold
     - 0.4 GHz
     - -5.37 ps
     - 0%
     - >= 76.3 deg
     - 100.7 deg
     - agrees
   * - ss_cold
     - 1.0 GHz
     - +2.49 ps
     - 18.7%
     - 49.4 deg
     - 62.9 deg
     - differs by 13.5 deg
   * - ss_hot
     - 0.4 GHz
     - -5.95 ps
     - 0%
     - >= 76.3 deg
     - 115.7 deg
     - agrees
   * - ss_hot
     - 1.0 GHz
     - -3.47 ps
     - 0%
     - >= 76.3 deg
     - 86.0 deg
     - agrees
   * - ff_cold
     - 0.4 GHz
     - -6.09 ps
     - 0%
     - >= 76.3 deg
     - 101.5 deg
     - agrees
   * - ff_cold
     - 1.0 GHz
     - -2.53 ps
     - 0%
     - >= 76.3 deg
     - 84.1 deg
     - agrees
   * - ff_hot_lv
     - 0.4 GHz
     - -6.43 ps
     - 0%
     - >= 76.3 deg
     - no figure
     - fails
   * - ff_hot_lv
     - 1.0 GHz
     - -3.82 ps
     - 0%
     - >= 76.3 deg
     - 99.7 deg
     - agrees
   * - ss_hot_bcs
     - 0.4 GHz
     - -6.37 ps
     - 0%
     - >= 76.3 deg
     - no figure
     - fails
   * - ss_hot_bcs
     - 1.0 GHz
     - +1.11 ps
     - 63.0%
     - 16.5 deg
     - 52.6 deg
     - differs by 36.0 deg
   * - ff_cold_wcs
     - 0.4 GHz
     - -5.83 ps
     - 0%
     - >= 76.3 deg
     - 101.4 deg
     - agrees
   * - ff_cold_wcs
     - 1.0 GHz
     - -3.25 ps
     - 0%
     - >= 76.3 deg
     - 89.4 deg
     - agrees

``make loop-step`` therefore fails on today's circuit, in four cases. At
ss_cold with a 1.0 GHz LO, where dcc_loop gives the least margin of the
sign-off corners, the return overshoots by 18.7%. That reads as 49.4
degrees, 13.5 below dcc_loop, and misses the 15% of the dcc_step_overshoot
row. The trace also rises again after its trough (to +0.04 of the source
step at 20 ns, after -0.06 at 12 ns), which a second-order loop would not
do, so the loop has a slower mode that neither method models. At the
crossing ss_hot_bcs with a 1.0 GHz LO dcc_loop itself reads 52.6 degrees,
below its own 60, with the correction at -3.59 uA of its +-4 uA. The step
there returns only 1.1 ps and peaks 4 ns after the step, close to the
receiver's own answer, and reads 63%. Neither case is averaged away.

Two more runs (scratch copies of the bench at ``enphase`` 0, schematic)
check these readings. With the step reversed (-8 ps) at ss_cold and
1.0 GHz the return is -2.74 ps and overshoots by 16.0% (52.2 degrees), so
the miss does not depend on the step's sign. At ss_hot_bcs and 1.0 GHz a
4 ps step returned -0.63 ps, of the other sign from the +1.11 ps of the
8 ps step, and read 87%. There the receiver's answer and the loop's nearly
cancel, the return does not scale with the step, and the reading is no
measure of margin.

At ff_hot_lv and ss_hot_bcs with a 0.4 GHz LO dcc_loop gives no figure,
because no correction within +-4 uA brings the averaged ck - ckb to zero,
as Crossings, "What the crossings found", reports for ss_hot_bcs.

En phase
--------

The startup bench takes ``enphase``, the fraction of a clock period by
which both en edges at the input of the en inverters follow the start of a
rising edge of the bench clock. ``make en-phase`` runs the bench at eight
phases at ss_hot with a 0.4 GHz LO, where the duty settles last, and prints
duty_settled_en_ns for each.

.. list-table:: ss_hot, 0.4 GHz LO, schematic (``build/en_phase/enphase_PHASE``)
   :header-rows: 1

   * - enphase
     - duty_settled_en_ns
     - duty_settled_ns
   * - 0
     - 54.4
     - 91.1
   * - 0.125
     - 51.7
     - 91.1
   * - 0.25
     - 57.8
     - 91.1
   * - 0.375
     - 65.2
     - 91.1
   * - 0.5
     - 70.0
     - 91.1
   * - 0.625
     - 69.9
     - 91.1
   * - 0.75
     - 67.2
     - 91.1
   * - 0.875
     - 62.1
     - 91.1

Half a period is the slowest phase, 70.0 ns after en against 51.7 ns at
the fastest, and the bench now runs there by default (``enphase=0.5``), so
the duty_settled row is judged at it. At this corner the supply ramp still
sets duty_settled_ns (91.1 ns at every phase), because the ramp segment does
not depend on en.

CPU time
--------

One startup run at ss_cold with a 1.0 GHz LO took 303.6 s of user CPU time
before the step (240 ns simulated) and 322.6 s with it (270 ns), each
measured once with ``/usr/bin/time -v`` around ``signoff sim`` while other
runs shared the machine. The step adds 30 ns to each of the eight startup
runs of CI, about 6% of their CPU time at this corner.

The same two runs also show how close duty_settled sits to the per-cycle
noise. Before 240 ns the two decks differ only by the idle step source, yet
duty_settled_ramp_ns read 75.2 ns before and 63.7 ns with it. Between 40
and 119 ns the per-cycle ck duty of the two runs differs by up to 0.21 ps
(0.07 ps rms), against the 0.2 ps tolerance of duty_settled.
