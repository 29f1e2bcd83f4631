v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=pad}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=en}
C {opin.sym} -200 -220 0 0 {name=p3 lab=ck}
C {opin.sym} -200 -180 0 0 {name=p4 lab=ckb}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
T {termination, coupling, feedback} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=RT w=10u l=1.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -490 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 -430 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -340 0 0 {name=CC model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -370 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 0 -310 0 0 {name=l4 lab=x}
T {9 um keeps RF CC near 1 ns, so the bias node answers the duty loop quickly} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -220 0 0 {name=RF w=0.5u l=2.35u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -250 0 0 {name=l5 lab=y}
C {lab_pin.sym} 0 -190 0 0 {name=l6 lab=x}
T {enable} 400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -460 0 0 {name=MPE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -490 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 380 -460 0 0 {name=l8 lab=en}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 420 -460 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -340 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 380 -340 0 0 {name=l12 lab=en}
C {lab_pin.sym} 420 -310 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 420 -340 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=MNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 0 {name=l15 lab=y}
C {lab_pin.sym} 380 -220 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 420 -190 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 -220 0 0 {name=l18 lab=vss}
T {bias inverter} 800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -460 0 0 {name=MP1E l=0.13u w=12.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -490 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 -460 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 820 -430 0 0 {name=l21 lab=yp}
C {lab_pin.sym} 820 -460 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -340 0 0 {name=MP1 l=0.13u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l23 lab=yp}
C {lab_pin.sym} 780 -340 0 0 {name=l24 lab=x}
C {lab_pin.sym} 820 -310 0 0 {name=l25 lab=y}
C {lab_pin.sym} 820 -340 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -220 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 0 {name=l27 lab=y}
C {lab_pin.sym} 780 -220 0 0 {name=l28 lab=x}
C {lab_pin.sym} 820 -190 0 0 {name=l29 lab=yn}
C {lab_pin.sym} 820 -220 0 0 {name=l30 lab=vss}
T {no length trim: the duty loop holds the duty} 840 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN1E l=0.13u w=8.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l31 lab=yn}
C {lab_pin.sym} 780 -100 0 0 {name=l32 lab=en}
C {lab_pin.sym} 820 -70 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l34 lab=vss}
T {second stage} 1200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -460 0 0 {name=MP2E l=0.13u w=6.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -490 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 -460 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1220 -430 0 0 {name=l37 lab=zp}
C {lab_pin.sym} 1220 -460 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -340 0 0 {name=MP2 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l39 lab=zp}
C {lab_pin.sym} 1180 -340 0 0 {name=l40 lab=y}
C {lab_pin.sym} 1220 -310 0 0 {name=l41 lab=z}
C {lab_pin.sym} 1220 -340 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -220 0 0 {name=MN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 0 {name=l43 lab=z}
C {lab_pin.sym} 1180 -220 0 0 {name=l44 lab=y}
C {lab_pin.sym} 1220 -190 0 0 {name=l45 lab=zn}
C {lab_pin.sym} 1220 -220 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MN2E l=0.13u w=4.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l47 lab=zn}
C {lab_pin.sym} 1180 -100 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1220 -70 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l50 lab=vss}
T {third stage} 1600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -460 0 0 {name=MP3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 -460 0 0 {name=l52 lab=z}
C {lab_pin.sym} 1620 -430 0 0 {name=l53 lab=w}
C {lab_pin.sym} 1620 -460 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -340 0 0 {name=MN3 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l55 lab=w}
C {lab_pin.sym} 1580 -340 0 0 {name=l56 lab=z}
C {lab_pin.sym} 1620 -310 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1620 -340 0 0 {name=l58 lab=vss}
T {split} 2000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -460 0 0 {name=MNT l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -490 0 0 {name=l59 lab=w}
C {lab_pin.sym} 1980 -460 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2020 -430 0 0 {name=l61 lab=a}
C {lab_pin.sym} 2020 -460 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -340 0 0 {name=MPT l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l63 lab=a}
C {lab_pin.sym} 1980 -340 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 2020 -310 0 0 {name=l65 lab=w}
C {lab_pin.sym} 2020 -340 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -220 0 0 {name=MPB l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1980 -220 0 0 {name=l68 lab=w}
C {lab_pin.sym} 2020 -190 0 0 {name=l69 lab=b}
C {lab_pin.sym} 2020 -220 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MNB l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l71 lab=b}
C {lab_pin.sym} 1980 -100 0 0 {name=l72 lab=w}
C {lab_pin.sym} 2020 -70 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l74 lab=vss}
T {middle stages} 2400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -460 0 0 {name=MP4A l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -490 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2380 -460 0 0 {name=l76 lab=a}
C {lab_pin.sym} 2420 -430 0 0 {name=l77 lab=a2}
C {lab_pin.sym} 2420 -460 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -340 0 0 {name=MN4A l=0.13u w=6.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 0 {name=l79 lab=a2}
C {lab_pin.sym} 2380 -340 0 0 {name=l80 lab=a}
C {lab_pin.sym} 2420 -310 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2420 -340 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -220 0 0 {name=MP4B l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -250 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2380 -220 0 0 {name=l84 lab=b}
C {lab_pin.sym} 2420 -190 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 2420 -220 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MN4B l=0.13u w=6.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l87 lab=b2}
C {lab_pin.sym} 2380 -100 0 0 {name=l88 lab=b}
C {lab_pin.sym} 2420 -70 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2420 -100 0 0 {name=l90 lab=vss}
T {middle pair} 2800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -460 0 0 {name=MPM1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -490 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2780 -460 0 0 {name=l92 lab=a2}
C {lab_pin.sym} 2820 -430 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 2820 -460 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -340 0 0 {name=MNM1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 0 {name=l95 lab=b2}
C {lab_pin.sym} 2780 -340 0 0 {name=l96 lab=a2}
C {lab_pin.sym} 2820 -310 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2820 -340 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -220 0 0 {name=MPM2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -250 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2780 -220 0 0 {name=l100 lab=b2}
C {lab_pin.sym} 2820 -190 0 0 {name=l101 lab=a2}
C {lab_pin.sym} 2820 -220 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MNM2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l103 lab=a2}
C {lab_pin.sym} 2780 -100 0 0 {name=l104 lab=b2}
C {lab_pin.sym} 2820 -70 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2820 -100 0 0 {name=l106 lab=vss}
T {output drivers} 3200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -460 0 0 {name=MP5A l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -490 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 3180 -460 0 0 {name=l108 lab=a2}
C {lab_pin.sym} 3220 -430 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 3220 -460 0 0 {name=l110 lab=vdd}
T {drives up to 120 fF of latch clock gates and 10 fF of wire in 50 ps at ss_hot} 3240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -340 0 0 {name=MN5A l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -370 0 0 {name=l111 lab=ck}
C {lab_pin.sym} 3180 -340 0 0 {name=l112 lab=a2}
C {lab_pin.sym} 3220 -310 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 3220 -340 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -220 0 0 {name=MP5B l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -250 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 3180 -220 0 0 {name=l116 lab=b2}
C {lab_pin.sym} 3220 -190 0 0 {name=l117 lab=ckb}
C {lab_pin.sym} 3220 -220 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -100 0 0 {name=MN5B l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 0 {name=l119 lab=ckb}
C {lab_pin.sym} 3180 -100 0 0 {name=l120 lab=b2}
C {lab_pin.sym} 3220 -70 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 3220 -100 0 0 {name=l122 lab=vss}
T {output pair} 3600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -460 0 0 {name=MPK1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -490 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 3580 -460 0 0 {name=l124 lab=ck}
C {lab_pin.sym} 3620 -430 0 0 {name=l125 lab=ckb}
C {lab_pin.sym} 3620 -460 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -340 0 0 {name=MNK1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -370 0 0 {name=l127 lab=ckb}
C {lab_pin.sym} 3580 -340 0 0 {name=l128 lab=ck}
C {lab_pin.sym} 3620 -310 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 3620 -340 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -220 0 0 {name=MPK2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -250 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3580 -220 0 0 {name=l132 lab=ckb}
C {lab_pin.sym} 3620 -190 0 0 {name=l133 lab=ck}
C {lab_pin.sym} 3620 -220 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -100 0 0 {name=MNK2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 0 {name=l135 lab=ck}
C {lab_pin.sym} 3580 -100 0 0 {name=l136 lab=ckb}
C {lab_pin.sym} 3620 -70 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 3620 -100 0 0 {name=l138 lab=vss}
T {duty filters and equaliser} 0 840 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 940 0 0 {name=RA w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 910 0 0 {name=l139 lab=ck}
C {lab_pin.sym} 0 970 0 0 {name=l140 lab=fa}
T {averages ck for the duty loop, about 1.5 ns with the pair's gate} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1060 0 0 {name=RB w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1030 0 0 {name=l141 lab=ckb}
C {lab_pin.sym} 0 1090 0 0 {name=l142 lab=fb}
C {sg13g2_pr/cap_cmim.sym} 0 1180 0 0 {name=CA model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1150 0 0 {name=l143 lab=fa}
C {lab_pin.sym} 0 1210 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CB model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l145 lab=fb}
C {lab_pin.sym} 0 1330 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MNQ l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l147 lab=fa}
C {lab_pin.sym} -20 1420 0 0 {name=l148 lab=endb}
C {lab_pin.sym} 20 1450 0 0 {name=l149 lab=fb}
C {lab_pin.sym} 20 1420 0 0 {name=l150 lab=vss}
T {with MPQ equalises the filters until the late enable, when ck rests low and ckb high} 40 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPQ l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l151 lab=fb}
C {lab_pin.sym} -20 1540 0 0 {name=l152 lab=end}
C {lab_pin.sym} 20 1570 0 0 {name=l153 lab=fa}
C {lab_pin.sym} 20 1540 0 0 {name=l154 lab=vdd}
T {late enable of the duty loop} 400 840 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 400 940 0 0 {name=RD w=0.5u l=15u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 910 0 0 {name=l155 lab=en}
C {lab_pin.sym} 400 970 0 0 {name=l156 lab=edl}
T {delays the loop's release by a few ns, until the bias node has settled, so the start-up transient does not wind up the integrator} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1060 0 0 {name=CD model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1030 0 0 {name=l157 lab=edl}
C {lab_pin.sym} 400 1090 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1180 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1150 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 380 1180 0 0 {name=l160 lab=edl}
C {lab_pin.sym} 420 1210 0 0 {name=l161 lab=endb}
C {lab_pin.sym} 420 1180 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l163 lab=endb}
C {lab_pin.sym} 380 1300 0 0 {name=l164 lab=edl}
C {lab_pin.sym} 420 1330 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1420 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1390 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 380 1420 0 0 {name=l168 lab=endb}
C {lab_pin.sym} 420 1450 0 0 {name=l169 lab=end}
C {lab_pin.sym} 420 1420 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1510 0 0 {name=l171 lab=end}
C {lab_pin.sym} 380 1540 0 0 {name=l172 lab=endb}
C {lab_pin.sym} 420 1570 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 420 1540 0 0 {name=l174 lab=vss}
T {duty pair} 800 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 940 0 0 {name=MN6A l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 910 0 0 {name=l175 lab=d1}
C {lab_pin.sym} 780 940 0 0 {name=l176 lab=fa}
C {lab_pin.sym} 820 970 0 0 {name=l177 lab=s6a}
C {lab_pin.sym} 820 940 0 0 {name=l178 lab=vss}
T {8u/1u pair, about 2 mV offset sigma; a small gate keeps the filter pole fast} 840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1060 0 0 {name=MN6B l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l179 lab=c}
C {lab_pin.sym} 780 1060 0 0 {name=l180 lab=fb}
C {lab_pin.sym} 820 1090 0 0 {name=l181 lab=s6b}
C {lab_pin.sym} 820 1060 0 0 {name=l182 lab=vss}
C {sg13g2_pr/rhigh.sym} 800 1180 0 0 {name=RS6 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1150 0 0 {name=l183 lab=s6a}
C {lab_pin.sym} 800 1210 0 0 {name=l184 lab=s6b}
T {degeneration between split tails: no headroom lost, and the gain no longer rises by the cold corners' kT/q} 840 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MN6TA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l185 lab=s6a}
C {lab_pin.sym} 780 1300 0 0 {name=l186 lab=nb}
C {lab_pin.sym} 820 1330 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1420 0 0 {name=MN6TB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1390 0 0 {name=l189 lab=s6b}
C {lab_pin.sym} 780 1420 0 0 {name=l190 lab=nb}
C {lab_pin.sym} 820 1450 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 820 1420 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1540 0 0 {name=MP6A l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1510 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 780 1540 0 0 {name=l194 lab=d1}
C {lab_pin.sym} 820 1570 0 0 {name=l195 lab=d1}
C {lab_pin.sym} 820 1540 0 0 {name=l196 lab=vdd}
T {wide, short mirror: its gm keeps the proportional path small where the conversion is largest (ss_cold, 2 GHz clock)} 840 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1660 0 0 {name=MP6B l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 780 1660 0 0 {name=l198 lab=d1}
C {lab_pin.sym} 820 1690 0 0 {name=l199 lab=c}
C {lab_pin.sym} 820 1660 0 0 {name=l200 lab=vdd}
T {integrator} 1200 840 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 940 0 0 {name=CI model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 910 0 0 {name=l201 lab=ci}
C {lab_pin.sym} 1200 970 0 0 {name=l202 lab=vss}
T {integrator, about 0.12 pF, sets the crossover (29 MHz at ss_cold with a 2 GHz clock, where the conversion is largest)} 1240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1060 0 0 {name=RZ w=0.5u l=6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1030 0 0 {name=l203 lab=c}
C {lab_pin.sym} 1200 1090 0 0 {name=l204 lab=ci}
T {zero near 2 ns against the bias node's lag} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1180 0 0 {name=MNR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1150 0 0 {name=l205 lab=c}
C {lab_pin.sym} 1180 1180 0 0 {name=l206 lab=endb}
C {lab_pin.sym} 1220 1210 0 0 {name=l207 lab=d1}
C {lab_pin.sym} 1220 1180 0 0 {name=l208 lab=vss}
T {with MPR resets the integrator to the pair's diode node until the late enable} 1240 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MPR l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l209 lab=d1}
C {lab_pin.sym} 1180 1300 0 0 {name=l210 lab=end}
C {lab_pin.sym} 1220 1330 0 0 {name=l211 lab=c}
C {lab_pin.sym} 1220 1300 0 0 {name=l212 lab=vdd}
T {correction pair} 1600 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 940 0 0 {name=MN7A l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 910 0 0 {name=l213 lab=d2}
C {lab_pin.sym} 1580 940 0 0 {name=l214 lab=c}
C {lab_pin.sym} 1620 970 0 0 {name=l215 lab=s7a}
C {lab_pin.sym} 1620 940 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1060 0 0 {name=MN7B l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l217 lab=xc}
C {lab_pin.sym} 1580 1060 0 0 {name=l218 lab=d1}
C {lab_pin.sym} 1620 1090 0 0 {name=l219 lab=s7b}
C {lab_pin.sym} 1620 1060 0 0 {name=l220 lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 1180 0 0 {name=RS7 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1150 0 0 {name=l221 lab=s7a}
C {lab_pin.sym} 1600 1210 0 0 {name=l222 lab=s7b}
T {degeneration as RS6; the tails also set the correction range of about +-10 uA} 1640 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MN7TA l=0.5u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l223 lab=s7a}
C {lab_pin.sym} 1580 1300 0 0 {name=l224 lab=nb}
C {lab_pin.sym} 1620 1330 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1420 0 0 {name=MN7TB l=0.5u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1390 0 0 {name=l227 lab=s7b}
C {lab_pin.sym} 1580 1420 0 0 {name=l228 lab=nb}
C {lab_pin.sym} 1620 1450 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1620 1420 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1540 0 0 {name=MP7A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1580 1540 0 0 {name=l232 lab=d2}
C {lab_pin.sym} 1620 1570 0 0 {name=l233 lab=d2}
C {lab_pin.sym} 1620 1540 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1660 0 0 {name=MP7B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1580 1660 0 0 {name=l236 lab=d2}
C {lab_pin.sym} 1620 1690 0 0 {name=l237 lab=xc}
C {lab_pin.sym} 1620 1660 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1600 1780 0 0 {name=RI w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1750 0 0 {name=l239 lab=xc}
C {lab_pin.sym} 1600 1810 0 0 {name=l240 lab=x}
T {into the bias node, which only moves x - y by I RF, so the bias loop does not fight it} 1640 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1900 0 0 {name=CX model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1870 0 0 {name=l241 lab=xc}
C {lab_pin.sym} 1600 1930 0 0 {name=l242 lab=vss}
T {loop bias} 2000 840 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2000 940 0 0 {name=RBI w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 910 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2000 970 0 0 {name=l244 lab=nb}
T {about 2 uA; the loop runs while en is low so the reset holds the integrator at balance} 2040 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1060 0 0 {name=MN8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l245 lab=nb}
C {lab_pin.sym} 1980 1060 0 0 {name=l246 lab=nb}
C {lab_pin.sym} 2020 1090 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2020 1060 0 0 {name=l248 lab=vss}
T {small gates on nb (here and in the tails) keep its time constant near 10 ns at power-up} 2040 1040 0 0 0.2 0.2 {}
