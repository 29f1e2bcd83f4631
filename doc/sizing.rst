Chain sizing
============

Each of the four paths drives its switch through ct_path, a chain of eight
inverters with the exponential taper rho_i = Gamma_N^(2i/(N(N+1))) of the
chain paper ("Inverter Chain Buffer Optimization for N-path Filter Switch
Drivers and Validation through Simulations in 22nm FD-SOI Technology",
Section II.C). The first stage draws 10 fF of charge from ct_gate, and the
last one drives the 180 um switch gate and its estimated 20 fF of wire. With
both counted in the same units (see below) that makes Gamma_N = 30.9.

The schematic is generated, not drawn. ``xschem/ct_path_gen.py`` takes the
fitted unit inverter from ``caltaper/size.py``, picks N with the sizer and
writes ``xschem/ct_path.sch`` with the reason for every size beside the
device. To change a size we change the fit or the generator's inputs and run::

    .venv/bin/python xschem/ct_path_gen.py
    make build/netlist/ct_path.spice

A test fails when the committed schematic differs from what the generator
writes.

Stages
------

The unit inverter is a 1 um nmos and a 2.4 um pmos at L = 0.13 um. The pmos
ratio gives equal rise and fall at the switch gate at ss_hot (47.5 ps both
ways in the path check below). Every stage is at least two separate
instances, and the big ones are split into instances of at most 8 um, always
an even number so that the two layout halves of a path get the same devices.

.. list-table:: ct_path at N = 8, from ``python -m caltaper.size --lambda 0.7393 --gamma 30.9``
   :header-rows: 1

   * - Stage
     - rho_i
     - C_in as load (fF)
     - nmos (um, instances)
     - pmos (um, instances)
   * - 1
     - 1.100
     - 8.10
     - 1.57, 2
     - 3.76, 2
   * - 2
     - 1.210
     - 8.91
     - 1.72, 2
     - 4.13, 2
   * - 3
     - 1.331
     - 10.79
     - 2.08, 2
     - 5.00, 2
   * - 4
     - 1.464
     - 14.35
     - 2.77, 2
     - 6.66, 2
   * - 5
     - 1.610
     - 21.02
     - 4.06, 2
     - 9.74, 2
   * - 6
     - 1.771
     - 33.84
     - 6.54, 2
     - 15.69, 2
   * - 7
     - 1.949
     - 59.95
     - 11.58, 2
     - 27.80, 4
   * - 8
     - 2.143
     - 116.82
     - 22.57, 4
     - 54.17, 8
   * - switch
     -
     - 250.4 with wire
     - 180, 8 of 22.5 um (8 fingers)
     -

The switch's on-resistance is 3.6 ohm at tt and 5.2 ohm at ss_hot, from an
operating point of one ct_path with its input high and 1 mA through the
switch (direct ngspice run on the schematic netlist, outside the sign-off
configuration).

Unit inverter fit
-----------------

The sizer needs lambda = C_out/C_in of the unit, and the intrinsic rise time
t_r,int and threshold V_T of the edge model in equation 12 (Section III.D of
the chain paper). The lambda_fit bench drives the unit from a real edge into
0 to 4 unit loads, each load being a unit inverter that itself drives two
more. Every driver carries as many loads as the inverter under test, so that
its input edge looks like the one inside a chain. The post script fits the
model to the 50% time and the 20 to 80% edge of every case, rising and
falling outputs together, because the chain alternates them. We fit times
rather than the waveform because the real edge slows near the rail as the
driver leaves saturation, which equation 12 cannot follow.

A unit input draws more charge than it costs in edge, because part of it
(the Miller share) arrives after the edge. The bench therefore also drives
one sixteenth of the switch and finds how many unit loads give the model the
same edge. That gives the unit's input "as load", in fF of switch gate, and
Gamma_N is counted in those units.

.. list-table:: lambda_fit on the schematic, ``signoff sim signoff/caltaper.toml lambda_fit --corner CORNER``
   :header-rows: 1

   * - Figure
     - tt (1.20 V, 27 C)
     - ss_hot (1.08 V, 105 C)
     - ss_cold (1.08 V, -40 C)
   * - lambda
     - 0.673
     - 0.739
     - 0.772
   * - t_r,int (ps)
     - 10.55
     - 16.57
     - 14.85
   * - V_T (V)
     - 0.508
     - 0.542
     - 0.680
   * - rms error of the fitted times (ps)
     - 3.5
     - 5.4
     - 5.4
   * - largest edge error
     - 19.6%
     - 20.2%
     - 22.6%
   * - unit input as charge (fF)
     - 6.73
     - 6.38
     - 6.40
   * - unit input as load (fF)
     - 5.67
     - 5.18
     - 4.83
   * - switch gate, one sixteenth (fF)
     - 15.58
     - 14.40
     - 14.50
   * - delay, one sigma of length, rising / falling output
     - 1.85% / 0.22%
     - 1.42% / 0.16%
     - 1.20% / -0.07%

