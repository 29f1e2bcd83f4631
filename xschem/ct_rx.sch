v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {termination, coupling, feedback} 0 -560 0 0 0.3 0.3 {}
T {enable} 400 -560 0 0 0.3 0.3 {}
T {bias inverter} 800 -560 0 0 0.3 0.3 {}
T {second stage} 1200 -560 0 0 0.3 0.3 {}
T {third stage} 1600 -560 0 0 0.3 0.3 {}
T {split} 2000 -560 0 0 0.3 0.3 {}
T {middle stages} 2400 -560 0 0 0.3 0.3 {}
T {middle pair} 2800 -560 0 0 0.3 0.3 {}
T {output drivers} 3200 -560 0 0 0.3 0.3 {}
T {output pair} 3600 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=pad}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=en}
C {opin.sym} -200 -220 0 0 {name=p3 lab=ck}
C {opin.sym} -200 -180 0 0 {name=p4 lab=ckb}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RT w=10u l=1.65u model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 ohm to vss, 10u wide so the heads are only 7 ohm of it} 100 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CC model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
T {0.25 pF: with RF about 2 ns, so the duty of ck has settled 15 ns after the clock starts} 100 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -280 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 0 -220 0 0 {name=l4 lab=x}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=RF w=0.5u l=2.35u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {7.9 kohm at tt, a light load on y} 100 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -130 0 0 {name=l5 lab=y}
C {lab_pin.sym} 0 -70 0 0 {name=l6 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en is static, so small} 440 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l8 lab=en}
C {lab_pin.sym} 420 -370 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 420 -400 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en is static, so small} 440 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 380 -300 0 0 {name=l12 lab=en}
C {lab_pin.sym} 420 -270 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds y low while en is low, so ck is low and ckb high} 440 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 0 {name=l15 lab=y}
C {lab_pin.sym} 380 -150 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 420 -120 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 -150 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -460 0 0 {name=MP1E l=0.13u w=12.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable, 2.2 times MP1 so it costs little gain} 840 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -490 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 -460 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 820 -430 0 0 {name=l21 lab=yp}
C {lab_pin.sym} 820 -460 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=MP1 l=0.13u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.4 times MN1, which puts the switching point within 2 mV of vdd/2 at every corner} 840 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -390 0 0 {name=l23 lab=yp}
C {lab_pin.sym} 780 -360 0 0 {name=l24 lab=x}
C {lab_pin.sym} 820 -330 0 0 {name=l25 lab=y}
C {lab_pin.sym} 820 -360 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -260 0 0 {name=MN1 l=0.135u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u to drive y fast against RF; l 0.135u is one of the duty trims, see MN3} 840 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -290 0 0 {name=l27 lab=y}
C {lab_pin.sym} 780 -260 0 0 {name=l28 lab=x}
C {lab_pin.sym} 820 -230 0 0 {name=l29 lab=yn}
C {lab_pin.sym} 820 -260 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MN1E l=0.13u w=8.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable, 2.15 times MN1 so it costs little gain} 840 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -190 0 0 {name=l31 lab=yn}
C {lab_pin.sym} 780 -160 0 0 {name=l32 lab=en}
C {lab_pin.sym} 820 -130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 -160 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -460 0 0 {name=MP2E l=0.13u w=3.01u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always on, the same stack as the bias inverter so z switches where y is centred} 1240 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -490 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 -460 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1220 -430 0 0 {name=l37 lab=zp}
C {lab_pin.sym} 1220 -460 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -360 0 0 {name=MP2 l=0.13u w=1.35u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a quarter of MP1, light load on y} 1240 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -390 0 0 {name=l39 lab=zp}
C {lab_pin.sym} 1180 -360 0 0 {name=l40 lab=y}
C {lab_pin.sym} 1220 -330 0 0 {name=l41 lab=z}
C {lab_pin.sym} 1220 -360 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=MN2 l=0.135u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a quarter of MN1, same length} 1240 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -290 0 0 {name=l43 lab=z}
C {lab_pin.sym} 1180 -260 0 0 {name=l44 lab=y}
C {lab_pin.sym} 1220 -230 0 0 {name=l45 lab=zn}
C {lab_pin.sym} 1220 -260 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=MN2E l=0.13u w=2.15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on, as MN1E} 1240 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -190 0 0 {name=l47 lab=zn}
C {lab_pin.sym} 1180 -160 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1220 -130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 -160 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -360 0 0 {name=MP3 l=0.13u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives both sides of the split} 1640 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -390 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 -360 0 0 {name=l52 lab=z}
C {lab_pin.sym} 1620 -330 0 0 {name=l53 lab=w}
C {lab_pin.sym} 1620 -360 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -260 0 0 {name=MN3 l=0.155u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {l 0.155u slows this pull-down most at cold; with the other long devices it holds the duty of ck within 2 ps over corners} 1640 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -290 0 0 {name=l55 lab=w}
C {lab_pin.sym} 1580 -260 0 0 {name=l56 lab=z}
C {lab_pin.sym} 1620 -230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1620 -260 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -460 0 0 {name=MNT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate, as fast as MNB and MPB so a and b move together} 2040 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -490 0 0 {name=l59 lab=w}
C {lab_pin.sym} 1980 -460 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2020 -430 0 0 {name=l61 lab=a}
C {lab_pin.sym} 2020 -460 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -360 0 0 {name=MPT l=0.135u w=1.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {passes the rising edge; l 0.135u is a duty trim} 2040 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -390 0 0 {name=l63 lab=a}
C {lab_pin.sym} 1980 -360 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 2020 -330 0 0 {name=l65 lab=w}
C {lab_pin.sym} 2020 -360 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -210 0 0 {name=MPB l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverting side of the split} 2040 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -240 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1980 -210 0 0 {name=l68 lab=w}
C {lab_pin.sym} 2020 -180 0 0 {name=l69 lab=b}
C {lab_pin.sym} 2020 -210 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -110 0 0 {name=MNB l=0.135u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNT, l 0.135u is a duty trim} 2040 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -140 0 0 {name=l71 lab=b}
C {lab_pin.sym} 1980 -110 0 0 {name=l72 lab=w}
C {lab_pin.sym} 2020 -80 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2020 -110 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -460 0 0 {name=MP4A l=0.13u w=2.14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a third of the drivers, both sides alike} 2440 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -490 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2380 -460 0 0 {name=l76 lab=a}
C {lab_pin.sym} 2420 -430 0 0 {name=l77 lab=a2}
C {lab_pin.sym} 2420 -460 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -360 0 0 {name=MN4A l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a third of the drivers, both sides alike} 2440 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -390 0 0 {name=l79 lab=a2}
C {lab_pin.sym} 2380 -360 0 0 {name=l80 lab=a}
C {lab_pin.sym} 2420 -330 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2420 -360 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -210 0 0 {name=MP4B l=0.13u w=2.14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP4A} 2440 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -240 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2380 -210 0 0 {name=l84 lab=b}
C {lab_pin.sym} 2420 -180 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 2420 -210 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -110 0 0 {name=MN4B l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MN4A} 2440 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -140 0 0 {name=l87 lab=b2}
C {lab_pin.sym} 2380 -110 0 0 {name=l88 lab=b}
C {lab_pin.sym} 2420 -80 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2420 -110 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -460 0 0 {name=MPM1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled pair, a third of the middle stage, pulls a2 and b2 together} 2840 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -490 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2780 -460 0 0 {name=l92 lab=a2}
C {lab_pin.sym} 2820 -430 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 2820 -460 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -360 0 0 {name=MNM1 l=0.13u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wider than MPM1 to balance the crossing of a2 and b2} 2840 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -390 0 0 {name=l95 lab=b2}
C {lab_pin.sym} 2780 -360 0 0 {name=l96 lab=a2}
C {lab_pin.sym} 2820 -330 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2820 -360 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -210 0 0 {name=MPM2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MPM1} 2840 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -240 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2780 -210 0 0 {name=l100 lab=b2}
C {lab_pin.sym} 2820 -180 0 0 {name=l101 lab=a2}
C {lab_pin.sym} 2820 -210 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -110 0 0 {name=MNM2 l=0.13u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MNM1} 2840 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -140 0 0 {name=l103 lab=a2}
C {lab_pin.sym} 2780 -110 0 0 {name=l104 lab=b2}
C {lab_pin.sym} 2820 -80 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2820 -110 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -460 0 0 {name=MP5A l=0.145u w=6.44u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives about 30 fF of divider clock gates and wire; l 0.145u balances the crossing over corners} 3240 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -490 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 3180 -460 0 0 {name=l108 lab=a2}
C {lab_pin.sym} 3220 -430 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 3220 -460 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -360 0 0 {name=MN5A l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives about 30 fF of divider clock gates and wire} 3240 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -390 0 0 {name=l111 lab=ck}
C {lab_pin.sym} 3180 -360 0 0 {name=l112 lab=a2}
C {lab_pin.sym} 3220 -330 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 3220 -360 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -210 0 0 {name=MP5B l=0.145u w=6.44u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP5A} 3240 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -240 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 3180 -210 0 0 {name=l116 lab=b2}
C {lab_pin.sym} 3220 -180 0 0 {name=l117 lab=ckb}
C {lab_pin.sym} 3220 -210 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -110 0 0 {name=MN5B l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MN5A} 3240 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 -140 0 0 {name=l119 lab=ckb}
C {lab_pin.sym} 3180 -110 0 0 {name=l120 lab=b2}
C {lab_pin.sym} 3220 -80 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 3220 -110 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -460 0 0 {name=MPK1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak cross-coupled pair, about a quarter of the drivers, so ck and ckb cross within 2 ps} 3640 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -490 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 3580 -460 0 0 {name=l124 lab=ck}
C {lab_pin.sym} 3620 -430 0 0 {name=l125 lab=ckb}
C {lab_pin.sym} 3620 -460 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -360 0 0 {name=MNK1 l=0.13u w=1.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets the crossing level of ck and ckb with MPK1} 3640 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -390 0 0 {name=l127 lab=ckb}
C {lab_pin.sym} 3580 -360 0 0 {name=l128 lab=ck}
C {lab_pin.sym} 3620 -330 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 3620 -360 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -210 0 0 {name=MPK2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MPK1} 3640 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -240 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3580 -210 0 0 {name=l132 lab=ckb}
C {lab_pin.sym} 3620 -180 0 0 {name=l133 lab=ck}
C {lab_pin.sym} 3620 -210 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -110 0 0 {name=MNK2 l=0.13u w=1.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MNK1} 3640 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -140 0 0 {name=l135 lab=ck}
C {lab_pin.sym} 3580 -110 0 0 {name=l136 lab=ckb}
C {lab_pin.sym} 3620 -80 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 3620 -110 0 0 {name=l138 lab=vss}
