caltaper pulses: whole circuit, RF port terminated, no tone
.param flo=1e9
.param tclk={0.5/flo}
.param tedge=83.3p
.param ten=2n
.param tsettle={flo > 0.7e9 ? 40n : 78n}
.param cycles=8
.param tstop={tsettle+cycles/flo+20p}

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/ct_div.spice
.include $ROOT/spice/ct_comb.spice
.include $ROOT/spice/caltaper.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, core apart from the bench's own cells
vcore vdd 0 {vdd}
vbench vddb 0 {vdd}

* en from the chip's logic, low for the first ten so the receiver starts from
* its equalised state
vlogic enin 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
xen1 enb enin vddb 0 sg13g2_inv_1
xen2 en enb vddb 0 sg13g2_inv_1

* bench clock at twice the LO, 50 ps 20 to 80% edges
vclk clksrc 0 pulse(-0.6 0.6 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc clk 50

* rf port with no tone
rsource rf 0 50
rload rf 0 50

xdut clk en rf vdd 0 caltaper

* The window starts after the duty loop has settled from en rising, which the
* startup bench gives as at most 38 ns at a 2 GHz clock and 55 ns at 0.8 GHz
* over the corners. skew_settled checks that the window holds settled skew.
.tran 4p {tstop} {tsettle}

.control
set wr_singlescale
set wr_vecnames
run
wrdata pulses.dat v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.i) v(xdut.ib) v(xdut.q) v(xdut.qb) i(vcore)
.endc
.end
