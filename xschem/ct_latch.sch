v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocked inverter, q from db} 0 -360 0 0 0.3 0.3 {}
T {clocked inverter, qb from d} 400 -360 0 0 0.3 0.3 {}
T {keeper} 800 -360 0 0 0.3 0.3 {}
T {Bracketed names are separate instances, so each draws its own length and width error.} 0 -420 0 0 0.25 0.25 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=db}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=ck}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=ckb}
C {opin.sym} -200 -140 0 0 {name=p5 lab=q}
C {opin.sym} -200 -100 0 0 {name=p6 lab=qb}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MP1[2:0] l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.4 times the stacked nmos, so q and qb cross within 3 ps at every corner with aligned clocks} 140 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -310 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -280 0 0 {name=l2 lab=db}
C {lab_pin.sym} 120 -250 0 0 {name=l3 lab=qp1}
C {lab_pin.sym} 120 -280 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=MP2[2:0] l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock device next to the output, whose edge starts a gate pulse} 140 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -210 0 0 {name=l5 lab=qp1}
C {lab_pin.sym} 80 -180 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 120 -150 0 0 {name=l7 lab=q}
C {lab_pin.sym} 120 -180 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=MN2[2:0] l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three instances like the rest of the stack, so the length error averages. Both latches put about 73 fF on each clock net} 140 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -110 0 0 {name=l9 lab=q}
C {lab_pin.sym} 80 -80 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 120 -50 0 0 {name=l11 lab=qn1}
C {lab_pin.sym} 120 -80 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MN1[2:0] l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MN2} 140 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -10 0 0 {name=l13 lab=qn1}
C {lab_pin.sym} 80 20 0 0 {name=l14 lab=db}
C {lab_pin.sym} 120 50 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 20 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -280 0 0 {name=MP3[2:0] l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror of MP1} 540 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -310 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -280 0 0 {name=l18 lab=d}
C {lab_pin.sym} 520 -250 0 0 {name=l19 lab=qbp1}
C {lab_pin.sym} 520 -280 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=MP4[2:0] l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror of MP2} 540 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -210 0 0 {name=l21 lab=qbp1}
C {lab_pin.sym} 480 -180 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 520 -150 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 520 -180 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=MN4[2:0] l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of MN2} 540 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -110 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 480 -80 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 520 -50 0 0 {name=l27 lab=qbn1}
C {lab_pin.sym} 520 -80 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=MN3[2:0] l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of MN1} 540 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -10 0 0 {name=l29 lab=qbn1}
C {lab_pin.sym} 480 20 0 0 {name=l30 lab=d}
C {lab_pin.sym} 520 50 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 20 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -280 0 0 {name=MP5 l=0.13u w=4.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, weak against the clocked stack} 940 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -310 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -280 0 0 {name=l34 lab=q}
C {lab_pin.sym} 920 -250 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 920 -280 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=MN5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos keepers small, because each one holds back a rising output against the pmos stack} 940 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -210 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 880 -180 0 0 {name=l38 lab=q}
C {lab_pin.sym} 920 -150 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 -180 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=MP6 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a seventh wider than MP5, so q = qb = 0 falls to q high within a clock. Either equal state of the divider holds one latch at q = qb = 0, so this breaks both} 940 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -110 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 -80 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 920 -50 0 0 {name=l43 lab=q}
C {lab_pin.sym} 920 -80 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 20 0 0 {name=MN6 l=0.13u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a tenth wider than MN5, so that its delay on the q rise cancels the one that MP6 puts on the qb rise} 940 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -10 0 0 {name=l45 lab=q}
C {lab_pin.sym} 880 20 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 920 50 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 20 0 0 {name=l48 lab=vss}
