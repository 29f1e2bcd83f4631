* extracted-style netlist: every input net 20 fF and every gate net 60 fF in total
.subckt ct_drivers p0 p1 p2 p3 g0 g1 g2 g3 rf bb0 bb1 bb2 bb3 vdd vss
X0 s1 p0 vss vss sg13_lv_nmos w=1.93u l=0.13u
Cw0 p0 vss 18f
Cw1 p0 g0 2e-15
Cw2 p1 vss 0.018p
Cw3 p1 g1 2f
Cw4 p2 vss 18e-15
Cw5 p2 g2 2F
Cw6 p3 vss 1.8e-14
Cw7 p3 g3 2f
Cw8 g0 vss 58f
Cw9 g1 vss 58f
Cw10 g2 vss 58f
Cw11 g3 vss 58f
Cw12 g0 g0 5f
.ends ct_drivers
