Model sweeps
============

The real-number model of the filter (``model/caltaper_filter.sv``) stands in
for the transistors wherever a record is too long for CI. We use it for two
records: the rejection against the offset of a tone from the LO, and the
sensitivity of the filter's figures to adjacent-phase skew. The model takes
its parameters from the model bench at the same corner and LO. These are the
switch conductance of each path against its gate voltage, the RF and baseband
capacitances, and each gate's crossings, 20 to 80% edges and high time from
the bench's own filter transient, all on the whole circuit with the extracted
ct_drivers. ``scripts/model_sweeps.py`` runs the model bench through
``signoff sim``, reads the parameter file that the bench leaves in each run
folder, and then runs only the model in Icarus.

The figures here were made by this script in a scratch copy of the tree
with the same sources, before the bench's log check accepted a recovered
singular matrix, so the parameter files of tt and ss_hot were rebuilt from
the bench's own data files with the bench's own functions. The tables and
the skew curves come from the final model. The curves of
``rejection_offset.png`` come from an earlier cut of the model with linear
gate edges, which differs from the final one by at most 0.13 dB at the
tabled offsets, and the full 25 MHz sweep has not been rerun on the final
model. Neither make target has yet run from the project's own tree.
All of these runs used the first drawing of ct_drivers, with 2 um chain
fingers and 2.8 um switch fingers. On the present drawing with wide
fingers the model still agrees with the transistors within 0.13 dB
(model_agreement 0.007 to 0.125 dB in the clean-clone CI run of 32fbf88,
against 0.005 to 0.100 dB before), but the sweeps have not been rerun on it.

Every curve in this document comes from the model. The circles are
transistor runs of the whole circuit at tt, with the extracted ct_drivers and
the other blocks as schematics, and they are listed with the model's value at
the end.

Rejection against offset
------------------------

The model is driven with three tones of -20 dBm available power, at the LO
and at the LO plus and minus the offset, exactly as the filter bench drives
the transistors. The offset runs from 25 to 400 MHz in 25 MHz steps, so each
run gives one point either side of the centre. The window starts after the
filter bench's settling time and holds whole periods of every tone (10, 20 or
40 ns). Rejection is the gain at the LO over the gain at the tone, in dB, as
in the specification.

Run: ``make sweep-offset``, which runs the model bench at tt, ss_cold,
ss_hot and ff_cold with LO at 0.4 and 1.0 GHz
(``build/model_sweeps/bench_offset``) and writes one CSV file per corner and
LO (``build/model_sweeps/offset_CORNER_LOghz.csv``) and the plot data
(``build/model_sweeps/offset_plot.csv``).

.. image:: rejection_offset.png
   :width: 100%

Rejection in dB, model, tone offset from the LO in MHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - LO (GHz)
     - -400
     - -200
     - +200
     - +400
   * - tt
     - 0.4
     - (0 Hz)
     - 11.74
     - 9.84
     - (2 x LO)
   * - ss_cold
     - 0.4
     - (0 Hz)
     - 10.34
     - 9.48
     - (2 x LO)
   * - ss_hot
     - 0.4
     - (0 Hz)
     - 10.05
     - 9.29
     - (2 x LO)
   * - ff_cold
     - 0.4
     - (0 Hz)
     - 12.23
     - 9.46
     - (2 x LO)
   * - tt
     - 1.0
     - 11.68
     - 10.22
     - 9.41
     - 11.34
   * - ss_cold
     - 1.0
     - 7.81
     - 7.42
     - 7.44
     - 7.89
   * - ss_hot
     - 1.0
     - 8.08
     - 7.64
     - 7.67
     - 8.16
   * - ff_cold
     - 1.0
     - 14.30
     - 11.36
     - 9.24
     - 12.72

Every corner meets the specification's 6 dB at 200 MHz either side, with
the least margin at ss_cold and 1.0 GHz (7.42 dB). The transistors have
their least there too, 7.34 dB above the centre in the model bench's own
filter run. At the slow corners the curve flattens at about 8 dB
beyond 150 MHz from the centre. At tt and ff_cold the rejection below the
centre is higher than above it, by 0.8 to 2.8 dB at 200 MHz.

At 0.4 GHz the response rises again towards 0 Hz and towards 2 x LO, because
a single-ended four-path filter with 25% pulses also passes tones near DC and
near twice the LO. Beyond 300 MHz either side of the centre the rejection
falls steeply, to about 0 dB at 25 MHz. A tone exactly on a multiple of the LO
turns into DC on the baseband capacitors, so its output depends on its phase
against the gates and is no rejection. The script leaves those points out,
which at 0.4 GHz are both ends of the range.