The sizer and the generator take the ss_hot column, because the edge row is
judged there, and the length sensitivity from ss_cold, where the skew rows
are. Fitted to one edge direction alone, lambda moves by less than 2% (0.734
rising and 0.741 falling at ss_hot), while t_r,int is 15.0 ps rising and
17.8 ps falling. The joint fit therefore makes rising edges about 10 to 20%
too slow and falling ones up to 12% too fast. Along a chain the two errors
cancel, which is why the predicted gate edge lands within about 1 ps of the
simulated one. V_T is a fitted parameter of the model and comes out near
half the supply, well above the device threshold, because the model's
current rises linearly above V_T.

What changed from FD-SOI
------------------------

The chain paper sized its chains in 22 nm FD-SOI (Sections IV and V). Our
bulk unit has a larger lambda, which pushes both FOM optima of equations 13
and 14 up, and an intrinsic edge eight times slower, which makes the edge
row rather than the FOMs decide N.

.. list-table::
   :header-rows: 1

   * - Figure
     - Chain paper, 22 nm FD-SOI
     - caltaper, SG13G2 at ss_hot
   * - lambda
     - about 0.5
     - 0.739
   * - rho_c,s and rho_c,d (equations 13 and 14)
     - 3.6 and 2.4
     - 3.93 and 2.52
   * - delay-optimal constant taper, rho (ln rho - 1) = lambda
     - 3.18
     - 3.38
   * - t_r,int and V_T
     - about 2 ps, 0.2 V at 0.8 V
     - 16.57 ps, 0.542 V at 1.08 V
   * - Gamma_N
     - 100
     - 30.9
   * - N
     - 4 for FOM_PJs (taper 3.16)
     - 8 by the edge bound (3 and 4 by the FOMs)

Choice of N
-----------

At our Gamma_N the FOM optima are N = 3 for FOM_PJs and N = 4 for FOM_PJd.
Their last tapers are 5.56 and 3.94, and the model predicts 106 and 79 ps of
gate edge at ss_hot, far over the specification's 70 ps. We keep 55 ps on the
schematic with wire loads and leave 15 ps for extraction. The sizer therefore
takes the smallest even N (even keeps the pulse polarity) whose last taper
Gamma_N^(2/(N+1)) is at most 2.8 and whose predicted ss_hot edge is at most
55 ps. N = 6 has a last taper of 2.67 but predicts 57.3 ps, so N = 8 is chosen
(48.6 ps predicted).

.. list-table:: Exponential tapers at Gamma_N 30.9 and lambda 0.739, edge model at ss_hot, FOMs relative to N = 8
   :header-rows: 1

   * - N
     - Last taper
     - Predicted edge (ps)
     - Predicted delay (ps)
     - Power (f VDD^2 C_in,1)
     - FOM_PJs
     - FOM_PJd
   * - 3
     - 5.56
     - 105.9
     - 251
     - 44.4
     - 0.344
     - 0.610
   * - 4
     - 3.94
     - 78.7
     - 271
     - 52.6
     - 0.416
     - 0.566
   * - 6
     - 2.67
     - 57.3
     - 330
     - 70.2
     - 0.659
     - 0.721
   * - 8
     - 2.14
     - 48.6
     - 397
     - 88.7
     - 1
     - 1

The edge choice costs 2.91 times the FOM_PJs of the exponential optimum
(N = 3) and 1.77 times its FOM_PJd (N = 4). Most of it is power: the chain's
own capacitance at N = 8 is 1.9 times C_L, against 0.4 times at N = 3. Note
that these FOMs count dynamic power only, as in the chain paper.

At equal power (the FOM ratio) the exponential taper at N = 8 has 0.938
times the stochastic and 0.875 times the deterministic jitter of the
constant taper with the same N. The random search (1,000,000 sets for each N
up to N_c + 3 = 7, and N = 8) finds sets 26 to 28% better than the constant
taper at N = 8. Those sets end on tapers of 3.4 to 4.2, so none of them meets
the last-taper bound.

A constant taper would have done better under the same bounds. At N = 4 its
taper of 2.36 meets the 2.8 bound, the model predicts 52.3 ps, and its
FOM_PJs and FOM_PJd are 0.47 and 0.69 times those of our chain. The path
check below confirms 52.4 and 53.2 ps at ss_hot with 267 ps of delay and
21% less supply current at tt. We keep the exponential taper because the
specification names it as the technique of this design. The constant taper
leaves only 2 ps of margin to the 55 ps target.

Check against the simulator
---------------------------

