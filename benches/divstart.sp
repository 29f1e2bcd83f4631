caltaper divstart: divider forced into an equal-output state, clock running
.param flo=1e9
.param tclk={0.5/flo}
.param tedge=83.3p
.param eqstate=0

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/ct_div.spice
.include $ROOT/spice/ct_comb.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}

* en from the chip's logic
vhigh high 0 {vdd}
xen1 enb high vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1

* bench clock at twice the LO
vclk clksrc 0 pulse(-0.6 0.6 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc pad 50

xrx pad en ck ckb vdd 0 ct_rx
xdiv ck ckb i ib q qb vdd 0 ct_div
xcomb i ib q qb en p0 p1 p2 p3 vdd 0 ct_comb
xwlrx ck ckb 0 wl_rx
xwldiv i ib q qb 0 wl_div
xwlcomb p0 p1 p2 p3 0 wl_comb

* eqstate 0 starts from i = ib = 1 and q = qb = 0, eqstate 1 from the opposite
* pair. Both latches then rewrite the same levels on every clock phase, and
* only the keepers can break the state.
.ic v(i)={vdd*(1-eqstate)} v(ib)={vdd*(1-eqstate)} v(q)={vdd*eqstate} v(qb)={vdd*eqstate}

* The duty loop closes a DC path around the receiver's latching stages, so with
* the pad at rest its only operating point has ck and ckb at mid-supply, which
* ngspice cannot find at ss_cold. We start the averages equal at vdd/2, as the
* en-low equaliser leaves them, which opens the loop at the operating point.
.ic v(xrx.fa)={vdd/2} v(xrx.fb)={vdd/2}

* The sparse solver stays. KLU gives the same figures here and is no faster.
.options sparse

* 20 ns leaves 30 clock periods after the row's 5 ns in which every one
* must toggle i and q once
.tran 5p 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata divstart.dat v(clksrc) v(en) v(i) v(ib) v(q) v(qb) v(vdd)
.endc
.end
