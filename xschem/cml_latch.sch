v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=dp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=dn}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=ckp}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=ckn}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=qp}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=qn}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=vbn}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=1e-6 l=2.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=qn}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=1e-6 l=2.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l4 lab=qp}
T {0.75 kohm, swing set by vbn} 20 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -150 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l5 lab=qn}
C {devices/lab_pin.sym} -40 -150 0 0 {name=l6 lab=dp}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l7 lab=track}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -150 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l9 lab=qp}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l10 lab=dn}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l11 lab=track}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l12 lab=vss}
T {small data pair, light load} 220 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -150 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l13 lab=qn}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l14 lab=qp}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l15 lab=hold}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -150 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l17 lab=qp}
C {devices/lab_pin.sym} 560 -150 0 0 {name=l18 lab=qn}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l19 lab=hold}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l20 lab=vss}
T {cross pair, loop gain about 2} 620 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l21 lab=track}
C {devices/lab_pin.sym} 60 0 0 0 {name=l22 lab=ckp}
C {devices/lab_pin.sym} 100 30 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 100 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l25 lab=hold}
C {devices/lab_pin.sym} 460 0 0 0 {name=l26 lab=ckn}
C {devices/lab_pin.sym} 500 30 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 500 0 0 0 {name=l28 lab=vss}
T {full-swing clock switches} 520 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 150 0 0 {name=M7 l=0.3u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 120 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 260 150 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 300 180 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 300 150 0 0 {name=l32 lab=vss}
T {0.6 ma at typical} 320 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -450 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l33 lab=qp}
C {devices/lab_pin.sym} -40 -450 0 0 {name=l34 lab=dp}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l35 lab=qp}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -450 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l37 lab=qn}
C {devices/lab_pin.sym} 160 -450 0 0 {name=l38 lab=dn}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l39 lab=qn}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l40 lab=vss}
T {cancels data pair kickback into dp, dn} 220 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -450 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l41 lab=qp}
C {devices/lab_pin.sym} 460 -450 0 0 {name=l42 lab=ckn}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l43 lab=qn}
C {devices/lab_pin.sym} 500 -450 0 0 {name=l44 lab=vdd}
T {shunt in track, erases the held state} 520 -440 0 0 0.2 0.2 {}
