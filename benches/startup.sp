caltaper startup: receiver and divider from a supply ramp, then en low and high
.param flo=1e9
.param tclk={0.5/flo}
.param tedge=83.3p

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/ct_div.spice
.include $ROOT/spice/ct_comb.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply ramps from 0 to vdd in 20 ns
vramp vdd 0 pwl(0 0 20n {vdd})

* en follows the ramp, then falls at 120 ns and rises at 140 ns. The duty
* loop needs up to about 70 ns after en rises at a 0.8 GHz clock, and the
* last 15 ns of each segment give the settled duty.
vlogic enin 0 pwl(0 0 20n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd})
xen1 enb enin vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1

* bench clock at twice the LO, running from t = 0
vclk clksrc 0 pulse(-0.6 0.6 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc pad 50

* receiver loaded by the divider, the divider by the combiner
xrx pad en ck ckb vdd 0 ct_rx
xdiv ck ckb i ib q qb vdd 0 ct_div
xcomb i ib q qb en p0 p1 p2 p3 vdd 0 ct_comb
xwlrx ck ckb 0 wl_rx
xwldiv i ib q qb 0 wl_div
xwlcomb p0 p1 p2 p3 0 wl_comb

.tran 10p 240n

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(clksrc) v(en) v(i) v(ib) v(q) v(qb) v(vdd) v(ck) v(ckb)
.endc
.end
