* lambda_fit: unit sg13_lv inverter edges into 0 to 4 unit loads, for the chain model fit

* unit inverter, the chain's scaling unit
.subckt unit_inv a y vdd vss
* same nmos as the output inverter of ct_gate
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* 2.4 times the nmos, for equal rise and fall into the switch gate at ss_hot
XMP y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
.ends unit_inv

* the unit with 2 nm more length on both devices, one sigma of the kit's length draw
.subckt unit_inv_long a y vdd vss
* unit nmos, length plus one sigma
XMN y a vss vss sg13_lv_nmos w=1u l=0.132u ng=1 m=1
* unit pmos, length plus one sigma
XMP y a vdd vdd sg13_lv_pmos w=2.4u l=0.132u ng=1 m=1
.ends unit_inv_long

* a load of one unit that itself drives two units, as inside a taper near 2
.subckt unit_load a vdd vss
x1 a b vdd vss unit_inv
x2 b c1 vdd vss unit_inv
x3 b c2 vdd vss unit_inv
.ends unit_load

* the switch's gate as a load
.subckt switch_slice g vss
* one sixteenth of the 180 um switch, with its 2.8 um fingers
XMN vss g vss vss sg13_lv_nmos w=11.25u l=0.13u ng=4 m=1
.ends switch_slice

vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 100p 50p 50p 450p 1000p)

* Each case has its own shaper and driver, so the edge into the inverter under
* test is real. Each driver carries as many unit loads as the inverter under
* test does (one at least), so its input edge is like the one inside a chain
* of that taper.
xs0 src s0 vdd 0 unit_inv
xd0 s0 in0 vdd 0 unit_inv
xu0 in0 out0 vdd 0 unit_inv

xs1 src s1 vdd 0 unit_inv
xd1 s1 in1 vdd 0 unit_inv
xu1 in1 out1 vdd 0 unit_inv
* ammeter for the load's input charge
vq1 out1 q1 0
xl1a q1 vdd 0 unit_load

xs2 src s2 vdd 0 unit_inv
xd2 s2 in2 vdd 0 unit_inv
xu2 in2 out2 vdd 0 unit_inv
xl2a out2 vdd 0 unit_load
xl2b out2 vdd 0 unit_load
xe2a in2 vdd 0 unit_load

xs3 src s3 vdd 0 unit_inv
xd3 s3 in3 vdd 0 unit_inv
xu3 in3 out3 vdd 0 unit_inv
xl3a out3 vdd 0 unit_load
xl3b out3 vdd 0 unit_load
xl3c out3 vdd 0 unit_load
xe3a in3 vdd 0 unit_load
xe3b in3 vdd 0 unit_load

xs4 src s4 vdd 0 unit_inv
xd4 s4 in4 vdd 0 unit_inv
xu4 in4 out4 vdd 0 unit_inv
xl4a out4 vdd 0 unit_load
xl4b out4 vdd 0 unit_load
xl4c out4 vdd 0 unit_load
xl4d out4 vdd 0 unit_load
xe4a in4 vdd 0 unit_load
xe4b in4 vdd 0 unit_load
xe4c in4 vdd 0 unit_load

* length sensitivity at a load of two units
xs5 src s5 vdd 0 unit_inv
xd5 s5 in5 vdd 0 unit_inv
xu5 in5 out5 vdd 0 unit_inv_long
xl5a out5 vdd 0 unit_load
xl5b out5 vdd 0 unit_load
xe5a in5 vdd 0 unit_load

* switch gate load, to convert its charge into unit loads
xs6 src s6 vdd 0 unit_inv
xd6 s6 in6 vdd 0 unit_inv
xu6 in6 out6 vdd 0 unit_inv
vq6 out6 q6 0
xl6 q6 0 switch_slice
xe6a in6 vdd 0 unit_load
xe6b in6 vdd 0 unit_load

.tran 0.1p 1.2n 0 0.25p

.control
run
set wr_singlescale
set wr_vecnames
wrdata lambda_fit.dat v(in0) v(out0) v(in1) v(out1) v(in2) v(out2) v(in3) v(out3) v(in4) v(out4) v(in5) v(out5) v(in6) v(out6) i(vq1) i(vq6)
.endc
.end
