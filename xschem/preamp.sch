v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -800 -510 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -800 -480 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -800 -450 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -800 -420 0 0 {name=p7 lab=ib_cmp}
C {devices/opin.sym} -800 -390 0 0 {name=p8 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=M1 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 170 0 0 {name=l1 lab=ib_cmp}
C {devices/lab_pin.sym} -620 200 0 0 {name=l2 lab=ib_cmp}
C {devices/lab_pin.sym} -580 230 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -580 200 0 0 {name=l4 lab=vss}
T {mirror unit, 50 ua} -560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=M2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 0 {name=l5 lab=running_n}
C {devices/lab_pin.sym} -420 200 0 0 {name=l6 lab=ib_cmp}
C {devices/lab_pin.sym} -380 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 200 0 0 {name=l8 lab=vss}
T {low while ib_cmp flows} -360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 50 0 0 {name=M3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 20 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -420 50 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -380 80 0 0 {name=l11 lab=running_n}
C {devices/lab_pin.sym} -380 50 0 0 {name=l12 lab=vdd}
T {weak long pull-up} -360 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 50 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 20 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -220 50 0 0 {name=l14 lab=running_n}
C {devices/lab_pin.sym} -180 80 0 0 {name=l15 lab=running}
C {devices/lab_pin.sym} -180 50 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 0 {name=l17 lab=running}
C {devices/lab_pin.sym} -220 200 0 0 {name=l18 lab=running_n}
C {devices/lab_pin.sym} -180 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -180 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=running_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
T {tails off in power-down} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R1 w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l26 lab=swing_reference}
C {sg13g2_pr/rppd.sym} 200 50 0 0 {name=R2 w=0.5e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 20 0 0 {name=l27 lab=swing_reference}
C {devices/lab_pin.sym} 200 80 0 0 {name=l28 lab=divider_foot}
T {swing target 0.36 vdd} 220 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l29 lab=divider_foot}
C {devices/lab_pin.sym} 160 200 0 0 {name=l30 lab=running}
C {devices/lab_pin.sym} 200 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 200 200 0 0 {name=l32 lab=vss}
T {divider off in power-down} 220 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R3 w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l34 lab=replica}
T {eight latch loads} 420 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 50 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 20 0 0 {name=l35 lab=replica}
C {devices/lab_pin.sym} 360 50 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 400 80 0 0 {name=l37 lab=replica_tail}
C {devices/lab_pin.sym} 400 50 0 0 {name=l38 lab=vss}
T {on data device, 1/8} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=M9 l=0.3u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l39 lab=replica_tail}
C {devices/lab_pin.sym} 360 200 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 400 230 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 400 200 0 0 {name=l42 lab=vss}
T {latch tail, 1/8} 420 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M10 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l43 lab=ota_tail}
C {devices/lab_pin.sym} 680 200 0 0 {name=l44 lab=ib_cmp}
C {devices/lab_pin.sym} 720 230 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 720 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=M11 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 0 {name=l47 lab=ota_mirror}
C {devices/lab_pin.sym} 580 50 0 0 {name=l48 lab=replica}
C {devices/lab_pin.sym} 620 80 0 0 {name=l49 lab=ota_tail}
C {devices/lab_pin.sym} 620 50 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=M12 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 0 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 780 50 0 0 {name=l52 lab=swing_reference}
C {devices/lab_pin.sym} 820 80 0 0 {name=l53 lab=ota_tail}
C {devices/lab_pin.sym} 820 50 0 0 {name=l54 lab=vss}
T {vbn rises while replica is high} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M13 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l55 lab=ota_supply}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l56 lab=ota_mirror}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l57 lab=ota_mirror}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M14 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l59 lab=ota_supply}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l60 lab=ota_mirror}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 50 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l64 lab=vss}
T {dominant pole of the swing loop} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -900 0 0 {name=R4 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 -930 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -600 -870 0 0 {name=l66 lab=first_n}
C {sg13g2_pr/rppd.sym} -400 -900 0 0 {name=R5 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -930 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} -400 -870 0 0 {name=l68 lab=first_p}
T {0.8 ma, 0.35 v drop at balance} -580 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -750 0 0 {name=M15 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -780 0 0 {name=l69 lab=first_n}
C {devices/lab_pin.sym} -640 -750 0 0 {name=l70 lab=inp}
C {devices/lab_pin.sym} -600 -720 0 0 {name=l71 lab=first_tail}
C {devices/lab_pin.sym} -600 -750 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -750 0 0 {name=M16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -400 -780 0 0 {name=l73 lab=first_p}
C {devices/lab_pin.sym} -440 -750 0 0 {name=l74 lab=inn}
C {devices/lab_pin.sym} -400 -720 0 0 {name=l75 lab=first_tail}
C {devices/lab_pin.sym} -400 -750 0 0 {name=l76 lab=vss}
T {about 25 ff on the tank} -380 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -600 0 0 {name=M17 l=0.3u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -500 -630 0 0 {name=l77 lab=first_tail}
C {devices/lab_pin.sym} -540 -600 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} -500 -570 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} -500 -600 0 0 {name=l80 lab=vss}
T {4/3 of a latch tail} -480 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -900 0 0 {name=R10 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -930 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 600 -870 0 0 {name=l114 lab=outn}
C {sg13g2_pr/rppd.sym} 800 -900 0 0 {name=R11 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -930 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 800 -870 0 0 {name=l116 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -750 0 0 {name=M24 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -780 0 0 {name=l117 lab=outn}
C {devices/lab_pin.sym} 560 -750 0 0 {name=l118 lab=first_p}
C {devices/lab_pin.sym} 600 -720 0 0 {name=l119 lab=second_tail}
C {devices/lab_pin.sym} 600 -750 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -750 0 0 {name=M25 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -780 0 0 {name=l121 lab=outp}
C {devices/lab_pin.sym} 760 -750 0 0 {name=l122 lab=first_n}
C {devices/lab_pin.sym} 800 -720 0 0 {name=l123 lab=second_tail}
C {devices/lab_pin.sym} 800 -750 0 0 {name=l124 lab=vss}
T {0.6 ma; cm about 0.85 v into l1, or l1 keeps its last decision} 820 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -600 0 0 {name=M26 l=0.3u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -630 0 0 {name=l125 lab=second_tail}
C {devices/lab_pin.sym} 660 -600 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 700 -570 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M27 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l130 lab=running_n}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l131 lab=ota_supply}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l132 lab=vdd}
T {ota header, no path in power-down} 440 -240 0 0 0.2 0.2 {}
