v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank capacitance} 0 -900 0 0 0.3 0.3 {}
T {cross-coupled pair} 900 -900 0 0 0.3 0.3 {}
T {tail: base plus 6-bit trim, gated by en_q} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -1000 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -970 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -940 0 0 {name=p3 lab=tp}
C {iopin.sym} -200 -910 0 0 {name=p4 lab=tn}
C {ipin.sym} -200 -880 0 0 {name=p5 lab=vtune}
C {ipin.sym} -200 -850 0 0 {name=p6 lab=q0}
C {ipin.sym} -200 -820 0 0 {name=p7 lab=q1}
C {ipin.sym} -200 -790 0 0 {name=p8 lab=q2}
C {ipin.sym} -200 -760 0 0 {name=p9 lab=q3}
C {ipin.sym} -200 -730 0 0 {name=p10 lab=q4}
C {ipin.sym} -200 -700 0 0 {name=p11 lab=q5}
C {ipin.sym} -200 -670 0 0 {name=p12 lab=en_q}
C {ipin.sym} -200 -640 0 0 {name=p13 lab=ib_q}
C {sg13g2_pr/cap_cmim.sym} 100 -760 0 0 {name=Cp model=cap_cmim w=29.5e-6 l=29.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -790 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 100 -730 0 0 {name=l2 lab=vss}
T {1.3 pf fixed part} 120 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -760 0 0 {name=Cn model=cap_cmim w=29.5e-6 l=29.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -790 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 300 -730 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -760 0 0 {name=Mvarp l=1u w=100u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -790 0 1 {name=l5 lab=vtune}
C {lab_pin.sym} 480 -760 0 0 {name=l6 lab=tp}
C {lab_pin.sym} 520 -730 0 1 {name=l7 lab=vtune}
C {lab_pin.sym} 520 -760 0 1 {name=l8 lab=vtune}
T {accumulation varactor, 0.3 to 1.2 pf} 540 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -760 0 0 {name=Mvarn l=1u w=100u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -790 0 1 {name=l9 lab=vtune}
C {lab_pin.sym} 680 -760 0 0 {name=l10 lab=tn}
C {lab_pin.sym} 720 -730 0 1 {name=l11 lab=vtune}
C {lab_pin.sym} 720 -760 0 1 {name=l12 lab=vtune}
C {sg13g2_pr/cap_cpara.sym} 100 -560 0 0 {name=Cwp model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 100 -590 0 0 {name=l13 lab=tp}
C {lab_pin.sym} 100 -530 0 0 {name=l14 lab=vss}
T {tank wiring to comparator and switch} 120 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -560 0 0 {name=Cwn model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 -590 0 0 {name=l15 lab=tn}
C {lab_pin.sym} 300 -530 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -760 0 0 {name=Mcrossp l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -790 0 1 {name=l17 lab=tp}
C {lab_pin.sym} 980 -760 0 0 {name=l18 lab=tn}
C {lab_pin.sym} 1020 -730 0 1 {name=l19 lab=ts}
C {lab_pin.sym} 1020 -760 0 1 {name=l20 lab=vss}
T {small, keeps tank parasitics low} 1040 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -760 0 0 {name=Mcrossn l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -790 0 1 {name=l21 lab=tn}
C {lab_pin.sym} 1180 -760 0 0 {name=l22 lab=tp}
C {lab_pin.sym} 1220 -730 0 1 {name=l23 lab=ts}
C {lab_pin.sym} 1220 -760 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -560 0 0 {name=Menable l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -590 0 1 {name=l25 lab=ts}
C {lab_pin.sym} 1080 -560 0 0 {name=l26 lab=en_q}
C {lab_pin.sym} 1120 -530 0 1 {name=l27 lab=tb}
C {lab_pin.sym} 1120 -560 0 1 {name=l28 lab=vss}
T {steers the tail onto the pair} 1140 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -260 0 0 {name=Mdiode l=1u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -290 0 1 {name=l29 lab=ib_q}
C {lab_pin.sym} 80 -260 0 0 {name=l30 lab=ib_q}
C {lab_pin.sym} 120 -230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 -260 0 1 {name=l32 lab=vss}
T {20 ua in; 1 um long, 1.25 um fingers} 140 -270 0 0 0.2 0.2 {}
T {layout: diode fingers amid the base, common centroid, dummies at the row ends} 0 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=Mbase l=1u w=37.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l33 lab=tb}
C {lab_pin.sym} 280 -260 0 0 {name=l34 lab=ib_q}
C {lab_pin.sym} 320 -230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 -260 0 1 {name=l36 lab=vss}
T {300 ua base; code 5 for q 44 at ff hot} 340 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -260 0 0 {name=Mswitch0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=l37 lab=tb}
C {lab_pin.sym} 480 -260 0 0 {name=l38 lab=q0}
C {lab_pin.sym} 520 -230 0 1 {name=l39 lab=t0}
C {lab_pin.sym} 520 -260 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=Mtrim0 l=1u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l41 lab=t0}
C {lab_pin.sym} 480 -100 0 0 {name=l42 lab=ib_q}
C {lab_pin.sym} 520 -70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l44 lab=vss}
T {10 ua lsb} 540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=Mswitch1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=l45 lab=tb}
C {lab_pin.sym} 680 -260 0 0 {name=l46 lab=q1}
C {lab_pin.sym} 720 -230 0 1 {name=l47 lab=t1}
C {lab_pin.sym} 720 -260 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=Mtrim1 l=1u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l49 lab=t1}
C {lab_pin.sym} 680 -100 0 0 {name=l50 lab=ib_q}
C {lab_pin.sym} 720 -70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 -100 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -260 0 0 {name=Mswitch2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l53 lab=tb}
C {lab_pin.sym} 880 -260 0 0 {name=l54 lab=q2}
C {lab_pin.sym} 920 -230 0 1 {name=l55 lab=t2}
C {lab_pin.sym} 920 -260 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=Mtrim2 l=1u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l57 lab=t2}
C {lab_pin.sym} 880 -100 0 0 {name=l58 lab=ib_q}
C {lab_pin.sym} 920 -70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -260 0 0 {name=Mswitch3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -290 0 1 {name=l61 lab=tb}
C {lab_pin.sym} 1080 -260 0 0 {name=l62 lab=q3}
C {lab_pin.sym} 1120 -230 0 1 {name=l63 lab=t3}
C {lab_pin.sym} 1120 -260 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=Mtrim3 l=1u w=10u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l65 lab=t3}
C {lab_pin.sym} 1080 -100 0 0 {name=l66 lab=ib_q}
C {lab_pin.sym} 1120 -70 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1120 -100 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -260 0 0 {name=Mswitch4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -290 0 1 {name=l69 lab=tb}
C {lab_pin.sym} 1280 -260 0 0 {name=l70 lab=q4}
C {lab_pin.sym} 1320 -230 0 1 {name=l71 lab=t4}
C {lab_pin.sym} 1320 -260 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=Mtrim4 l=1u w=20u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l73 lab=t4}
C {lab_pin.sym} 1280 -100 0 0 {name=l74 lab=ib_q}
C {lab_pin.sym} 1320 -70 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -260 0 0 {name=Mswitch5 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l77 lab=tb}
C {lab_pin.sym} 1480 -260 0 0 {name=l78 lab=q5}
C {lab_pin.sym} 1520 -230 0 1 {name=l79 lab=t5}
C {lab_pin.sym} 1520 -260 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=Mtrim5 l=1u w=40u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l81 lab=t5}
C {lab_pin.sym} 1480 -100 0 0 {name=l82 lab=ib_q}
C {lab_pin.sym} 1520 -70 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=l84 lab=vss}
T {320 ua msb} 1540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -560 0 0 {name=Mdump l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -590 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1380 -560 0 0 {name=l86 lab=en_q_b}
C {lab_pin.sym} 1420 -530 0 1 {name=l87 lab=tb}
C {lab_pin.sym} 1420 -560 0 1 {name=l88 lab=vss}
T {tail to vdd while en_q is low: tb and the mirror gate stay put} 1440 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -620 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -650 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1680 -620 0 0 {name=l90 lab=en_q}
C {lab_pin.sym} 1720 -590 0 1 {name=l91 lab=en_q_b}
C {lab_pin.sym} 1720 -620 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l93 lab=en_q_b}
C {lab_pin.sym} 1680 -500 0 0 {name=l94 lab=en_q}
C {lab_pin.sym} 1720 -470 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1720 -500 0 1 {name=l96 lab=vss}
