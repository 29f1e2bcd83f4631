caltaper drivers: ct_drivers alone, four 25% pulses through kit inverters, RF port terminated
.param flo=1e9
.param tperiod={1/flo}
.param tedge=50p
.param twidth={0.25/flo}
.param tsettle=4n
.param tstop={tsettle+4/flo+20p}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, block apart from the bench's own cells
vcore vdd 0 {vdd}
vbench vddb 0 {vdd}

* four 25% pulses at the LO, each shaped by an inverter pair
vp0 src0 0 pulse(0 {vdd} {0*tperiod/4} {tedge} {tedge} {twidth-tedge} {tperiod})
vp1 src1 0 pulse(0 {vdd} {1*tperiod/4} {tedge} {tedge} {twidth-tedge} {tperiod})
vp2 src2 0 pulse(0 {vdd} {2*tperiod/4} {tedge} {tedge} {twidth-tedge} {tperiod})
vp3 src3 0 pulse(0 {vdd} {3*tperiod/4} {tedge} {tedge} {twidth-tedge} {tperiod})
xa0 n0 src0 vddb 0 sg13g2_inv_1
xa1 n1 src1 vddb 0 sg13g2_inv_1
xa2 n2 src2 vddb 0 sg13g2_inv_1
xa3 n3 src3 vddb 0 sg13g2_inv_1
xb0 p0 n0 vddb 0 sg13g2_inv_4
xb1 p1 n1 vddb 0 sg13g2_inv_4
xb2 p2 n2 vddb 0 sg13g2_inv_4
xb3 p3 n3 vddb 0 sg13g2_inv_4

* combiner output wire, as estimated at the top level
cp0 p0 0 10f
cp1 p1 0 10f
cp2 p2 0 10f
cp3 p3 0 10f

* rf port with no tone
rsource rf 0 50
rload rf 0 50

xdut p0 p1 p2 p3 g0 g1 g2 g3 rf bb0 bb1 bb2 bb3 vdd 0 ct_drivers

* baseband capacitors, 27 pF a path as four 67 um squares of MIM
xcbb0a bb0 0 cap_cmim w=67u l=67u m=1
xcbb0b bb0 0 cap_cmim w=67u l=67u m=1
xcbb0c bb0 0 cap_cmim w=67u l=67u m=1
xcbb0d bb0 0 cap_cmim w=67u l=67u m=1
xcbb1a bb1 0 cap_cmim w=67u l=67u m=1
xcbb1b bb1 0 cap_cmim w=67u l=67u m=1
xcbb1c bb1 0 cap_cmim w=67u l=67u m=1
xcbb1d bb1 0 cap_cmim w=67u l=67u m=1
xcbb2a bb2 0 cap_cmim w=67u l=67u m=1
xcbb2b bb2 0 cap_cmim w=67u l=67u m=1
xcbb2c bb2 0 cap_cmim w=67u l=67u m=1
xcbb2d bb2 0 cap_cmim w=67u l=67u m=1
xcbb3a bb3 0 cap_cmim w=67u l=67u m=1
xcbb3b bb3 0 cap_cmim w=67u l=67u m=1
xcbb3c bb3 0 cap_cmim w=67u l=67u m=1
xcbb3d bb3 0 cap_cmim w=67u l=67u m=1

.tran 2p {tstop} {tsettle}

.control
set wr_singlescale
set wr_vecnames
run
wrdata drivers.dat v(g0) v(g1) v(g2) v(g3)
.endc
.end
