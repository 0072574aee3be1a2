v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input coupling and bias} 0 -700 0 0 0.3 0.3 {}
T {degenerated pair} 500 -700 0 0 0.3 0.3 {}
T {tail mirror, gated} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -200 -800 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -740 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -710 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -680 0 0 {name=p5 lab=vcm}
C {ipin.sym} -200 -650 0 0 {name=p6 lab=ib_gm}
C {ipin.sym} -200 -620 0 0 {name=p7 lab=en_gm}
C {opin.sym} -100 -800 0 0 {name=p8 lab=outp}
C {opin.sym} -100 -770 0 0 {name=p9 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 100 -560 0 0 {name=Cp model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -590 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 100 -530 0 0 {name=l2 lab=gp}
T {0.5 pf, 3 ns bias settling} 120 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -560 0 0 {name=Cn model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -590 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 300 -530 0 0 {name=l4 lab=gn}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=Rbp w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 100 -370 0 0 {name=l6 lab=gp}
T {4.8 k, far above input impedance} 120 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=Rbn w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 300 -370 0 0 {name=l8 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -560 0 0 {name=M1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 480 -560 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 520 -530 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 520 -560 0 1 {name=l12 lab=vss}
T {1/gm near degeneration, gm 1.17 ms} 540 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 0 {name=M2 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 780 -560 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 820 -530 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 820 -560 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 520 -420 0 0 {name=Rsp w=2e-6 l=3.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -450 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 520 -390 0 0 {name=l18 lab=tail}
T {435 ohm degeneration} 540 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -420 0 0 {name=Rsn w=2e-6 l=3.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -450 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 820 -390 0 0 {name=l20 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=Mswitch l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 680 -260 0 0 {name=l22 lab=en_gm}
C {lab_pin.sym} 720 -230 0 1 {name=l23 lab=tm}
C {lab_pin.sym} 720 -260 0 1 {name=l24 lab=vss}
T {series switch, mirror gate stays settled} 740 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=Mtail l=1u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l25 lab=tm}
C {lab_pin.sym} 680 -60 0 0 {name=l26 lab=ib_gm}
C {lab_pin.sym} 720 -30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 -60 0 1 {name=l28 lab=vss}
T {16 times the diode, 400 ua} 740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=Mdiode l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l29 lab=ref_drain}
C {lab_pin.sym} 380 -60 0 0 {name=l30 lab=ib_gm}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l32 lab=vss}
T {reference stack, one sixteenth of the tail's} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=Mrin l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l33 lab=ib_gm}
C {lab_pin.sym} 80 240 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} 120 270 0 1 {name=l35 lab=ref_source}
C {lab_pin.sym} 120 240 0 1 {name=l36 lab=vss}
T {an eighth of one input device} 140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 380 0 0 {name=Rrep w=0.5e-6 l=6.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 350 0 0 {name=l37 lab=ref_source}
C {lab_pin.sym} 120 410 0 0 {name=l38 lab=ref_tail}
T {eight times the degeneration} 140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=Mrsw l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l39 lab=ref_tail}
C {lab_pin.sym} 380 240 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 420 270 0 1 {name=l41 lab=ref_drain}
C {lab_pin.sym} 420 240 0 1 {name=l42 lab=vss}
T {switch at vdd, as Mswitch when enabled} 440 200 0 0 0.2 0.2 {}
T {the diode's drain sits where the tail's does, so the mirror reads 16.3 to 16.8 at the five corners (14.4 at ss_1v08_m20c with a plain diode)} 0 470 0 0 0.2 0.2 {}