Skew sensitivity
----------------

The model's gate waveforms are moved in time to inject a skew on top of the
nominal skew that the bench measured. Two patterns are run:

.. list-table::
   :header-rows: 1

   * - Pattern
     - Paths delayed by the skew
     - Pairs 01, 12, 23, 30
   * - one pair
     - path 1
     - +s, -s, 0, 0
   * - all pairs
     - paths 1 and 3
     - +s, -s, +s, -s

Both edges of a delayed gate move, so its high time is kept. The second
pattern is the one that a ck duty error gives (``doc/skew_budget.rst``).
Three model runs are made at each skew, at tt and ss_cold with a 1.0 GHz LO:

- the filter bench's three tones (LO and LO +- 200 MHz), for the centre loss
  and the rejection either side,
- tones at the LO and at LO + 200 and + 400 MHz, for the image: the output at
  LO - 200 MHz, where no tone is applied, over the output at the LO (image
  rejection, dB). The same run gives the rejection at +200 MHz with no tone
  below, which the image of that tone does not reach,
- tones at 3 x LO and 3 x LO +- 200 MHz, for the rejection at 3 x LO: the gain
  at the LO over the gain at 3 x LO.

The skew runs from 0 to 20 ps in 2.5 ps steps. Run: ``make
skew-sensitivity``, which runs the model bench at tt and ss_cold, 1.0 GHz
(``build/model_sweeps/bench_skew``) and writes
``build/model_sweeps/skew_CORNER.csv`` and the plot data
``build/model_sweeps/skew_plot.csv``.

.. image:: skew_sensitivity.png
   :width: 100%

Each cell gives the model's value at 0 ps in dB and the slope of a straight
line fitted from 0 to 20 ps in dB/ps. The image does not follow a straight
line, so its values are given at four skews.

.. list-table::
   :header-rows: 1

   * - Figure (value at 0 ps, slope)
     - tt, one pair
     - tt, all pairs
     - ss_cold, one pair
     - ss_cold, all pairs
   * - Centre loss, dB/ps
     - 1.31, -0.003
     - 1.31, -0.005
     - 0.75, +0.000
     - 0.75, +0.000
   * - Rejection at -200 MHz, three tones, dB/ps
     - 10.22, -0.005
     - 10.22, -0.012
     - 7.42, +0.008
     - 7.42, +0.013
   * - Rejection at +200 MHz, three tones, dB/ps
     - 9.41, +0.039
     - 9.41, +0.083
     - 7.44, -0.015
     - 7.44, -0.032
   * - Rejection at +200 MHz, no tone below, dB/ps
     - 9.42, -0.001
     - 9.42, -0.002
     - 7.51, -0.001
     - 7.51, -0.002
   * - Rejection at 3 x LO, dB/ps
     - 8.57, -0.049
     - 8.57, -0.094
     - 4.92, +0.002
     - 4.92, +0.003
   * - Image rejection at 0 / 5 / 10 / 20 ps, dB
     - 63.5 / 41.5 / 35.9 / 30.3
     - 63.5 / 35.7 / 29.9 / 24.3
     - 53.9 / 40.3 / 35.2 / 29.6
     - 53.9 / 35.1 / 29.5 / 23.8

The image is the figure that skew sets. Its output grows in proportion to
the skew, so the image rejection falls by 6 dB for each doubling: about
36 dB at 10 ps on one pair and 6 dB less when every pair is skewed, at tt and
ss_cold alike. At 0 ps the image rejection is 63 dB at tt and 54 dB at
ss_cold, set by the nominal skews in the bench's gate crossings (up to
0.35 ps at tt and 1.2 ps at ss_cold).

In the model the centre loss and the rejection at +200 MHz with no tone below
hardly move, by at most 0.005 dB/ps. With the filter bench's three tones the
rejection at +200 MHz moves by up to 0.08 dB/ps, because the image of the
tone at -200 MHz lands on +200 MHz and adds to that tone's output with a
phase that depends on the corner. The rejection at 3 x LO falls by up to
0.09 dB/ps at tt and stays put at ss_cold. The transistors read a larger
slope of the centre loss and the rejection than the model, as the next
section shows, so those two slopes are taken from the transistors.

