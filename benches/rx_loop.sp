caltaper rx_loop: receiver self-bias loop, broken at the feedback resistor for .ac

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/ct_div.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}

* en from the chip's logic
vhigh high 0 {vdd}
xen1 enb high vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1

* idle bench clock behind 50 ohm
vclk clksrc 0 0
rclk clksrc pad 50

* receiver loaded by the divider
xrx pad en ck ckb vdd 0 ct_rx

* Without a clock ck and ckb rest at the rails and the duty loop's integrator
* would run to a rail, so it is held at the first pair's diode node, where the
* reset leaves it and the correction pair injects nothing.
vtie xrx.c xrx.d1 0
xdiv ck ckb i ib q qb vdd 0 ct_div
xwlrx ck ckb 0 wl_rx

* test currents into both ends of the feedback resistor
iinx 0 xrx.x dc 0 ac 1
iiny 0 xrx.y dc 0 ac 0

.ac dec 50 100k 100g

.control
* The wire inside the cell can't be cut, so we inject at x, then at y, and
* take the 2x2 impedance matrix. Its reciprocal part is the feedback network,
* the rest is the inverter, and the return ratio is T = (zxy - zyx) zxy / (zxx zyy - zxy^2).
run
let zxx = v(xrx.x)
let zyx = v(xrx.y)
alter iinx acmag=0
alter iiny acmag=1
run
let zxy = v(xrx.x)
let zyy = v(xrx.y)
let zxx = ac1.zxx
let zyx = ac1.zyx
let loop = (zxy - zyx) * zxy / (zxx * zyy - zxy * zxy)
let loopmag = mag(loop)
let loopphase = 180 / pi * cph(loop)

* a loop that is not negative feedback at low frequency has no margin to print
let loop_gain_dc = real(loop[0])
print loop_gain_dc
if loop_gain_dc > 1
  meas ac unity_gain_hz when loopmag=1 fall=1
  meas ac loop_phase_deg find loopphase at=unity_gain_hz
  let phase_margin_deg = 180 + loop_phase_deg
  print phase_margin_deg
else
  echo "error: loop gain at 100 kHz is not above one"
end
.endc
.end
