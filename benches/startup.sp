caltaper startup: receiver and divider from a supply ramp, en low and high, then a known duty step
.param flo=1e9
.param tclk={0.5/flo}
.param tedge=83.3p
.param enphase=0.5
.param tstep=240n
.param dstep=8p

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/ct_div.spice
.include $ROOT/spice/ct_comb.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply ramps from 0 to vdd in 20 ns
vramp vdd 0 pwl(0 0 20n {vdd})

* en follows the ramp, then falls at 120 ns and rises at 140 ns, both moved
* by enphase clock periods. Half a period is the slowest of eight phases, and
* there the duty loop needs 70 ns after en rises at ss_hot and a 0.8 GHz
* clock. The last 15 ns of each segment give the settled duty.
vlogic enin 0 pwl(0 0 20n {vdd} {120n+enphase*tclk} {vdd} {120.1n+enphase*tclk} 0
+ {140n+enphase*tclk} 0 {140.1n+enphase*tclk} {vdd})
xen1 enb enin vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1

* bench clock at twice the LO, running from t = 0
vclk clkbase 0 pulse(-0.6 0.6 0 {tedge} {tedge} {tclk/2-tedge} {tclk})

* Known duty step from the first clock period after tstep. vstep adds a
* trapezoid of 1.2 V * dstep / tedge under every later falling ramp of vclk,
* and the sum of the two linear ramps is the same fall moved dstep later, so
* the high time grows by exactly dstep and the rising edges stay put (a
* negative dstep starts the trapezoid dstep early). 8 ps
* leaves the loop a return of about 2.5 ps at ss_cold and a 2 GHz clock,
* against 0.05 ps rms of per-cycle duty noise, and a 4 ps step gave the same
* return per ps.
vstep clksrc clkbase pulse(0 {1.2*dstep/tedge} {floor(tstep/tclk+0.999)*tclk+tclk/2+min(dstep,0)}
+ {abs(dstep)} {abs(dstep)} {tedge-abs(dstep)} {tclk})
rclk clksrc pad 50

* receiver loaded by the divider, the divider by the combiner
xrx pad en ck ckb vdd 0 ct_rx
xdiv ck ckb i ib q qb vdd 0 ct_div
xcomb i ib q qb en p0 p1 p2 p3 vdd 0 ct_comb
xwlrx ck ckb 0 wl_rx
xwldiv i ib q qb 0 wl_div
xwlcomb p0 p1 p2 p3 0 wl_comb

* 30 ns after the step hold the return at a 2 GHz clock
.tran 10p {tstep+30n}

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(clksrc) v(en) v(i) v(ib) v(q) v(qb) v(vdd) v(ck) v(ckb)
.endc
.end
