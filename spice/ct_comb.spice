* ct_comb: four 25% pulses from the quadrature phases

* Input a of each gate starts its pulse and input b ends it, so every gate
* sees the same edge on the same pin and each phase loads one a and one b.
.subckt ct_comb i ib q qb en p0 p1 p2 p3 vdd vss
x0 i qb en p0 vdd vss ct_gate
x1 q i en p1 vdd vss ct_gate
x2 ib q en p2 vdd vss ct_gate
x3 qb ib en p3 vdd vss ct_gate
.ends ct_comb
