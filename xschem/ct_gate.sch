v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand3, en at the bottom of the stack} 0 -360 0 0 0.3 0.3 {}
T {output inverter} 700 -360 0 0 0.3 0.3 {}
T {Bracketed names are separate instances, so each draws its own length and width error.} 0 -420 0 0 0.25 0.25 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=en}
C {opin.sym} -200 -180 0 0 {name=p4 lab=y}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a falls only after b has ended the pulse, so small} 140 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -310 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -280 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 -250 0 0 {name=l3 lab=yb}
C {lab_pin.sym} 120 -280 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=MPB[2:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {b ends the pulse, 12 um with MNY so it ends before the next one starts at ff_cold} 340 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -310 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -280 0 0 {name=l6 lab=b}
C {lab_pin.sym} 320 -250 0 0 {name=l7 lab=yb}
C {lab_pin.sym} 320 -280 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -280 0 0 {name=MPEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en is static, so small} 540 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -310 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -280 0 0 {name=l10 lab=en}
C {lab_pin.sym} 520 -250 0 0 {name=l11 lab=yb}
C {lab_pin.sym} 520 -280 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 0 {name=MNA[5:0] l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a starts the pulse and sets the skew through its threshold, so 12 um in six, next to the output} 140 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -190 0 0 {name=l13 lab=yb}
C {lab_pin.sym} 80 -160 0 0 {name=l14 lab=a}
C {lab_pin.sym} 120 -130 0 0 {name=l15 lab=na}
C {lab_pin.sym} 120 -160 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MNB[2:0] l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fully on before a rises, half of MNA keeps the b load down} 140 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -90 0 0 {name=l17 lab=na}
C {lab_pin.sym} 80 -60 0 0 {name=l18 lab=b}
C {lab_pin.sym} 120 -30 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 120 -60 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MNEN[1:0] l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static and wide, so it costs the stack little. en low opens the stack and holds y low} 140 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 10 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 80 40 0 0 {name=l22 lab=en}
C {lab_pin.sym} 120 70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 120 40 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -280 0 0 {name=MPY[3:0] l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulse start into up to 40 fF of chain and 10 fF of wire, 12 um in four} 840 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -310 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 -280 0 0 {name=l26 lab=yb}
C {lab_pin.sym} 820 -250 0 0 {name=l27 lab=y}
C {lab_pin.sym} 820 -280 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MNY[3:0] l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as wide as MPY, so the inverter trips early on the pulse end} 840 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -190 0 0 {name=l29 lab=y}
C {lab_pin.sym} 780 -160 0 0 {name=l30 lab=yb}
C {lab_pin.sym} 820 -130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 -160 0 0 {name=l32 lab=vss}