Transistor points
-----------------

The transistor points come from a scratch copy of the filter bench whose
deck takes the tone offset and the level of each side tone as parameters and
writes the four gates beside v(rf). All are at tt, on the whole circuit with
the extracted ct_drivers, eight runs in all:

- LO 1.0 GHz, three tones at +-100, +-200 and +-400 MHz (``signoff sim
  signoff/caltaper.toml points --corner tt --samples 0 --at flo=1e9 --at
  toffset=100e6,200e6,400e6`` on the copy),
- LO 0.4 GHz, three tones at +-200 and +-300 MHz,
- LO 1.0 GHz, tones at the LO and +200 MHz only, without and with an injected
  skew.

The skew is injected by one kit MIM capacitor from p1 to vss in a copy of
``spice/caltaper.spice`` (``cap_cmim``, 3.7 and 5.2 um square), which delays
path 1. Its skew is the change of pair 01 from the run without the
capacitor, whose own pair 01 reads 0.34 ps. The capacitor slows the start of
g1's pulse more than its end, so g1's high time also shrinks, by 4.2 and
8.4 ps. The model column below takes the tt parameters of the model bench,
with the gate crossings and edges replaced by those measured in the same
transistor run, so the model sees exactly the transistor's gate timing.

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - Tones
     - Figure
     - Transistors
     - Model
   * - 1.0
     - +-100 MHz
     - rejection -100 / +100 MHz
     - 6.91 / 6.21
     - 6.86 / 6.19
   * - 1.0
     - +-200 MHz
     - rejection -200 / +200 MHz
     - 10.25 / 9.39
     - 10.22 / 9.41
   * - 1.0
     - +-400 MHz
     - rejection -400 / +400 MHz
     - 11.66 / 11.30
     - 11.68 / 11.34
   * - 0.4
     - +-200 MHz
     - rejection -200 / +200 MHz
     - 11.79 / 9.83
     - 11.74 / 9.84
   * - 0.4
     - +-300 MHz
     - rejection -300 / +300 MHz
     - 6.12 / 12.01
     - 6.10 / 11.99
   * - 1.0
     - LO, +200 MHz, no skew
     - centre loss, rejection +200 MHz, image rejection
     - 1.31, 9.39, 64.8
     - 1.31, 9.42, 63.8
   * - 1.0
     - LO, +200 MHz, skew 9.58 ps
     - centre loss, rejection +200 MHz, image rejection
     - 1.46, 9.17, 38.5
     - 1.28, 9.39, 38.9
   * - 1.0
     - LO, +200 MHz, skew 18.49 ps
     - centre loss, rejection +200 MHz, image rejection
     - 1.58, 8.98, 33.0
     - 1.26, 9.34, 33.5

The centre loss of the three-tone runs is 1.31 dB at 1.0 GHz and 1.41 dB at
0.4 GHz on the transistors, against 1.31 and 1.41 dB in the model. Without
injected skew the model follows the transistors within 0.05 dB at every
offset, and the image within 1.0 dB at 0 ps and 0.5 dB with skew.

The model does not follow the transistors in how skew moves the centre loss
and the rejection. On the transistors the centre loss rises by 0.014 dB/ps
and the rejection at +200 MHz falls by 0.022 dB/ps, while the model with the
same gate timing reads -0.003 and -0.004 dB/ps. The likely cause is the
feedthrough of the gate edges into the RF node through the switches' gate
capacitance and channel charge, which the model leaves out. Four equal paths
cancel it at the LO, and a delayed path leaves a component at the LO that
adds to the centre tone. Two pulses runs at tt and 1.0 GHz with no tone show
its size: the LO component of v(rf) is 0.03 mV without the capacitor and
0.95 mV with the 5.2 um capacitor on p1 (the 18.5 ps case above), and the
4 x LO component 5.6 and 6.3 mV. The centre tone leaves about 27 mV at the
RF node, so 0.95 mV can move the centre loss by up to 0.3 dB, the size of
the 0.27 dB that the transistors show. The phase of the feedthrough against
the tone was not checked, so this is a likely cause, not a shown one. These
two runs were copies of the CI run's tt pulses deck of commit b18d78c, with
the extracted ct_drivers of that commit and v(rf) added to the saved nodes.
Until the model carries the feedthrough, its slopes of centre loss and
rejection against skew are not to be used, and the transistor slopes given
here stand for tt. The image, which is the figure that skew mainly sets,
agrees.
