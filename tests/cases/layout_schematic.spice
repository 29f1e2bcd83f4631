* ct_drivers instances, as in the drawn block
.subckt ct_drivers p0 p1 p2 p3 g0 g1 g2 g3 rf bb0 bb1 bb2 bb3 vdd vss
xtop0 p0 g0 rf bb0 vdd vss ct_half
xtop1 p1 g1 rf bb1 vdd vss ct_half
xtop2 p2 g2 rf bb2 vdd vss ct_half
xtop3 p3 g3 rf bb3 vdd vss ct_half
xbot0 p3 g3 rf bb3 vdd vss ct_half
xbot1 p2 g2 rf bb2 vdd vss ct_half
xbot2 p1 g1 rf bb1 vdd vss ct_half
xbot3 p0 g0 rf bb0 vdd vss ct_half
.ends ct_drivers