We checked the edge model on one path alone at ss_hot before freezing the
widths. The deck is a direct ngspice run in a scratch folder, not one of the
project's benches. A pulse source with 50 ps edges feeds two unit inverters
and 8 fF of wire into ct_gate (b and en high), whose output carries 10 fF of
wire into ct_path. The gate node g carries 20 fF, rf goes to vss through
25 ohm and bb to 27 pF. The kit's corner library is loaded for the process
only, because the path holds MOS devices alone. Edges are 20 to 80% of the
supply and delays run from ct_gate's output to g at half supply.

.. list-table:: One path on the schematic netlist with wire loads, direct ngspice runs
   :header-rows: 1

   * - Chain
     - Corner
     - Predicted edge (ps)
     - Simulated rise / fall (ps)
     - Predicted delay (ps)
     - Simulated delay, rising / falling (ps)
   * - ct_path, exponential N = 8
     - ss_hot
     - 48.6
     - 47.5 / 47.5
     - 397
     - 400 / 391
   * - ct_path, exponential N = 8
     - tt
     -
     - 33.1 / 31.8
     -
     - 255 / 253
   * - exponential N = 6
     - ss_hot
     - 57.3
     - 56.8 / 57.9
     - 330
     - 331 / 326
   * - constant N = 4
     - ss_hot
     - 52.3
     - 52.4 / 53.2
     - 267
     - 267 / 246

The N = 6 and constant-taper chains were netlisted from the same sizer
widths for this check only. ct_gate's own output edges in the ss_hot run
are 66.8 ps rising and 42.5 ps falling. The sizer takes 67 ps as its input
edge, and the predicted gate edge moves by less than 0.1 ps between 45 and
67 ps. At tt with a 1 GHz pulse the path draws 0.98 mA (1.17 mW), ct_gate and
the two shaping inverters included.

The netlist carries no junction areas, as xschem writes none. The kit's
sg13_lv devices compute them when ``as`` is zero. The runs print, for
example, as = 5.12 pm^2 and ad = 4.28 pm^2 for one 22.5 um switch instance
of 8 fingers and as = ad = 1.35 pm^2 for one 5.645 um nmos of stage 8,
which is what the kit's formulas give.

The whole circuit's gate edges are judged by the pulses bench (rows
gate_rise and gate_fall). That bench was not run for this document, and
no extracted chain exists yet.

Mismatch
--------

The sum of equation 10 at N = 8 is 32.9 times the variance of an unloaded
first inverter. That is the area-scaled threshold term. The kit also draws a
length (2 nm sigma) and width (4 nm) error for every instance, which does
not shrink with area. From the ss_cold length sensitivity and the model's
stage delays, the sizer puts this term at 0.76 ps on the rising gate edge and
0.81 ps on the falling one for one chain. With one instance per device it
would be 1.20 and 1.21 ps. Splitting the big stages is what buys the
difference, because each instance draws its own error.

Random search benchmark
-----------------------

The search draws every factor uniform in (0, 1] and scales each set so that
its product is Gamma_N, as in Section IV of the chain paper. It has a numba
loop and a plain numpy version that draw the same sets from the same seed
and must return the same best sets. The sizer times both in one run::

    .venv/bin/python -m caltaper.size --lambda 0.7393 --gamma 30.9 --benchmark
    .venv/bin/python -m caltaper.size --lambda 0.7393 --gamma 30.9 --stages 4 --benchmark

.. list-table:: 1,000,000 sets, seed 1, one thread, fastest of three runs
   :header-rows: 1

   * - N
     - numba (s)
     - numpy (s)
     - Ratio
     - Same best sets
   * - 4
     - 0.124
     - 0.240
     - 1.9
     - yes
   * - 8
     - 0.224
     - 0.346
     - 1.5
     - yes

The machine was shared with other simulations during these runs, and
repeated runs gave ratios from 1.5 to 2.0 at N = 8. Both versions spend most
of their time on the logarithm of each draw, which keeps the scale finite
for long chains, so numba gains less than one might expect. A whole sizer
run with the search at N = 1 to 8 takes about 5 s.

Tests
-----

``tests/test_sizer.py`` covers the sizer, the fit and the bench's post
script. It checks that the delay-optimal constant taper solves
rho (ln rho - 1) = lambda (2.72, 3.18 and 3.59 for lambda 0, 0.5 and 1,
within 1%) and minimises the constant-taper delay, that equations 13 and 14
give 3.6, 2.4, 4.24 and 2.69, and that N = 4 at lambda 0.5 and Gamma_N 100.
Every taper's product must equal Gamma_N, for constant and exponential tapers
and for every set that either search engine draws. A brute force over those
same sets must give the search's best, and the search must find the chain
paper's best sets at Gamma_N 100 within 15%. The fit must recover a known
model, and text, NaN, negative or zero lambda, Gamma_N below 1, N below 1,
an odd N, a garbled waveform file, missing columns and a dead output must all
fail with a message.
