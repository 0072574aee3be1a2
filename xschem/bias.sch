v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable} 0 -1000 0 0 0.3 0.3 {}
T {constant-gm core} 300 -1000 0 0 0.3 0.3 {}
T {start-up} 1100 -1000 0 0 0.3 0.3 {}
T {mirror outputs} 0 -560 0 0 0.3 0.3 {}
T {gate common mode} 1500 -560 0 0 0.3 0.3 {}
T {peak current reference} 0 -160 0 0 0.3 0.3 {}
T {bias_ok detector} 1100 -160 0 0 0.3 0.3 {}
C {ipin.sym} -200 -1100 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -1070 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -1040 0 0 {name=p3 lab=en}
C {opin.sym} -100 -1100 0 0 {name=p4 lab=bias_ok}
C {opin.sym} -100 -1070 0 0 {name=p5 lab=vcm}
C {opin.sym} -100 -1040 0 0 {name=p6 lab=ib_gm}
C {opin.sym} -100 -1010 0 0 {name=p7 lab=ib_q}
C {opin.sym} -100 -980 0 0 {name=p8 lab=ib_cmp}
C {opin.sym} -100 -950 0 0 {name=p9 lab=ib_clk}
C {opin.sym} -100 -920 0 0 {name=p10 lab=ib_dac}
C {opin.sym} -100 -890 0 0 {name=p11 lab=ib_ipk}
C {opin.sym} -100 -860 0 0 {name=p12 lab=ib_sw}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -900 0 0 {name=MIp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -930 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -900 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 -870 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} 120 -900 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -780 0 0 {name=MIn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -810 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 80 -780 0 0 {name=l6 lab=en}
C {lab_pin.sym} 120 -750 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -780 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=MP1 l=0.5u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -900 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 420 -870 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 420 -900 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=MP2 l=0.5u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -930 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -900 0 0 {name=l14 lab=n2}
C {lab_pin.sym} 620 -870 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 620 -900 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -760 0 0 {name=MM1 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -790 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 380 -760 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 420 -730 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 -760 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -760 0 0 {name=MM2 l=0.5u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -790 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 580 -760 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 620 -730 0 1 {name=l23 lab=r1}
C {lab_pin.sym} 620 -760 0 1 {name=l24 lab=vss}
T {four times m1, sets gm to 1/r} 640 -790 0 0 0.2 0.2 {}
T {eight units of the first core at the outputs' length and density: its vt mismatch moves every output and falls as 1/sqrt(area), 7% to 3% at ss -20 c} 300 -960 0 0 0.2 0.2 {}
T {40 fingers, 5.2 ua each at typical, as every output} 420 -880 0 0 0.2 0.2 {}
T {8 fingers of 2 um, the first core's m1 each} 440 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -660 0 0 {name=R1a w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -690 0 0 {name=l25 lab=r1}
C {lab_pin.sym} 700 -630 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 740 -660 0 0 {name=R1b w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -690 0 0 {name=l200 lab=r1}
C {lab_pin.sym} 740 -630 0 0 {name=l201 lab=vss}
C {sg13g2_pr/rppd.sym} 780 -660 0 0 {name=R1c w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -690 0 0 {name=l202 lab=r1}
C {lab_pin.sym} 780 -630 0 0 {name=l203 lab=vss}
C {sg13g2_pr/rppd.sym} 820 -660 0 0 {name=R1d w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -690 0 0 {name=l204 lab=r1}
C {lab_pin.sym} 820 -630 0 0 {name=l205 lab=vss}
C {sg13g2_pr/rppd.sym} 860 -660 0 0 {name=R1e w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -690 0 0 {name=l206 lab=r1}
C {lab_pin.sym} 860 -630 0 0 {name=l207 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -660 0 0 {name=R1f w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -690 0 0 {name=l208 lab=r1}
C {lab_pin.sym} 900 -630 0 0 {name=l209 lab=vss}
C {sg13g2_pr/rppd.sym} 940 -660 0 0 {name=R1g w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -690 0 0 {name=l210 lab=r1}
C {lab_pin.sym} 940 -630 0 0 {name=l211 lab=vss}
C {sg13g2_pr/rppd.sym} 980 -660 0 0 {name=R1h w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -690 0 0 {name=l212 lab=r1}
C {lab_pin.sym} 980 -630 0 0 {name=l213 lab=vss}
T {eight strips, 26 ua each at typical: one strip's current is the unit reference} 700 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -900 0 0 {name=MPoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -930 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 780 -900 0 0 {name=l28 lab=en}
C {lab_pin.sym} 820 -870 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 820 -900 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -760 0 0 {name=MNoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -790 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 780 -760 0 0 {name=l32 lab=en_b}
C {lab_pin.sym} 820 -730 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 820 -760 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -900 0 0 {name=MPs l=40e-6 w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -930 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1080 -900 0 0 {name=l36 lab=n1}
C {lab_pin.sym} 1120 -870 0 1 {name=l37 lab=s_top}
C {lab_pin.sym} 1120 -900 0 1 {name=l38 lab=vdd}
T {weak pull-up, under 0.2% after start} 1140 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 -800 0 0 {name=Rs w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -830 0 0 {name=l39 lab=s_top}
C {lab_pin.sym} 1120 -770 0 0 {name=l40 lab=s}
T {senses start-up leg current} 1140 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -680 0 0 {name=MNsd l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -710 0 1 {name=l41 lab=s}
C {lab_pin.sym} 1080 -680 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 1120 -650 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1120 -680 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1250 -680 0 0 {name=Cs model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -710 0 0 {name=l45 lab=s}
C {lab_pin.sym} 1250 -650 0 0 {name=l46 lab=vss}
T {holds precharge against enable kick} 1270 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -900 0 0 {name=MPspre l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1280 -900 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1320 -870 0 1 {name=l49 lab=s}
C {lab_pin.sym} 1320 -900 0 1 {name=l50 lab=vdd}
T {precharged high in power-down} 1340 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -900 0 0 {name=MNinj l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -930 0 1 {name=l51 lab=n2}
C {lab_pin.sym} 1480 -900 0 0 {name=l52 lab=s}
C {lab_pin.sym} 1520 -870 0 1 {name=l53 lab=inj}
C {lab_pin.sym} 1520 -900 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -780 0 0 {name=MNinjen l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -810 0 1 {name=l55 lab=inj}
C {lab_pin.sym} 1480 -780 0 0 {name=l56 lab=en}
C {lab_pin.sym} 1520 -750 0 1 {name=l57 lab=inj2}
C {lab_pin.sym} 1520 -780 0 1 {name=l58 lab=vss}
T {no injection path in power-down} 1540 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 -680 0 0 {name=Rinj w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -710 0 0 {name=l59 lab=inj2}
C {lab_pin.sym} 1520 -650 0 0 {name=l60 lab=n1}
T {limits injection} 1540 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -460 0 0 {name=MPgm l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -490 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 80 -460 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 120 -430 0 1 {name=l63 lab=ib_gm}
C {lab_pin.sym} 120 -460 0 1 {name=l64 lab=vdd}
T {25 ua} 140 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -460 0 0 {name=MPq l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -490 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 280 -460 0 0 {name=l66 lab=n2}
C {lab_pin.sym} 320 -430 0 1 {name=l67 lab=ib_q}
C {lab_pin.sym} 320 -460 0 1 {name=l68 lab=vdd}
T {20 ua} 340 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -460 0 0 {name=MPcmp l=0.5u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -490 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 480 -460 0 0 {name=l70 lab=n2}
C {lab_pin.sym} 520 -430 0 1 {name=l71 lab=ib_cmp}
C {lab_pin.sym} 520 -460 0 1 {name=l72 lab=vdd}
T {50 ua} 540 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 0 {name=MPclk l=0.5u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -490 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 680 -460 0 0 {name=l74 lab=n2}
C {lab_pin.sym} 720 -430 0 1 {name=l75 lab=ib_clk}
C {lab_pin.sym} 720 -460 0 1 {name=l76 lab=vdd}
T {50 ua} 740 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=MPdac l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -490 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 880 -460 0 0 {name=l78 lab=n2}
C {lab_pin.sym} 920 -430 0 1 {name=l79 lab=ib_dac}
C {lab_pin.sym} 920 -460 0 1 {name=l80 lab=vdd}
T {20 ua} 940 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -460 0 0 {name=MPsw l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -490 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1080 -460 0 0 {name=l82 lab=n2}
C {lab_pin.sym} 1120 -430 0 1 {name=l83 lab=ib_sw}
C {lab_pin.sym} 1120 -460 0 1 {name=l84 lab=vdd}
T {20 ua} 1140 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -460 0 0 {name=MPv l=0.5u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -490 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 -460 0 0 {name=l86 lab=n2}
C {lab_pin.sym} 1520 -430 0 1 {name=l87 lab=vcm}
C {lab_pin.sym} 1520 -460 0 1 {name=l88 lab=vdd}
T {100 ua, charges input caps fast} 1540 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 -360 0 0 {name=Rv w=1e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -390 0 0 {name=l89 lab=vcm}
C {lab_pin.sym} 1520 -330 0 0 {name=l90 lab=v1}
T {tail headroom plus degeneration drop} 1540 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -260 0 0 {name=MMv l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l91 lab=v1}
C {lab_pin.sym} 1480 -260 0 0 {name=l92 lab=v1}
C {lab_pin.sym} 1520 -230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1520 -260 0 1 {name=l94 lab=vss}
T {input pair replica, same density} 1540 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -360 0 0 {name=MNvoff l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -390 0 1 {name=l95 lab=vcm}
C {lab_pin.sym} 1680 -360 0 0 {name=l96 lab=en_b}
C {lab_pin.sym} 1720 -330 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1720 -360 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPa l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 80 -60 0 0 {name=l100 lab=n2}
C {lab_pin.sym} 120 -30 0 1 {name=l101 lab=x}
C {lab_pin.sym} 120 -60 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MMa l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l103 lab=x}
C {lab_pin.sym} 80 80 0 0 {name=l104 lab=y}
C {lab_pin.sym} 120 110 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 120 80 0 1 {name=l106 lab=vss}
T {long, its vgs goes over rppd} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MMb l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l107 lab=z}
C {lab_pin.sym} 280 80 0 0 {name=l108 lab=x}
C {lab_pin.sym} 320 110 0 1 {name=l109 lab=y}
C {lab_pin.sym} 320 80 0 1 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=Ripk w=0.5e-6 l=111e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l111 lab=y}
C {lab_pin.sym} 320 230 0 0 {name=l112 lab=vss}
T {10 ua, goes as 1/r} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=MPz l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 480 -60 0 0 {name=l114 lab=z}
C {lab_pin.sym} 520 -30 0 1 {name=l115 lab=z}
C {lab_pin.sym} 520 -60 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=MPipk l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 680 -60 0 0 {name=l118 lab=z}
C {lab_pin.sym} 720 -30 0 1 {name=l119 lab=ib_ipk}
C {lab_pin.sym} 720 -60 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=MNxoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 50 0 1 {name=l121 lab=x}
C {lab_pin.sym} 480 80 0 0 {name=l122 lab=en_b}
C {lab_pin.sym} 520 110 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 520 80 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=MPzoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 880 -60 0 0 {name=l126 lab=en}
C {lab_pin.sym} 920 -30 0 1 {name=l127 lab=z}
C {lab_pin.sym} 920 -60 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MPd l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1080 -60 0 0 {name=l130 lab=n2}
C {lab_pin.sym} 1120 -30 0 1 {name=l131 lab=d}
C {lab_pin.sym} 1120 -60 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=MMx l=0.5u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l133 lab=d}
C {lab_pin.sym} 1080 80 0 0 {name=l134 lab=n1}
C {lab_pin.sym} 1120 110 0 1 {name=l135 lab=rx}
C {lab_pin.sym} 1120 80 0 1 {name=l136 lab=vss}
T {2.8 times one 2 um finger of mm1, trips at 70%} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 200 0 0 {name=Rx w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 170 0 0 {name=l137 lab=rx}
C {lab_pin.sym} 1120 230 0 0 {name=l138 lab=vss}
T {copy of one r1 strip} 1140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 80 0 0 {name=MNdoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 50 0 1 {name=l139 lab=d}
C {lab_pin.sym} 1280 80 0 0 {name=l140 lab=en_b}
C {lab_pin.sym} 1320 110 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1320 80 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MO1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1480 -60 0 0 {name=l144 lab=d}
C {lab_pin.sym} 1520 -30 0 1 {name=l145 lab=db}
C {lab_pin.sym} 1520 -60 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=MO1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 50 0 1 {name=l147 lab=db}
C {lab_pin.sym} 1480 80 0 0 {name=l148 lab=d}
C {lab_pin.sym} 1520 110 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1520 80 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -60 0 0 {name=MO2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1680 -60 0 0 {name=l152 lab=db}
C {lab_pin.sym} 1720 -30 0 1 {name=l153 lab=bias_ok}
C {lab_pin.sym} 1720 -60 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 80 0 0 {name=MO2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 50 0 1 {name=l155 lab=bias_ok}
C {lab_pin.sym} 1680 80 0 0 {name=l156 lab=db}
C {lab_pin.sym} 1720 110 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1720 80 0 1 {name=l158 lab=vss}
