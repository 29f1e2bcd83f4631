v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -600 0 0 {name=p1 lab=pad}
C {ipin.sym} -1480 -600 0 0 {name=p2 lab=en}
C {opin.sym} 3560 -640 0 0 {name=p3 lab=ck}
C {opin.sym} 3560 -560 0 0 {name=p4 lab=ckb}
C {iopin.sym} -1520 -1000 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1520 -200 0 0 {name=p6 lab=vss}
T {ct_rx: clock receiver with its duty-cycle correction loop} -1440 -1160 0 0 0.5 0.5 {}
T {enable} -1440 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1380 -700 0 0 {name=MPE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, drives gates only} -1280 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1380 -500 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPE} -1280 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} -1300 -600 0 1 {name=l1 lab=enb}
T {termination and coupling} -1020 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -900 -570 0 0 {name=RT w=10u l=1.65u model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 ohm termination of the
bench line} -885 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -780 -600 3 0 {name=CC model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
T {9 um keeps RF CC near 1
ns, so the bias node
answers the duty loop
quickly} -900 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} -660 -540 0 0 {name=l2 lab=x}
T {bias inverter} -600 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -820 0 0 {name=MP1E l=0.13u w=12.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about twice MP1, so the enable
costs little swing} -420 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -720 0 0 {name=MP1 l=0.13u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 -720 0 1 {name=l3 lab=vdd}
T {p to n 1.4, trip point near half
supply} -420 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -480 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 -480 0 1 {name=l4 lab=vss}
T {no length trim: the duty loop
holds the duty} -420 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -380 0 0 {name=MN1E l=0.13u w=8.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about twice MN1, as MP1E} -420 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} -540 -820 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -540 -380 0 0 {name=l6 lab=en}
C {sg13g2_pr/rhigh.sym} -660 -760 0 0 {name=RF w=0.5u l=2.35u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {about 7 kohm, self-biases x at
the trip point of the first
inverter} -900 -830 0 0 0.2 0.2 {}
C {lab_wire.sym} -300 -600 0 0 {name=l7 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -380 0 0 {name=MNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds y low while en
is low, so ck rests
low and ckb high} 20 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -380 0 0 {name=l8 lab=enb}
T {second stage} 140 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -820 0 0 {name=MP2E l=0.13u w=6.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always on, copies the first stack
so both trip points track} 300 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -720 0 0 {name=MP2 l=0.13u w=2.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -720 0 1 {name=l9 lab=vdd}
T {half the first stage, a light load
on y} 300 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -480 0 1 {name=l10 lab=vss}
T {as MP2} 300 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -380 0 0 {name=MN2E l=0.13u w=4.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on, as MP2E} 300 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -820 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 180 -380 0 0 {name=l12 lab=vdd}
C {lab_wire.sym} 440 -600 0 0 {name=l13 lab=z}
T {third stage} 540 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MP3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares the edges for the split} 700 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MN3 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP3} 700 -520 0 0 0.2 0.2 {}
C {lab_wire.sym} 860 -600 0 0 {name=l14 lab=w}
T {split} 940 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -700 0 0 {name=MPB l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter for b, matched to the
pass gate's delay} 1140 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -500 0 0 {name=MNB l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPB} 1140 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -890 0 0 {name=MNT l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -890 0 1 {name=l15 lab=vss}
T {pass gate, as slow as the inverter MPB, MNB,
so a and b leave in antiphase} 1130 -835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -890 2 1 {name=MPT l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -890 0 1 {name=l16 lab=vdd}
T {as MNT} 1420 -835 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -890 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1360 -890 0 0 {name=l18 lab=vss}
C {lab_wire.sym} 1500 -860 0 0 {name=l19 lab=a}
C {lab_wire.sym} 1300 -600 0 0 {name=l20 lab=b}
T {middle stages} 1560 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -920 0 0 {name=MP4A l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {middle stage, steps up to the
output driver} 1700 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -800 0 0 {name=MN4A l=0.13u w=6.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP4A} 1700 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MP4B l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP4A} 1700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -280 0 0 {name=MN4B l=0.13u w=6.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP4A} 1700 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -720 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1540 -480 0 0 {name=l22 lab=vdd}
T {cross-coupled pair} 1960 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -920 0 1 {name=MPM2 l=0.13u w=10.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -800 0 1 {name=MNM2 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 1 {name=MPM1 l=0.13u w=10.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -280 0 1 {name=MNM1 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {p-heavy pair: its p to n ratio
sets where ck and ckb cross, and
this one aligns them within 0.5 ps
at the slow corners} 2260 -940 0 0 0.2 0.2 {}
T {MNM1, MPM2, MNM2 as MPM1} 2260 -800 0 0 0.2 0.2 {}
C {lab_wire.sym} 1760 -860 0 0 {name=l23 lab=a2}
C {lab_wire.sym} 1760 -340 0 0 {name=l24 lab=b2}
T {output drivers} 2640 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -920 0 0 {name=MP5A l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives up to 120 fF of latch clock
gates and 10 fF of wire in 50 ps
at ss_hot} 2800 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -800 0 0 {name=MN5A l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP5A, for equal rise and
fall} 2800 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=MP5B l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP5A} 2800 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -280 0 0 {name=MN5B l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN5A} 2800 -300 0 0 0.2 0.2 {}
T {output pair} 3080 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -920 0 1 {name=MPK2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -800 0 1 {name=MNK2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 1 {name=MPK1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -280 0 1 {name=MNK1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak output pair, holds ck and ckb
in antiphase without slowing the
drivers} 3360 -950 0 0 0.2 0.2 {}
T {MNK1, MPK2, MNK2 as MPK1} 3360 -430 0 0 0.2 0.2 {}
T {duty-cycle correction loop} -1440 -100 0 0 0.5 0.5 {}
C {lab_pin.sym} -1440 0 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -1440 800 0 0 {name=l26 lab=vss}
T {late enable} -1400 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -1350 300 3 0 {name=RD w=0.5u l=15u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {delays the loop's release by a few
ns after en rises, until the bias
node has settled, so the start-up
transient does not wind up the
integrator} -1420 600 0 0 0.2 0.2 {}
C {lab_pin.sym} -1380 300 0 0 {name=l27 lab=en}
C {sg13g2_pr/cap_cmim.sym} -1260 330 0 0 {name=CD model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {with RD} -1345 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 120 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand of the delayed en and the power-
up node, minimum size} -1420 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 300 0 0 {name=MND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1140 300 0 1 {name=l28 lab=vss}
T {as MND3} -1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 420 0 1 {name=MND3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {with MPD3 ands the power-up delay
into the late enable, wide so that
the gate switches near half supply
at ss_cold} -1040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1060 60 0 0 {name=RP w=0.5u l=27u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {about 16 ns against CP, so at power-up
the loop stays reset until the bias node
and nb have settled after a 20 ns ramp.
On a settled supply only RD and CD delay
the release} -1040 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 120 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPD1} -810 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1060 530 0 0 {name=CP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {with RP} -1130 530 0 0 0.2 0.2 {}
C {lab_wire.sym} -800 210 0 0 {name=l29 lab=endb}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 120 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {end, minimum inverter} -620 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 300 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD2} -620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -560 210 3 0 {name=RD2 w=0.5u l=28u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {releases the integrator about 4 ns
after the filters, because opening
the equaliser kicks fa - fb by tens
of mV for a few filter time
constants} -600 420 0 0 0.2 0.2 {}
C {lab_wire.sym} -640 210 0 0 {name=l30 lab=end}
C {sg13g2_pr/cap_cmim.sym} -480 240 0 0 {name=CD2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {with RD2} -565 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 120 0 0 {name=MPD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {eib, minimum
inverter} -265 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 300 0 0 {name=MND4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD4} -260 290 0 0 0.2 0.2 {}
C {lab_wire.sym} -260 210 0 0 {name=l31 lab=eib}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 120 0 0 {name=MPD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ei, twice MPD4 for the
reset switches' gates} -60 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 300 0 0 {name=MND5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD5} -60 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 210 0 1 {name=l32 lab=ei}
T {filters and equaliser} 120 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 190 360 3 0 {name=RA w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {averages ck for the duty loop,
about 1.5 ns with the pair's
gate} 120 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 360 0 0 {name=l33 lab=ck}
C {sg13g2_pr/cap_cmim.sym} 280 650 0 0 {name=CA model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {filter capacitor with
RA} 140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 480 3 0 {name=RB w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {as RA, for ckb} 330 505 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 480 0 0 {name=l34 lab=ckb}
C {sg13g2_pr/cap_cmim.sym} 480 650 0 0 {name=CB model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {as CA} 500 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 420 0 0 {name=MNQ l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 420 0 1 {name=l35 lab=vss}
T {with MPQ equalises the filters
until the late enable, when ck
rests low and ckb high} 540 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 420 2 1 {name=MPQ l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 420 0 1 {name=l36 lab=vdd}
T {as MNQ} 820 415 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 420 0 0 {name=l37 lab=endb}
C {lab_pin.sym} 700 420 0 0 {name=l38 lab=end}
C {lab_wire.sym} 880 360 0 0 {name=l39 lab=fa}
C {lab_wire.sym} 880 480 0 0 {name=l40 lab=fb}
T {duty pair} 960 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MP6A l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, short mirror: its gm
keeps the proportional path
small where the conversion
is largest (ss_cold, 2 GHz
clock)} 1100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=MN6A l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 380 0 1 {name=l41 lab=vss}
T {8u/1u pair, about 2 mV
offset sigma. A small gate
keeps the filter pole fast} 1100 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 620 0 0 {name=MN6TA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail on nb, 1 um long for a
matched current} 1100 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 120 0 0 {name=MP6B l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP6A} 1460 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 380 0 0 {name=MN6B l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 380 0 1 {name=l42 lab=vss}
T {as MN6A} 1460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 620 0 0 {name=MN6TB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN6TA} 1460 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 620 0 0 {name=l43 lab=nb}
C {lab_pin.sym} 1340 620 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 1060 280 0 1 {name=l45 lab=d1}
C {sg13g2_pr/rhigh.sym} 1200 540 3 0 {name=RS6 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {degeneration between split tails: no
headroom lost, and the gain no longer
rises by the cold corners' kT/q} 1100 690 0 0 0.2 0.2 {}
T {integrator} 1520 40 0 0 0.3 0.3 {}
C {lab_wire.sym} 1470 250 0 0 {name=l46 lab=c}
C {sg13g2_pr/rhigh.sym} 1560 280 0 0 {name=RZ w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {zero near 2.5 ns against the
bias node's lag. With CI it
gives the most gain that keeps
over 60 degrees at ss_cold
with a 2 GHz clock, because
the 0.8 GHz clock corners
settle on that gain} 1575 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 430 0 0 {name=CI model=cap_cmim w=7.8u l=7.8u m=1 spiceprefix=X}
T {integrator, about 0.09 pF, sets
the crossover (39 MHz at ss_cold
with a 2 GHz clock, where the
conversion is largest, for 63
degrees of margin)} 1800 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 310 0 0 {name=MNR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 310 0 1 {name=l47 lab=vss}
T {with MPR resets the
integrator to the pair's
diode node until the late
enable} 2060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 310 2 1 {name=MPR l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 310 0 1 {name=l48 lab=vdd}
T {as MNR} 2000 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 460 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 460 0 1 {name=l49 lab=vss}
T {with MPR2 resets the
integrator capacitor too,
because the pair's current
through RZ would otherwise
hold it tens of mV off
balance at release} 2060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 460 2 1 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 460 0 1 {name=l50 lab=vdd}
T {as MNR2} 2000 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 310 0 0 {name=l51 lab=eib}
C {lab_pin.sym} 1940 310 0 0 {name=l52 lab=ei}
C {lab_pin.sym} 1740 460 0 0 {name=l53 lab=eib}
C {lab_pin.sym} 1940 460 0 0 {name=l54 lab=ei}
C {lab_pin.sym} 1880 370 0 0 {name=l55 lab=d1}
C {lab_pin.sym} 1880 520 0 0 {name=l56 lab=d1}
T {correction pair} 2260 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 120 0 0 {name=MP7A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror into xc} 2400 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 380 0 0 {name=MN7A l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 380 0 1 {name=l57 lab=vss}
T {correction pair, smaller
than the duty pair because
the integrator's gain
divides its offset} 2400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 620 0 0 {name=MN7TA l=0.5u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail on nb, half as long as
the duty pair's} 2400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 120 0 0 {name=MP7B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP7A} 2760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 380 0 0 {name=MN7B l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 380 0 1 {name=l58 lab=vss}
T {as MN7A} 2760 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 620 0 0 {name=MN7TB l=0.5u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN7TA} 2760 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 620 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 2640 620 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 2640 380 0 0 {name=l61 lab=d1}
C {sg13g2_pr/rhigh.sym} 2500 540 3 0 {name=RS7 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {degeneration as RS6. The tails also set
the correction range of about +-10 uA} 2400 690 0 0 0.2 0.2 {}
C {lab_wire.sym} 2760 250 0 0 {name=l62 lab=xc}
C {sg13g2_pr/cap_cmim.sym} 2820 280 0 0 {name=CX model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
T {keeps the clock
coupled back through
RI off the mirror} 2840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2940 250 3 0 {name=RI w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {into the bias node, which
only moves x - y by I RF,
so the bias loop does not
fight it} 2960 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2970 250 0 1 {name=l63 lab=x}
T {loop bias} 3140 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3200 160 0 0 {name=RBI w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {about 2 uA. The loop runs
while en is low so the reset
holds the integrator at
balance} 3240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 620 0 0 {name=MN8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gates on nb (here and
in the tails) keep its time
constant near 10 ns at
power-up} 3240 660 0 0 0.2 0.2 {}
C {lab_wire.sym} 3200 400 0 0 {name=l64 lab=nb}
C {lab_wire.sym} -500 -770 0 0 {name=l65 lab=yp}
C {lab_wire.sym} -500 -430 0 0 {name=l66 lab=yn}
C {lab_wire.sym} 220 -770 0 0 {name=l67 lab=zp}
C {lab_wire.sym} 220 -430 0 0 {name=l68 lab=zn}
C {lab_wire.sym} -1290 300 0 0 {name=l69 lab=edl}
C {lab_wire.sym} -1060 460 0 0 {name=l70 lab=pu}
C {lab_wire.sym} -1140 360 0 0 {name=l71 lab=ens}
C {lab_wire.sym} -500 210 0 0 {name=l72 lab=eil}
C {lab_wire.sym} 1090 540 0 0 {name=l73 lab=s6a}
C {lab_wire.sym} 1300 540 0 0 {name=l74 lab=s6b}
C {lab_wire.sym} 2390 540 0 0 {name=l75 lab=s7a}
C {lab_wire.sym} 2600 540 0 0 {name=l76 lab=s7b}
C {lab_wire.sym} 2320 280 0 0 {name=l77 lab=d2}
C {lab_wire.sym} 1660 400 0 0 {name=l78 lab=ci}
N -1360 -730 -1360 -700 {}
N -1360 -500 -1360 -470 {}
N -1360 -1000 -1360 -730 {}
N -1360 -470 -1360 -200 {}
N -1360 -670 -1360 -600 {}
N -1360 -600 -1360 -530 {}
N -1400 -700 -1400 -600 {}
N -1400 -600 -1400 -500 {}
N -1480 -600 -1400 -600 {}
N -1360 -600 -1300 -600 {}
N -1000 -600 -900 -600 {}
N -900 -600 -810 -600 {}
N -900 -540 -900 -200 {}
N -750 -600 -660 -600 {}
N -660 -600 -540 -600 {}
N -660 -600 -660 -540 {}
N -500 -850 -500 -820 {}
N -500 -380 -500 -350 {}
N -500 -1000 -500 -850 {}
N -500 -790 -500 -770 {}
N -500 -770 -500 -750 {}
N -500 -690 -500 -600 {}
N -500 -600 -500 -510 {}
N -500 -450 -500 -430 {}
N -500 -430 -500 -410 {}
N -500 -350 -500 -200 {}
N -540 -720 -540 -600 {}
N -540 -600 -540 -480 {}
N -660 -730 -660 -600 {}
N -660 -960 -660 -790 {}
N -660 -960 -160 -960 {}
N -160 -960 -160 -600 {}
N -500 -600 -300 -600 {}
N -300 -600 -160 -600 {}
N -160 -600 -60 -600 {}
N -60 -600 180 -600 {}
N -60 -380 -60 -350 {}
N -60 -600 -60 -410 {}
N -60 -350 -60 -200 {}
N 220 -850 220 -820 {}
N 220 -380 220 -350 {}
N 220 -1000 220 -850 {}
N 220 -790 220 -770 {}
N 220 -770 220 -750 {}
N 220 -690 220 -600 {}
N 220 -600 220 -510 {}
N 220 -450 220 -430 {}
N 220 -430 220 -410 {}
N 220 -350 220 -200 {}
N 180 -720 180 -600 {}
N 180 -600 180 -480 {}
N 220 -600 440 -600 {}
N 440 -600 580 -600 {}
N 620 -730 620 -700 {}
N 620 -500 620 -470 {}
N 620 -1000 620 -730 {}
N 620 -470 620 -200 {}
N 620 -670 620 -600 {}
N 620 -600 620 -530 {}
N 580 -700 580 -600 {}
N 580 -600 580 -500 {}
N 620 -600 860 -600 {}
N 860 -600 960 -600 {}
N 960 -600 1020 -600 {}
N 1060 -730 1060 -700 {}
N 1060 -500 1060 -470 {}
N 1060 -1000 1060 -730 {}
N 1060 -470 1060 -200 {}
N 1060 -670 1060 -600 {}
N 1060 -600 1060 -530 {}
N 1020 -700 1020 -600 {}
N 1020 -600 1020 -500 {}
N 960 -920 960 -600 {}
N 960 -920 1220 -920 {}
N 1220 -920 1400 -920 {}
N 1220 -860 1400 -860 {}
N 1400 -860 1500 -860 {}
N 1500 -860 1580 -860 {}
N 1060 -600 1300 -600 {}
N 1300 -600 1500 -600 {}
N 1500 -600 1500 -340 {}
N 1500 -340 1580 -340 {}
N 1620 -950 1620 -920 {}
N 1620 -800 1620 -770 {}
N 1620 -430 1620 -400 {}
N 1620 -280 1620 -250 {}
N 1620 -1000 1620 -950 {}
N 1620 -770 1620 -720 {}
N 1620 -890 1620 -860 {}
N 1620 -860 1620 -830 {}
N 1580 -920 1580 -860 {}
N 1580 -860 1580 -800 {}
N 1620 -480 1620 -430 {}
N 1620 -250 1620 -200 {}
N 1620 -370 1620 -340 {}
N 1620 -340 1620 -310 {}
N 1580 -400 1580 -340 {}
N 1580 -340 1580 -280 {}
N 1540 -720 1620 -720 {}
N 1620 -720 2080 -720 {}
N 2080 -720 2720 -720 {}
N 2720 -720 3180 -720 {}
N 3180 -720 3240 -720 {}
N 1540 -480 1620 -480 {}
N 1620 -480 2080 -480 {}
N 2080 -480 2720 -480 {}
N 2720 -480 3180 -480 {}
N 3180 -480 3240 -480 {}
N 2080 -950 2080 -920 {}
N 2080 -800 2080 -770 {}
N 2080 -430 2080 -400 {}
N 2080 -280 2080 -250 {}
N 2080 -1000 2080 -950 {}
N 2080 -770 2080 -720 {}
N 2080 -890 2080 -860 {}
N 2080 -860 2080 -830 {}
N 2120 -920 2120 -860 {}
N 2120 -860 2120 -800 {}
N 2080 -480 2080 -430 {}
N 2080 -250 2080 -200 {}
N 2080 -370 2080 -340 {}
N 2080 -340 2080 -310 {}
N 2120 -400 2120 -340 {}
N 2120 -340 2120 -280 {}
N 1620 -860 1760 -860 {}
N 1760 -860 1900 -860 {}
N 1900 -860 2080 -860 {}
N 1620 -340 1760 -340 {}
N 1760 -340 1940 -340 {}
N 1940 -340 2080 -340 {}
N 1900 -860 1900 -640 {}
N 1900 -640 2180 -640 {}
N 2180 -640 2680 -640 {}
N 2680 -800 2680 -640 {}
N 2180 -640 2180 -340 {}
N 2120 -340 2180 -340 {}
N 1940 -560 1940 -340 {}
N 1940 -560 2220 -560 {}
N 2220 -560 2680 -560 {}
N 2680 -560 2680 -400 {}
N 2220 -860 2220 -560 {}
N 2120 -860 2220 -860 {}
N 2720 -950 2720 -920 {}
N 2720 -800 2720 -770 {}
N 2720 -430 2720 -400 {}
N 2720 -280 2720 -250 {}
N 2720 -1000 2720 -950 {}
N 2720 -770 2720 -720 {}
N 2720 -890 2720 -860 {}
N 2720 -860 2720 -830 {}
N 2680 -920 2680 -860 {}
N 2680 -860 2680 -800 {}
N 2720 -480 2720 -430 {}
N 2720 -250 2720 -200 {}
N 2720 -370 2720 -340 {}
N 2720 -340 2720 -310 {}
N 2680 -400 2680 -340 {}
N 2680 -340 2680 -280 {}
N 3180 -950 3180 -920 {}
N 3180 -800 3180 -770 {}
N 3180 -430 3180 -400 {}
N 3180 -280 3180 -250 {}
N 3180 -1000 3180 -950 {}
N 3180 -770 3180 -720 {}
N 3180 -890 3180 -860 {}
N 3180 -860 3180 -830 {}
N 3220 -920 3220 -860 {}
N 3220 -860 3220 -800 {}
N 3180 -480 3180 -430 {}
N 3180 -250 3180 -200 {}
N 3180 -370 3180 -340 {}
N 3180 -340 3180 -310 {}
N 3220 -400 3220 -340 {}
N 3220 -340 3220 -280 {}
N 2720 -860 3000 -860 {}
N 3000 -860 3180 -860 {}
N 2720 -340 3040 -340 {}
N 3040 -340 3180 -340 {}
N 3000 -860 3000 -640 {}
N 3000 -640 3280 -640 {}
N 3280 -640 3560 -640 {}
N 3280 -640 3280 -340 {}
N 3220 -340 3280 -340 {}
N 3040 -560 3040 -340 {}
N 3040 -560 3320 -560 {}
N 3320 -560 3560 -560 {}
N 3320 -860 3320 -560 {}
N 3220 -860 3320 -860 {}
N -1520 -1000 -1360 -1000 {}
N -1360 -1000 -500 -1000 {}
N -500 -1000 220 -1000 {}
N 220 -1000 620 -1000 {}
N 620 -1000 1060 -1000 {}
N 1060 -1000 1620 -1000 {}
N 1620 -1000 2080 -1000 {}
N 2080 -1000 2720 -1000 {}
N 2720 -1000 3180 -1000 {}
N 3180 -1000 3240 -1000 {}
N -1520 -200 -1360 -200 {}
N -1360 -200 -900 -200 {}
N -900 -200 -500 -200 {}
N -500 -200 -60 -200 {}
N -60 -200 220 -200 {}
N 220 -200 620 -200 {}
N 620 -200 1060 -200 {}
N 1060 -200 1620 -200 {}
N 1620 -200 2080 -200 {}
N 2080 -200 2720 -200 {}
N 2720 -200 3180 -200 {}
N 3180 -200 3240 -200 {}
N -1440 0 -1140 0 {}
N -1140 0 -1060 0 {}
N -1060 0 -880 0 {}
N -880 0 -700 0 {}
N -700 0 -340 0 {}
N -340 0 -140 0 {}
N -140 0 1020 0 {}
N 1020 0 1380 0 {}
N 1380 0 2320 0 {}
N 2320 0 2680 0 {}
N 2680 0 3200 0 {}
N 3200 0 3260 0 {}
N -1440 800 -1260 800 {}
N -1260 800 -1140 800 {}
N -1140 800 -1060 800 {}
N -1060 800 -700 800 {}
N -700 800 -480 800 {}
N -480 800 -340 800 {}
N -340 800 -140 800 {}
N -140 800 280 800 {}
N 280 800 480 800 {}
N 480 800 1020 800 {}
N 1020 800 1380 800 {}
N 1380 800 1560 800 {}
N 1560 800 2320 800 {}
N 2320 800 2680 800 {}
N 2680 800 2820 800 {}
N 2820 800 3200 800 {}
N 3200 800 3260 800 {}
N -1320 300 -1290 300 {}
N -1290 300 -1260 300 {}
N -1260 300 -1180 300 {}
N -1260 360 -1260 800 {}
N -1140 90 -1140 120 {}
N -1140 420 -1140 450 {}
N -1180 120 -1180 300 {}
N -1140 0 -1140 90 {}
N -1140 150 -1140 210 {}
N -1140 210 -1140 270 {}
N -1140 330 -1140 360 {}
N -1140 360 -1140 390 {}
N -1140 450 -1140 800 {}
N -1060 0 -1060 30 {}
N -880 90 -880 120 {}
N -1060 90 -1060 120 {}
N -1060 120 -920 120 {}
N -1060 120 -1060 420 {}
N -1060 420 -1060 460 {}
N -1060 460 -1060 500 {}
N -1100 420 -1060 420 {}
N -1060 560 -1060 800 {}
N -880 0 -880 90 {}
N -880 150 -880 210 {}
N -1140 210 -880 210 {}
N -880 210 -800 210 {}
N -800 210 -740 210 {}
N -700 90 -700 120 {}
N -700 300 -700 330 {}
N -700 0 -700 90 {}
N -700 330 -700 800 {}
N -700 150 -700 210 {}
N -700 210 -700 270 {}
N -740 120 -740 210 {}
N -740 210 -740 300 {}
N -700 210 -640 210 {}
N -640 210 -590 210 {}
N -530 210 -500 210 {}
N -500 210 -480 210 {}
N -480 210 -380 210 {}
N -480 270 -480 800 {}
N -340 90 -340 120 {}
N -340 300 -340 330 {}
N -340 0 -340 90 {}
N -340 330 -340 800 {}
N -340 150 -340 210 {}
N -340 210 -340 270 {}
N -380 120 -380 210 {}
N -380 210 -380 300 {}
N -340 210 -260 210 {}
N -260 210 -180 210 {}
N -140 90 -140 120 {}
N -140 300 -140 330 {}
N -140 0 -140 90 {}
N -140 330 -140 800 {}
N -140 150 -140 210 {}
N -140 210 -140 270 {}
N -180 120 -180 210 {}
N -180 210 -180 300 {}
N -140 210 -60 210 {}
N 220 360 280 360 {}
N 280 360 600 360 {}
N 600 360 740 360 {}
N 740 360 880 360 {}
N 880 360 980 360 {}
N 980 360 980 380 {}
N 410 480 480 480 {}
N 480 480 600 480 {}
N 600 480 740 480 {}
N 740 480 880 480 {}
N 880 480 1340 480 {}
N 1340 380 1340 480 {}
N 280 360 280 620 {}
N 480 480 480 620 {}
N 280 680 280 800 {}
N 480 680 480 800 {}
N 600 360 600 390 {}
N 600 450 600 480 {}
N 740 360 740 390 {}
N 740 450 740 480 {}
N 1020 90 1020 120 {}
N 1020 620 1020 650 {}
N 1380 90 1380 120 {}
N 1380 620 1380 650 {}
N 1020 0 1020 90 {}
N 1020 650 1020 800 {}
N 1020 410 1020 540 {}
N 1020 540 1020 590 {}
N 1380 0 1380 90 {}
N 1380 650 1380 800 {}
N 1380 410 1380 540 {}
N 1380 540 1380 590 {}
N 1020 150 1020 200 {}
N 1020 200 1020 280 {}
N 1020 280 1020 350 {}
N 1380 150 1380 250 {}
N 1380 250 1380 350 {}
N 980 120 980 200 {}
N 980 200 1020 200 {}
N 1020 200 1340 200 {}
N 1340 120 1340 200 {}
N 1020 280 1060 280 {}
N 1020 540 1090 540 {}
N 1090 540 1170 540 {}
N 1230 540 1300 540 {}
N 1300 540 1380 540 {}
N 1380 250 1470 250 {}
N 1470 250 1560 250 {}
N 1560 250 1780 250 {}
N 1780 250 1980 250 {}
N 1980 250 2240 250 {}
N 1560 310 1560 400 {}
N 1560 400 1660 400 {}
N 1660 400 1780 400 {}
N 1780 400 1980 400 {}
N 1560 460 1560 800 {}
N 1780 250 1780 280 {}
N 1980 250 1980 280 {}
N 1780 340 1780 370 {}
N 1780 370 1880 370 {}
N 1880 370 1980 370 {}
N 1980 340 1980 370 {}
N 1780 400 1780 430 {}
N 1980 400 1980 430 {}
N 1780 490 1780 520 {}
N 1780 520 1880 520 {}
N 1880 520 1980 520 {}
N 1980 490 1980 520 {}
N 2320 90 2320 120 {}
N 2320 620 2320 650 {}
N 2680 90 2680 120 {}
N 2680 620 2680 650 {}
N 2240 250 2240 380 {}
N 2240 380 2280 380 {}
N 2320 0 2320 90 {}
N 2320 650 2320 800 {}
N 2320 410 2320 540 {}
N 2320 540 2320 590 {}
N 2680 0 2680 90 {}
N 2680 650 2680 800 {}
N 2680 410 2680 540 {}
N 2680 540 2680 590 {}
N 2320 150 2320 200 {}
N 2320 200 2320 280 {}
N 2320 280 2320 350 {}
N 2680 150 2680 250 {}
N 2680 250 2680 350 {}
N 2280 120 2280 200 {}
N 2280 200 2320 200 {}
N 2320 200 2640 200 {}
N 2640 120 2640 200 {}
N 2320 540 2390 540 {}
N 2390 540 2470 540 {}
N 2530 540 2600 540 {}
N 2600 540 2680 540 {}
N 2680 250 2760 250 {}
N 2760 250 2820 250 {}
N 2820 250 2910 250 {}
N 2820 310 2820 800 {}
N 3200 0 3200 130 {}
N 3200 620 3200 650 {}
N 3200 190 3200 400 {}
N 3200 400 3200 540 {}
N 3200 540 3200 590 {}
N 3200 650 3200 800 {}
N 3160 540 3160 620 {}
N 3160 540 3200 540 {}
