v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=dac_sin}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=ib_dac}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=ib_ipk}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=isrc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MPASS l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l9 sig_type=std_logic lab=isrc}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 sig_type=std_logic lab=amp_out}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l11 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {antiphase to the dump gate; two fingers, less area on isrc and common} 440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MDUMP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l13 sig_type=std_logic lab=dump_drain}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 sig_type=std_logic lab=dump_gate}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l15 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l16 sig_type=std_logic lab=vss}
T {takes the tail near the minimum} 440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MTAIL l=0.3u w=1.05u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l17 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 sig_type=std_logic lab=ib_ipk}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l19 sig_type=std_logic lab=tail_switch}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10.5 units, centres ipk over corners} 440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MTAILSWITCH l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 0 {name=l21 sig_type=std_logic lab=tail_switch}
C {devices/lab_pin.sym} 380 50 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 80 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 50 0 0 {name=l24 sig_type=std_logic lab=vss}
T {series switch, opens in power-down} 440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=MTAILDIODE l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l29 sig_type=std_logic lab=ib_ipk}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l30 sig_type=std_logic lab=ib_ipk}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l31 sig_type=std_logic lab=diode_switch}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l32 sig_type=std_logic lab=vss}
T {tail unit} 840 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MDIODESWITCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l33 sig_type=std_logic lab=diode_switch}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {switch replica} 840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 -100 0 0 {name=CIPK model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -130 0 0 {name=l37 sig_type=std_logic lab=ib_ipk}
C {devices/lab_pin.sym} 650 -70 0 0 {name=l38 sig_type=std_logic lab=vss}
T {holds the tail gate} 670 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=MIPKOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 0 {name=l39 sig_type=std_logic lab=ib_ipk}
C {devices/lab_pin.sym} 780 50 0 0 {name=l40 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 80 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 50 0 0 {name=l42 sig_type=std_logic lab=vss}
T {gate to vss when off} 840 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -250 0 0 {name=MREF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -280 0 0 {name=l45 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 1160 -250 0 0 {name=l46 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 1200 -220 0 0 {name=l47 sig_type=std_logic lab=ref_source}
C {devices/lab_pin.sym} 1200 -250 0 0 {name=l48 sig_type=std_logic lab=vss}
T {reference diode, 20 ua} 1220 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=RREF w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l49 sig_type=std_logic lab=ref_source}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l50 sig_type=std_logic lab=ref_switch}
T {degeneration, 70 mv} 1220 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 50 0 0 {name=MREFSWITCH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l51 sig_type=std_logic lab=ref_switch}
C {devices/lab_pin.sym} 1160 50 0 0 {name=l52 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1200 80 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 50 0 0 {name=l54 sig_type=std_logic lab=vss}
T {switch replica} 1220 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -370 0 0 {name=CREF model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -400 0 0 {name=l55 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 1050 -340 0 0 {name=l56 sig_type=std_logic lab=vss}
T {quiet reference} 1070 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=MREFOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l57 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l58 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {gate to vss when off} 1220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=RDUMPFEED w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l61 sig_type=std_logic lab=dump_bias}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l62 sig_type=std_logic lab=dump_gate}
T {20 kohm gate feed} 1620 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -250 0 0 {name=CDUMP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -280 0 0 {name=l63 sig_type=std_logic lab=dac_sin}
C {devices/lab_pin.sym} 1600 -220 0 0 {name=l64 sig_type=std_logic lab=dump_gate}
T {0.15 pf ac coupling} 1620 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 0 0 {name=CDUMPDIVIDE model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l65 sig_type=std_logic lab=dump_gate}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l66 sig_type=std_logic lab=vss}
T {sets the dump swing and delay} 1620 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MDIODE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l102 sig_type=std_logic lab=dump_drain}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l103 sig_type=std_logic lab=dump_drain}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {dump current to vdd} 2040 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=MCLEAR l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l106 sig_type=std_logic lab=dump_drain}
C {devices/lab_pin.sym} 2020 -220 0 0 {name=l107 sig_type=std_logic lab=isrc}
C {devices/lab_pin.sym} 2020 -250 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {a fifth of the dump current recharges isrc} 2040 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MAMP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l109 sig_type=std_logic lab=amp_out}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l110 sig_type=std_logic lab=amp_gate}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l111 sig_type=std_logic lab=amp_source}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l112 sig_type=std_logic lab=vss}
T {inverts the sine, five reference units} 2440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 -550 0 0 {name=RAMPLOAD w=0.5e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2420 -580 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -520 0 0 {name=l114 sig_type=std_logic lab=amp_out}
T {1.4 kohm: pass gate swing, low current at the switching instant} 2440 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 -250 0 0 {name=RAMPSOURCE w=0.5e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2420 -280 0 0 {name=l115 sig_type=std_logic lab=amp_source}
C {devices/lab_pin.sym} 2420 -220 0 0 {name=l116 sig_type=std_logic lab=amp_switch}
T {rref over five} 2440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -250 0 0 {name=CAMPSOURCE model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -280 0 0 {name=l117 sig_type=std_logic lab=amp_source}
C {devices/lab_pin.sym} 2600 -220 0 0 {name=l118 sig_type=std_logic lab=vss}
T {source bypass} 2620 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -550 0 0 {name=MHEAD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -580 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 -550 0 0 {name=l124 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3220 -520 0 0 {name=l125 sig_type=std_logic lab=string_top}
C {devices/lab_pin.sym} 3220 -550 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {no current in power-down} 3240 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MSTRINGOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l137 sig_type=std_logic lab=dump_bias}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l138 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l140 sig_type=std_logic lab=vss}
T {gate to vss when off} 3240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -250 0 0 {name=CDUMPBIAS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -280 0 0 {name=l143 sig_type=std_logic lab=dump_bias}
C {devices/lab_pin.sym} 3500 -220 0 0 {name=l144 sig_type=std_logic lab=vss}
T {takes the feed's sine current} 3520 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 -400 0 0 {name=CAMPIN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -430 0 0 {name=l145 sig_type=std_logic lab=dac_sin}
C {devices/lab_pin.sym} 3800 -370 0 0 {name=l146 sig_type=std_logic lab=amp_gate}
T {0.15 pf ac coupling} 3820 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 -250 0 0 {name=RAMPFEED w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3800 -280 0 0 {name=l147 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 3800 -220 0 0 {name=l148 sig_type=std_logic lab=amp_gate}
T {20 kohm, mirrors the reference} 3820 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MAMPSWITCH l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l149 sig_type=std_logic lab=amp_switch}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l150 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l152 sig_type=std_logic lab=vss}
T {five switch replicas} 2440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 350 0 0 {name=MSTRINGSWITCH l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 320 0 0 {name=l153 sig_type=std_logic lab=string_switch}
C {devices/lab_pin.sym} 3180 350 0 0 {name=l154 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3220 380 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 350 0 0 {name=l156 sig_type=std_logic lab=vss}
T {switch replica} 3240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 -400 0 0 {name=RDUMPDROP w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3220 -430 0 0 {name=l157 sig_type=std_logic lab=string_top}
C {devices/lab_pin.sym} 3220 -370 0 0 {name=l158 sig_type=std_logic lab=dump_bias}
T {ipk unit times rppd, dump peak below vdd} 3240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -100 0 0 {name=MSTRING l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -130 0 0 {name=l159 sig_type=std_logic lab=dump_bias}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l160 sig_type=std_logic lab=ib_ipk}
C {devices/lab_pin.sym} 3220 -70 0 0 {name=l161 sig_type=std_logic lab=string_switch}
C {devices/lab_pin.sym} 3220 -100 0 0 {name=l162 sig_type=std_logic lab=vss}
T {one tail unit} 3240 -120 0 0 0.2 0.2 {}
