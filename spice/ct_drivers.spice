* ct_drivers: four tapered chains and their shunt switches

.subckt ct_drivers p0 p1 p2 p3 g0 g1 g2 g3 rf bb0 bb1 bb2 bb3 vdd vss
x0 p0 g0 rf bb0 vdd vss ct_path
x1 p1 g1 rf bb1 vdd vss ct_path
x2 p2 g2 rf bb2 vdd vss ct_path
x3 p3 g3 rf bb3 vdd vss ct_path
.ends ct_drivers
