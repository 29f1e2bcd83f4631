* caltaper: clock and switch core of the four-path shunt filter

.subckt caltaper clk en rf vdd vss
xrx clk en ck ckb vdd vss ct_rx
xdiv ck ckb i ib q qb vdd vss ct_div
xcomb i ib q qb en p0 p1 p2 p3 vdd vss ct_comb
xdrivers p0 p1 p2 p3 g0 g1 g2 g3 rf bb0 bb1 bb2 bb3 vdd vss ct_drivers

* baseband capacitors, 27 pF a path as four 67 um squares of MIM
xcbb0a bb0 vss cap_cmim w=67u l=67u m=1
xcbb0b bb0 vss cap_cmim w=67u l=67u m=1
xcbb0c bb0 vss cap_cmim w=67u l=67u m=1
xcbb0d bb0 vss cap_cmim w=67u l=67u m=1
xcbb1a bb1 vss cap_cmim w=67u l=67u m=1
xcbb1b bb1 vss cap_cmim w=67u l=67u m=1
xcbb1c bb1 vss cap_cmim w=67u l=67u m=1
xcbb1d bb1 vss cap_cmim w=67u l=67u m=1
xcbb2a bb2 vss cap_cmim w=67u l=67u m=1
xcbb2b bb2 vss cap_cmim w=67u l=67u m=1
xcbb2c bb2 vss cap_cmim w=67u l=67u m=1
xcbb2d bb2 vss cap_cmim w=67u l=67u m=1
xcbb3a bb3 vss cap_cmim w=67u l=67u m=1
xcbb3b bb3 vss cap_cmim w=67u l=67u m=1
xcbb3c bb3 vss cap_cmim w=67u l=67u m=1
xcbb3d bb3 vss cap_cmim w=67u l=67u m=1

* estimated wiring
xwlrx ck ckb vss wl_rx
xwldiv i ib q qb vss wl_div
xwlcomb p0 p1 p2 p3 vss wl_comb
.ends caltaper
