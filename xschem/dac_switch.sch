v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=ib_sw}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=dp}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -600 -420 0 0 {name=p7 lab=ckp}
C {devices/ipin.sym} -600 -390 0 0 {name=p8 lab=ckn}
C {devices/iopin.sym} -600 -360 0 0 {name=p9 lab=isrc}
C {devices/iopin.sym} -600 -330 0 0 {name=p10 lab=tp}
C {devices/iopin.sym} -600 -300 0 0 {name=p11 lab=tn}
C {devices/opin.sym} -600 -270 0 0 {name=p12 lab=dout}
C {devices/opin.sym} -600 -240 0 0 {name=p13 lab=dclk}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -380 -70 0 0 {name=l3 lab=enable_n}
C {devices/lab_pin.sym} -380 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l5 lab=enable_n}
C {devices/lab_pin.sym} -420 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -380 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=M3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 0 {name=l9 lab=ib_sw}
C {devices/lab_pin.sym} -420 200 0 0 {name=l10 lab=ib_sw}
C {devices/lab_pin.sym} -380 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -380 200 0 0 {name=l12 lab=vss}
T {mirror unit, 20 ua} -360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 0 {name=l13 lab=ib_sw}
C {devices/lab_pin.sym} -220 200 0 0 {name=l14 lab=enable_n}
C {devices/lab_pin.sym} -180 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 200 0 0 {name=l16 lab=vss}
T {tails off in power-down} -160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l18 lab=mirror_p}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l19 lab=mirror_p}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M6 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l22 lab=mirror_p}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l23 lab=amp_p}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l24 lab=vdd}
T {wide mirror, pair keeps 0.2 v} 240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l25 lab=mirror_p}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l26 lab=dn}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l27 lab=tail_p}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l29 lab=amp_p}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l30 lab=dp}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l31 lab=tail_p}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l32 lab=vss}
T {amp_p falls when dp > dn, narrow for headroom} 240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M9 l=0.3u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l33 lab=tail_p}
C {devices/lab_pin.sym} 80 0 0 0 {name=l34 lab=ib_sw}
C {devices/lab_pin.sym} 120 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 0 0 0 {name=l36 lab=vss}
T {20 units, 0.4 ma} 140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l79 lab=amp_p}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l90 lab=amp_p}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l91 lab=data_b}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l93 lab=data_b}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l94 lab=amp_p}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l113 lab=tp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l114 lab=dp}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l115 lab=isrc}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l117 lab=tn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l118 lab=dn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l119 lab=isrc}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l120 lab=vss}
T {steering pair on the cml decision} 1540 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l126 lab=data_b}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l127 lab=data_n}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l129 lab=data_n}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l130 lab=data_b}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M34 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l134 lab=data_n}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l135 lab=data}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M35 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l137 lab=data}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l138 lab=data_n}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l140 lab=vss}
T {drives the retiming flop} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=M36 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l141 lab=clock_supply}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l142 lab=clock_coupled}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l143 lab=clock_n}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M37 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l145 lab=clock_n}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l146 lab=clock_coupled}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=M38 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l150 lab=clock_n}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l151 lab=sample}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=M39 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l153 lab=sample}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l154 lab=clock_n}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M40 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l157 lab=mirror_p}
C {devices/lab_pin.sym} 180 200 0 0 {name=l158 lab=ib_sw}
C {devices/lab_pin.sym} 220 230 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l160 lab=vss}
T {keeps the mirror on, 20 ua} 240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l302 lab=data}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l303 lab=flop_a}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 700 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l305 lab=flop_a}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l306 lab=sample}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l307 lab=flop_x}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l309 lab=flop_x}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l310 lab=data}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l314 lab=sample}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l315 lab=flop_y}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=M46 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l317 lab=flop_y}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l318 lab=flop_x}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l319 lab=flop_b}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M47 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l321 lab=flop_b}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l322 lab=sample}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=M48 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l326 lab=flop_y}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l327 lab=flop_q}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 670 0 0 {name=l329 lab=flop_q}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l330 lab=sample}
C {devices/lab_pin.sym} 2620 730 0 0 {name=l331 lab=flop_c}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 770 0 0 {name=l333 lab=flop_c}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l334 lab=flop_y}
C {devices/lab_pin.sym} 2620 830 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l338 lab=en}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l339 lab=flop_q}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1000 0 0 {name=M52 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l342 lab=enable_n}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l343 lab=out_mid}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1100 0 0 {name=M53 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l345 lab=out_mid}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l346 lab=flop_out}
C {devices/lab_pin.sym} 2220 1130 0 0 {name=l347 lab=dout}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l349 lab=dout}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l350 lab=flop_out}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l353 lab=dout}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l354 lab=enable_n}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l355 lab=vss}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=M56 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 970 0 0 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l358 lab=enable_n}
C {devices/lab_pin.sym} 2620 1030 0 0 {name=l359 lab=clock_mid}
C {devices/lab_pin.sym} 2620 1000 0 0 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1100 0 0 {name=M57 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1070 0 0 {name=l361 lab=clock_mid}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l362 lab=sample_late}
C {devices/lab_pin.sym} 2620 1130 0 0 {name=l363 lab=dclk}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1170 0 0 {name=l365 lab=dclk}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l366 lab=sample_late}
C {devices/lab_pin.sym} 2620 1230 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l369 lab=dclk}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l370 lab=enable_n}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l371 lab=vss}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l372 lab=vss}
T {retiming flop: dout changes half a period from dclk's rising edge; M46-M48 4u so that q rising (two stages) keeps up with q falling (one)} 2200 520 0 0 0.2 0.2 {}
T {holds flop_q high in power-down} 2800 640 0 0 0.2 0.2 {}
T {matched output gates, low in power-down, 20 ff each} 2200 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l402 lab=sample}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l403 lab=sample_mid}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 670 0 0 {name=l405 lab=sample_mid}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l406 lab=sample}
C {devices/lab_pin.sym} 3020 730 0 0 {name=l407 lab=vss}
C {devices/lab_pin.sym} 3020 700 0 0 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 600 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l409 lab=vdd}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l410 lab=sample_mid}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l411 lab=sample_two}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 700 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 670 0 0 {name=l413 lab=sample_two}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l414 lab=sample_mid}
C {devices/lab_pin.sym} 3220 730 0 0 {name=l415 lab=vss}
C {devices/lab_pin.sym} 3220 700 0 0 {name=l416 lab=vss}
T {four inverters copy the flop's delay and its two output inverters} 3000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 600 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 570 0 0 {name=l501 lab=vdd}
C {devices/lab_pin.sym} 3380 600 0 0 {name=l502 lab=sample_two}
C {devices/lab_pin.sym} 3420 630 0 0 {name=l503 lab=sample_three}
C {devices/lab_pin.sym} 3420 600 0 0 {name=l504 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 700 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 670 0 0 {name=l505 lab=sample_three}
C {devices/lab_pin.sym} 3380 700 0 0 {name=l506 lab=sample_two}
C {devices/lab_pin.sym} 3420 730 0 0 {name=l507 lab=vss}
C {devices/lab_pin.sym} 3420 700 0 0 {name=l508 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=M66 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l509 lab=vdd}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l510 lab=sample_three}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l511 lab=sample_late}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l512 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 700 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 670 0 0 {name=l513 lab=sample_late}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l514 lab=sample_three}
C {devices/lab_pin.sym} 3620 730 0 0 {name=l515 lab=vss}
C {devices/lab_pin.sym} 3620 700 0 0 {name=l516 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -600 0 0 {name=C1 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -630 0 0 {name=lc1_0 lab=ckn}
C {devices/lab_pin.sym} 800 -570 0 0 {name=lc1_1 lab=clock_gate_n}
T {63 ff coupling} 820 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=C2 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -630 0 0 {name=lc2_0 lab=ckn}
C {devices/lab_pin.sym} 1000 -570 0 0 {name=lc2_1 lab=clock_gate_p}
T {63 ff coupling} 1020 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=C4 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -630 0 0 {name=lc4_0 lab=ckp}
C {devices/lab_pin.sym} 1200 -570 0 0 {name=lc4_1 lab=vss}
T {balances the gates seen through C1, C2 on ckn} 1220 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -800 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -830 0 0 {name=lr1_0 lab=clock_b}
C {devices/lab_pin.sym} 800 -770 0 0 {name=lr1_1 lab=clock_gate_n}
T {20 kohm: output settles where nmos carries the pmos current} 820 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -800 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -830 0 0 {name=lr2_0 lab=clock_bias}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=lr2_1 lab=clock_gate_p}
T {20 kohm bias feed} 1020 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M68 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=lm68_0 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=lm68_1 lab=clock_gate_p}
C {devices/lab_pin.sym} 820 -270 0 0 {name=lm68_2 lab=clock_b}
C {devices/lab_pin.sym} 820 -300 0 0 {name=lm68_3 lab=vdd}
T {push-pull, both gates on ckn; 8u/4u: drives clock_b's 18 ff of drawn wiring} 840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M69 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 0 {name=lm69_0 lab=clock_b}
C {devices/lab_pin.sym} 780 -150 0 0 {name=lm69_1 lab=clock_gate_n}
C {devices/lab_pin.sym} 820 -120 0 0 {name=lm69_2 lab=vss}
C {devices/lab_pin.sym} 820 -150 0 0 {name=lm69_3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M70 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=lm70_0 lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=lm70_1 lab=clock_bias}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=lm70_2 lab=clock_bias}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=lm70_3 lab=vdd}
T {pmos bias diode} 1040 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=M71 l=0.3u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=lm71_0 lab=clock_bias}
C {devices/lab_pin.sym} 980 -150 0 0 {name=lm71_1 lab=ib_sw}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=lm71_2 lab=vss}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=lm71_3 lab=vss}
T {eight ib_sw units} 1040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -450 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=lm72_0 lab=vdd}
C {devices/lab_pin.sym} 980 -450 0 0 {name=lm72_1 lab=en}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=lm72_2 lab=clock_bias}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=lm72_3 lab=vdd}
T {bias to vdd in power-down} 1040 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=lm73_0 lab=clock_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=lm73_1 lab=enable_n}
C {devices/lab_pin.sym} 820 30 0 0 {name=lm73_2 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=lm73_3 lab=vss}
T {output low in power-down} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -600 0 0 {name=C3 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -630 0 0 {name=lc3_0 lab=clock_b}
C {devices/lab_pin.sym} 1400 -570 0 0 {name=lc3_1 lab=clock_coupled}
T {ac coupling: duty set by the next stage} 1420 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -800 0 0 {name=R3 w=0.5e-6 l=38e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -830 0 0 {name=lr3_0 lab=clock_n}
C {devices/lab_pin.sym} 1400 -770 0 0 {name=lr3_1 lab=clock_coupled}
T {self-bias at its own trip point; M36/M37 and M38/M39 8u/4u, twice the first cut, for 17 to 24 ff of drawn wiring (dclk stopped on the extraction at 4u/2u)} 1420 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 50 0 0 {name=M74 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 20 0 0 {name=lm74_0 lab=vdd}
C {devices/lab_pin.sym} 1880 50 0 0 {name=lm74_1 lab=enable_n}
C {devices/lab_pin.sym} 1920 80 0 0 {name=lm74_2 lab=clock_supply}
C {devices/lab_pin.sym} 1920 50 0 0 {name=lm74_3 lab=vdd}
T {header, off in power-down; twice M36} 1940 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=lm75_0 lab=clock_n}
C {devices/lab_pin.sym} 1880 400 0 0 {name=lm75_1 lab=enable_n}
C {devices/lab_pin.sym} 1920 430 0 0 {name=lm75_2 lab=vss}
C {devices/lab_pin.sym} 1920 400 0 0 {name=lm75_3 lab=vss}
T {clock_n low in power-down} 1940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1000 0 0 {name=M76 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 970 0 0 {name=lm76_0 lab=vdd}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=lm76_1 lab=flop_q}
C {devices/lab_pin.sym} 4020 1030 0 0 {name=lm76_2 lab=flop_b_out}
C {devices/lab_pin.sym} 4020 1000 0 0 {name=lm76_3 lab=vdd}
T {flop output buffer; M78 8u: flop_out's rise into the 14 um output gate sets dout's falling edge, the later one at 4u} 4040 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1100 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 1070 0 0 {name=lm77_0 lab=flop_b_out}
C {devices/lab_pin.sym} 3980 1100 0 0 {name=lm77_1 lab=flop_q}
C {devices/lab_pin.sym} 4020 1130 0 0 {name=lm77_2 lab=vss}
C {devices/lab_pin.sym} 4020 1100 0 0 {name=lm77_3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1000 0 0 {name=M78 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 970 0 0 {name=lm78_0 lab=vdd}
C {devices/lab_pin.sym} 4180 1000 0 0 {name=lm78_1 lab=flop_b_out}
C {devices/lab_pin.sym} 4220 1030 0 0 {name=lm78_2 lab=flop_out}
C {devices/lab_pin.sym} 4220 1000 0 0 {name=lm78_3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1100 0 0 {name=M79 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 1070 0 0 {name=lm79_0 lab=flop_out}
C {devices/lab_pin.sym} 4180 1100 0 0 {name=lm79_1 lab=flop_b_out}
C {devices/lab_pin.sym} 4220 1130 0 0 {name=lm79_2 lab=vss}
C {devices/lab_pin.sym} 4220 1100 0 0 {name=lm79_3 lab=vss}
