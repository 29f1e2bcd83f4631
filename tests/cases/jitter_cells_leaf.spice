* leaf inverter pair for the node check of the jitter bench
.subckt leaf a y vdd vss
xmp1 s a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn1 s a vss vss sg13_lv_nmos w=0.5u
+ l=0.13u
xmp2 y s vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn2 y s vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends leaf
