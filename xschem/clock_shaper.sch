v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=clk_sin}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=ib_clk}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=stop}
C {devices/opin.sym} -600 -420 0 0 {name=p7 lab=ck1p}
C {devices/opin.sym} -600 -390 0 0 {name=p8 lab=ck1n}
C {devices/opin.sym} -600 -360 0 0 {name=p9 lab=ck3p}
C {devices/opin.sym} -600 -330 0 0 {name=p10 lab=ck3n}
C {devices/opin.sym} -600 -300 0 0 {name=p11 lab=clk_seq}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l_enp_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_enp_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_enp_d sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_enp_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 0 {name=l_enn_d sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 230 200 0 0 {name=l_enn_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 270 230 0 0 {name=l_enn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 200 0 0 {name=l_enn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MONP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l_onp_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l_onp_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 230 0 0 {name=l_onp_d sig_type=std_logic lab=en_buffered}
C {devices/lab_pin.sym} 520 200 0 0 {name=l_onp_b sig_type=std_logic lab=vdd}
T {drives the footer gate} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MONN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 0 {name=l_onn_d sig_type=std_logic lab=en_buffered}
C {devices/lab_pin.sym} 730 200 0 0 {name=l_onn_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 770 230 0 0 {name=l_onn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 200 0 0 {name=l_onn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MRUNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l_runp1_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l_runp1_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l_runp1_d sig_type=std_logic lab=run_stack}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_runp1_b sig_type=std_logic lab=vdd}
T {run = en and not stop} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MRUNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 170 0 0 {name=l_runp2_s sig_type=std_logic lab=run_stack}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l_runp2_g sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 1270 230 0 0 {name=l_runp2_d sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1270 200 0 0 {name=l_runp2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MRUNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l_runn1_d sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l_runn1_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l_runn1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l_runn1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 200 0 0 {name=MRUNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 170 0 0 {name=l_runn2_d sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l_runn2_g sig_type=std_logic lab=stop}
C {devices/lab_pin.sym} 1770 230 0 0 {name=l_runn2_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1770 200 0 0 {name=l_runn2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MRUNBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l_runbp_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l_runbp_g sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l_runbp_d sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l_runbp_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 200 0 0 {name=MRUNBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 170 0 0 {name=l_runbn_d sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 2230 200 0 0 {name=l_runbn_g sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 2270 230 0 0 {name=l_runbn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 200 0 0 {name=l_runbn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MFOOT l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l_foot_d sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_foot_g sig_type=std_logic lab=en_buffered}
C {devices/lab_pin.sym} 20 430 0 0 {name=l_foot_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l_foot_b sig_type=std_logic lab=vss}
T {long tails leak 7 na/um off, footer stops it} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MBIAS l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 0 {name=l_bias_d sig_type=std_logic lab=ib_clk}
C {devices/lab_pin.sym} 230 400 0 0 {name=l_bias_g sig_type=std_logic lab=ib_clk}
C {devices/lab_pin.sym} 270 430 0 0 {name=l_bias_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 270 400 0 0 {name=l_bias_b sig_type=std_logic lab=vss}
T {50 ua unit} 290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MBIASOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l_biasoff_d sig_type=std_logic lab=ib_clk}
C {devices/lab_pin.sym} 480 400 0 0 {name=l_biasoff_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 430 0 0 {name=l_biasoff_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 400 0 0 {name=l_biasoff_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=MPASS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 370 0 0 {name=l_pass_d sig_type=std_logic lab=bias_run}
C {devices/lab_pin.sym} 730 400 0 0 {name=l_pass_g sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 770 430 0 0 {name=l_pass_s sig_type=std_logic lab=ib_clk}
C {devices/lab_pin.sym} 770 400 0 0 {name=l_pass_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MPASSOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l_passoff_d sig_type=std_logic lab=bias_run}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_passoff_g sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l_passoff_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l_passoff_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=MKICK l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 370 0 0 {name=l_kick_d sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l_kick_g sig_type=std_logic lab=bias_run}
C {devices/lab_pin.sym} 1270 430 0 0 {name=l_kick_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 1270 400 0 0 {name=l_kick_b sig_type=std_logic lab=vss}
T {offset, divider leaves balance} 1290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MREPON l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l_repon_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l_repon_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l_repon_d sig_type=std_logic lab=replica_top}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l_repon_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1750 400 0 0 {name=RREP1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1750 370 0 0 {name=l_rep1_t sig_type=std_logic lab=replica_top}
C {devices/lab_pin.sym} 1750 430 0 0 {name=l_rep1_b sig_type=std_logic lab=input_bias}
T {input bias about vdd - 0.3 v} 1770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RREP2 w=1e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l_rep2_t sig_type=std_logic lab=input_bias}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l_rep2_b sig_type=std_logic lab=clock_bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 400 0 0 {name=MREP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 370 0 0 {name=l_rep_d sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 2230 400 0 0 {name=l_rep_g sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 2270 430 0 0 {name=l_rep_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 2270 400 0 0 {name=l_rep_b sig_type=std_logic lab=vss}
T {third of a latch clock device} 2290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MREPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l_repoff_d sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l_repoff_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l_repoff_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l_repoff_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 400 0 0 {name=MBIASINOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 370 0 0 {name=l_biasinoff_d sig_type=std_logic lab=input_bias}
C {devices/lab_pin.sym} 2730 400 0 0 {name=l_biasinoff_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2770 430 0 0 {name=l_biasinoff_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2770 400 0 0 {name=l_biasinoff_b sig_type=std_logic lab=vss}
T {sine gate rests at vss} 2790 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 400 0 0 {name=CBIASIN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 370 0 0 {name=l_biasin_t sig_type=std_logic lab=input_bias}
C {devices/lab_pin.sym} 3000 430 0 0 {name=l_biasin_b sig_type=std_logic lab=vss}
T {0.5 pf, reference gate} 3020 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3250 400 0 0 {name=CCLOCKBIAS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3250 370 0 0 {name=l_clockbias_t sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 3250 430 0 0 {name=l_clockbias_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CIN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l_in_t sig_type=std_logic lab=clk_sin}
C {devices/lab_pin.sym} 0 630 0 0 {name=l_in_b sig_type=std_logic lab=sine_gate}
T {0.3 pf ac coupling} 20 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 600 0 0 {name=RIN w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 570 0 0 {name=l_rin_t sig_type=std_logic lab=input_bias}
C {devices/lab_pin.sym} 250 630 0 0 {name=l_rin_b sig_type=std_logic lab=sine_gate}
T {5 kohm bias feed} 270 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CINJECT model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l_inject_t sig_type=std_logic lab=sine_gate}
C {devices/lab_pin.sym} 500 630 0 0 {name=l_inject_b sig_type=std_logic lab=tail_s1}
T {charges the tail node, duty 50%} 520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 600 0 0 {name=RS1P w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 570 0 0 {name=l_rs1p_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 630 0 0 {name=l_rs1p_b sig_type=std_logic lab=s1p}
T {input stage, 1 ma} 770 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RS1N w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l_rs1n_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l_rs1n_b sig_type=std_logic lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=MS1P l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l_s1p_d sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l_s1p_g sig_type=std_logic lab=sine_gate}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l_s1p_s sig_type=std_logic lab=tail_s1}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l_s1p_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MS1N l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l_s1n_d sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l_s1n_g sig_type=std_logic lab=input_bias}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l_s1n_s sig_type=std_logic lab=tail_s1}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l_s1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 600 0 0 {name=MS1T l=0.3u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 570 0 0 {name=l_s1t_d sig_type=std_logic lab=tail_s1}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l_s1t_g sig_type=std_logic lab=ib_clk}
C {devices/lab_pin.sym} 1770 630 0 0 {name=l_s1t_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 1770 600 0 0 {name=l_s1t_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 750 800 0 0 {name=RS2P w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 770 0 0 {name=l_rs2p_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 830 0 0 {name=l_rs2p_b sig_type=std_logic lab=s2p}
T {0.6 v swing at typical} 770 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RS2N w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l_rs2n_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l_rs2n_b sig_type=std_logic lab=s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 800 0 0 {name=MS2P l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 770 0 0 {name=l_s2p_d sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1230 800 0 0 {name=l_s2p_g sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 1270 830 0 0 {name=l_s2p_s sig_type=std_logic lab=tail_s2}
C {devices/lab_pin.sym} 1270 800 0 0 {name=l_s2p_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MS2N l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l_s2n_d sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l_s2n_g sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l_s2n_s sig_type=std_logic lab=tail_s2}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l_s2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 800 0 0 {name=MS2T l=0.3u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 770 0 0 {name=l_s2t_d sig_type=std_logic lab=tail_s2}
C {devices/lab_pin.sym} 1730 800 0 0 {name=l_s2t_g sig_type=std_logic lab=ib_clk}
C {devices/lab_pin.sym} 1770 830 0 0 {name=l_s2t_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 1770 800 0 0 {name=l_s2t_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 750 1000 0 0 {name=RS3P w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 970 0 0 {name=l_rs3p_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 1030 0 0 {name=l_rs3p_b sig_type=std_logic lab=s3p}
T {drives ck1 and ck3, loaded by their 24 um pairs} 770 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RS3N w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l_rs3n_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l_rs3n_b sig_type=std_logic lab=s3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1000 0 0 {name=MS3P l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 970 0 0 {name=l_s3p_d sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 1230 1000 0 0 {name=l_s3p_g sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1270 1030 0 0 {name=l_s3p_s sig_type=std_logic lab=tail_s3}
C {devices/lab_pin.sym} 1270 1000 0 0 {name=l_s3p_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MS3N l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l_s3n_d sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l_s3n_g sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l_s3n_s sig_type=std_logic lab=tail_s3}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l_s3n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1000 0 0 {name=MS3T l=0.3u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 970 0 0 {name=l_s3t_d sig_type=std_logic lab=tail_s3}
C {devices/lab_pin.sym} 1730 1000 0 0 {name=l_s3t_g sig_type=std_logic lab=ib_clk}
C {devices/lab_pin.sym} 1770 1030 0 0 {name=l_s3t_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 1770 1000 0 0 {name=l_s3t_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 750 1200 0 0 {name=RB3P w=2e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 1170 0 0 {name=l_rb3p_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 1230 0 0 {name=l_rb3p_b sig_type=std_logic lab=ck3p}
T {ck3 driver, 2 ma, 0.45 v at ss; in phase with ck1} 770 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RB3N w=2e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l_rb3n_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l_rb3n_b sig_type=std_logic lab=ck3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1200 0 0 {name=MB3P l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1170 0 0 {name=l_b3p_d sig_type=std_logic lab=ck3n}
C {devices/lab_pin.sym} 1230 1200 0 0 {name=l_b3p_g sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 1270 1230 0 0 {name=l_b3p_s sig_type=std_logic lab=tail_b3}
C {devices/lab_pin.sym} 1270 1200 0 0 {name=l_b3p_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MB3N l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l_b3n_d sig_type=std_logic lab=ck3p}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l_b3n_g sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l_b3n_s sig_type=std_logic lab=tail_b3}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l_b3n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1200 0 0 {name=MB3T l=0.3u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1170 0 0 {name=l_b3t_d sig_type=std_logic lab=tail_b3}
C {devices/lab_pin.sym} 1730 1200 0 0 {name=l_b3t_g sig_type=std_logic lab=ib_clk}
C {devices/lab_pin.sym} 1770 1230 0 0 {name=l_b3t_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 1770 1200 0 0 {name=l_b3t_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MLAG3P l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l_lag3p_d sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l_lag3p_g sig_type=std_logic lab=ck3p}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l_lag3p_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l_lag3p_b sig_type=std_logic lab=vss}
T {gate load like 14 latch clock pairs: ck3 lags ck1} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1200 0 0 {name=MLAG3N l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 1170 0 0 {name=l_lag3n_d sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2230 1200 0 0 {name=l_lag3n_g sig_type=std_logic lab=ck3n}
C {devices/lab_pin.sym} 2270 1230 0 0 {name=l_lag3n_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 1200 0 0 {name=l_lag3n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2500 1200 0 0 {name=RSKEW w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 1170 0 0 {name=l_skew_t sig_type=std_logic lab=ck3p}
C {devices/lab_pin.sym} 2500 1230 0 0 {name=l_skew_b sig_type=std_logic lab=tail_ground}
T {ck3p about 35 mv low: l3 opens earlier on a slower ck3 edge} 2520 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 1400 0 0 {name=RB1P w=2e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 1370 0 0 {name=l_rb1p_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 1430 0 0 {name=l_rb1p_b sig_type=std_logic lab=ck1p}
T {ck1 driver, as ck3} 770 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1400 0 0 {name=RB1N w=2e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l_rb1n_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l_rb1n_b sig_type=std_logic lab=ck1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1400 0 0 {name=MB1P l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1370 0 0 {name=l_b1p_d sig_type=std_logic lab=ck1n}
C {devices/lab_pin.sym} 1230 1400 0 0 {name=l_b1p_g sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 1270 1430 0 0 {name=l_b1p_s sig_type=std_logic lab=tail_b1}
C {devices/lab_pin.sym} 1270 1400 0 0 {name=l_b1p_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MB1N l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l_b1n_d sig_type=std_logic lab=ck1p}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l_b1n_g sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l_b1n_s sig_type=std_logic lab=tail_b1}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l_b1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1400 0 0 {name=MB1T l=0.3u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1370 0 0 {name=l_b1t_d sig_type=std_logic lab=tail_b1}
C {devices/lab_pin.sym} 1730 1400 0 0 {name=l_b1t_g sig_type=std_logic lab=ib_clk}
C {devices/lab_pin.sym} 1770 1430 0 0 {name=l_b1t_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 1770 1400 0 0 {name=l_b1t_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CCLOCKP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l_clockp_t sig_type=std_logic lab=ck1p}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l_clockp_b sig_type=std_logic lab=divider_clock_p}
T {level shift for the latch clocks} 20 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 1600 0 0 {name=CCLOCKN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 1570 0 0 {name=l_clockn_t sig_type=std_logic lab=ck1n}
C {devices/lab_pin.sym} 250 1630 0 0 {name=l_clockn_b sig_type=std_logic lab=divider_clock_n}
C {sg13g2_pr/rppd.sym} 500 1600 0 0 {name=RCLOCKP w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l_rclockp_t sig_type=std_logic lab=clock_bias_run}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l_rclockp_b sig_type=std_logic lab=divider_clock_p}
C {sg13g2_pr/rppd.sym} 750 1600 0 0 {name=RCLOCKN w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 1570 0 0 {name=l_rclockn_t sig_type=std_logic lab=clock_bias_run}
C {devices/lab_pin.sym} 750 1630 0 0 {name=l_rclockn_b sig_type=std_logic lab=divider_clock_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MCLOCKPASSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l_clockpassn_d sig_type=std_logic lab=clock_bias_run}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l_clockpassn_g sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l_clockpassn_s sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l_clockpassn_b sig_type=std_logic lab=vss}
T {stop turns the latches off} 1040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1600 0 0 {name=MCLOCKPASSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1570 0 0 {name=l_clockpassp_s sig_type=std_logic lab=clock_bias}
C {devices/lab_pin.sym} 1230 1600 0 0 {name=l_clockpassp_g sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 1270 1630 0 0 {name=l_clockpassp_d sig_type=std_logic lab=clock_bias_run}
C {devices/lab_pin.sym} 1270 1600 0 0 {name=l_clockpassp_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MCLOCKOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l_clockoff_d sig_type=std_logic lab=clock_bias_run}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l_clockoff_g sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l_clockoff_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l_clockoff_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RFIRSTP w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l_rfirstp_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l_rfirstp_b sig_type=std_logic lab=first_p}
T {divide-by-2 latch, no tail for headroom} 20 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 1800 0 0 {name=RFIRSTN w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 1770 0 0 {name=l_rfirstn_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 1830 0 0 {name=l_rfirstn_b sig_type=std_logic lab=first_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MFIRSTD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l_firstd_d sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l_firstd_g sig_type=std_logic lab=second_p}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l_firstd_s sig_type=std_logic lab=track_first}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l_firstd_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1800 0 0 {name=MFIRSTDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1770 0 0 {name=l_firstdb_d sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 730 1800 0 0 {name=l_firstdb_g sig_type=std_logic lab=second_n}
C {devices/lab_pin.sym} 770 1830 0 0 {name=l_firstdb_s sig_type=std_logic lab=track_first}
C {devices/lab_pin.sym} 770 1800 0 0 {name=l_firstdb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MFIRSTX l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l_firstx_d sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l_firstx_g sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l_firstx_s sig_type=std_logic lab=hold_first}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l_firstx_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1800 0 0 {name=MFIRSTXB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1770 0 0 {name=l_firstxb_d sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 1230 1800 0 0 {name=l_firstxb_g sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 1270 1830 0 0 {name=l_firstxb_s sig_type=std_logic lab=hold_first}
C {devices/lab_pin.sym} 1270 1800 0 0 {name=l_firstxb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MFIRSTC l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l_firstc_d sig_type=std_logic lab=track_first}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l_firstc_g sig_type=std_logic lab=divider_clock_p}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l_firstc_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l_firstc_b sig_type=std_logic lab=vss}
T {clock device sets the current} 1540 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1800 0 0 {name=MFIRSTCB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1770 0 0 {name=l_firstcb_d sig_type=std_logic lab=hold_first}
C {devices/lab_pin.sym} 1730 1800 0 0 {name=l_firstcb_g sig_type=std_logic lab=divider_clock_n}
C {devices/lab_pin.sym} 1770 1830 0 0 {name=l_firstcb_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 1770 1800 0 0 {name=l_firstcb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RSECONDP w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l_rsecondp_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l_rsecondp_b sig_type=std_logic lab=second_p}
C {sg13g2_pr/rppd.sym} 250 2000 0 0 {name=RSECONDN w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 1970 0 0 {name=l_rsecondn_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 2030 0 0 {name=l_rsecondn_b sig_type=std_logic lab=second_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=MSECONDD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l_secondd_d sig_type=std_logic lab=second_p}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l_secondd_g sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 520 2030 0 0 {name=l_secondd_s sig_type=std_logic lab=track_second}
C {devices/lab_pin.sym} 520 2000 0 0 {name=l_secondd_b sig_type=std_logic lab=vss}
T {inverting feedback to the first latch} 540 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2000 0 0 {name=MSECONDDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1970 0 0 {name=l_seconddb_d sig_type=std_logic lab=second_n}
C {devices/lab_pin.sym} 730 2000 0 0 {name=l_seconddb_g sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 770 2030 0 0 {name=l_seconddb_s sig_type=std_logic lab=track_second}
C {devices/lab_pin.sym} 770 2000 0 0 {name=l_seconddb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MSECONDX l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l_secondx_d sig_type=std_logic lab=second_p}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l_secondx_g sig_type=std_logic lab=second_n}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l_secondx_s sig_type=std_logic lab=hold_second}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l_secondx_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 2000 0 0 {name=MSECONDXB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1970 0 0 {name=l_secondxb_d sig_type=std_logic lab=second_n}
C {devices/lab_pin.sym} 1230 2000 0 0 {name=l_secondxb_g sig_type=std_logic lab=second_p}
C {devices/lab_pin.sym} 1270 2030 0 0 {name=l_secondxb_s sig_type=std_logic lab=hold_second}
C {devices/lab_pin.sym} 1270 2000 0 0 {name=l_secondxb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MSECONDC l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=l_secondc_d sig_type=std_logic lab=track_second}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l_secondc_g sig_type=std_logic lab=divider_clock_n}
C {devices/lab_pin.sym} 1520 2030 0 0 {name=l_secondc_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l_secondc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2000 0 0 {name=MSECONDCB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1970 0 0 {name=l_secondcb_d sig_type=std_logic lab=hold_second}
C {devices/lab_pin.sym} 1730 2000 0 0 {name=l_secondcb_g sig_type=std_logic lab=divider_clock_p}
C {devices/lab_pin.sym} 1770 2030 0 0 {name=l_secondcb_s sig_type=std_logic lab=tail_ground}
C {devices/lab_pin.sym} 1770 2000 0 0 {name=l_secondcb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CCONVERTER model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l_converter_t sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l_converter_b sig_type=std_logic lab=converter_in}
T {cml to cmos at 1.6 ghz} 20 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2200 0 0 {name=MCONVHEAD l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2170 0 0 {name=l_convhead_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 2200 0 0 {name=l_convhead_g sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 270 2230 0 0 {name=l_convhead_d sig_type=std_logic lab=converter_supply}
C {devices/lab_pin.sym} 270 2200 0 0 {name=l_convhead_b sig_type=std_logic lab=vdd}
T {no crowbar current when stopped} 290 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2200 0 0 {name=MCONVP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2170 0 0 {name=l_convp_s sig_type=std_logic lab=converter_supply}
C {devices/lab_pin.sym} 480 2200 0 0 {name=l_convp_g sig_type=std_logic lab=converter_in}
C {devices/lab_pin.sym} 520 2230 0 0 {name=l_convp_d sig_type=std_logic lab=converter_out}
C {devices/lab_pin.sym} 520 2200 0 0 {name=l_convp_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2200 0 0 {name=MCONVN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 2170 0 0 {name=l_convn_d sig_type=std_logic lab=converter_out}
C {devices/lab_pin.sym} 730 2200 0 0 {name=l_convn_g sig_type=std_logic lab=converter_in}
C {devices/lab_pin.sym} 770 2230 0 0 {name=l_convn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 2200 0 0 {name=l_convn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=MCONVOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l_convoff_d sig_type=std_logic lab=converter_out}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l_convoff_g sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 1020 2230 0 0 {name=l_convoff_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l_convoff_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1250 2200 0 0 {name=RCONVERTER w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 2170 0 0 {name=l_rconverter_t sig_type=std_logic lab=converter_in}
C {devices/lab_pin.sym} 1250 2230 0 0 {name=l_rconverter_b sig_type=std_logic lab=converter_out}
T {21 kohm self bias} 1270 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2200 0 0 {name=MSQUAREP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l_squarep_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l_squarep_g sig_type=std_logic lab=converter_out}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l_squarep_d sig_type=std_logic lab=converter_b}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l_squarep_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2200 0 0 {name=MSQUAREN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 2170 0 0 {name=l_squaren_d sig_type=std_logic lab=converter_b}
C {devices/lab_pin.sym} 1730 2200 0 0 {name=l_squaren_g sig_type=std_logic lab=converter_out}
C {devices/lab_pin.sym} 1770 2230 0 0 {name=l_squaren_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1770 2200 0 0 {name=l_squaren_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2200 0 0 {name=MHALFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2170 0 0 {name=l_halfp_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l_halfp_g sig_type=std_logic lab=converter_b}
C {devices/lab_pin.sym} 2020 2230 0 0 {name=l_halfp_d sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2020 2200 0 0 {name=l_halfp_b sig_type=std_logic lab=vdd}
T {1.6 ghz, low when stopped} 2040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2200 0 0 {name=MHALFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 2170 0 0 {name=l_halfn_d sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2230 2200 0 0 {name=l_halfn_g sig_type=std_logic lab=converter_b}
C {devices/lab_pin.sym} 2270 2230 0 0 {name=l_halfn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 2200 0 0 {name=l_halfn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MQUARTERP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l_quarterp1_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l_quarterp1_g sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l_quarterp1_d sig_type=std_logic lab=quarter_stack}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l_quarterp1_b sig_type=std_logic lab=vdd}
T {tspc toggle, quarter low in reset} 40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2400 0 0 {name=MQUARTERP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2370 0 0 {name=l_quarterp2_s sig_type=std_logic lab=quarter_stack}
C {devices/lab_pin.sym} 230 2400 0 0 {name=l_quarterp2_g sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 270 2430 0 0 {name=l_quarterp2_d sig_type=std_logic lab=quarter_first}
C {devices/lab_pin.sym} 270 2400 0 0 {name=l_quarterp2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MQUARTERN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l_quartern1_d sig_type=std_logic lab=quarter_first}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l_quartern1_g sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 520 2430 0 0 {name=l_quartern1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2400 0 0 {name=l_quartern1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2400 0 0 {name=MQUARTERP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 2370 0 0 {name=l_quarterp3_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 2400 0 0 {name=l_quarterp3_g sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 770 2430 0 0 {name=l_quarterp3_d sig_type=std_logic lab=quarter_second}
C {devices/lab_pin.sym} 770 2400 0 0 {name=l_quarterp3_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=MQUARTERN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l_quartern2_d sig_type=std_logic lab=quarter_second}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l_quartern2_g sig_type=std_logic lab=quarter_first}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l_quartern2_s sig_type=std_logic lab=quarter_foot}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l_quartern2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 2400 0 0 {name=MQUARTERN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 2370 0 0 {name=l_quartern3_d sig_type=std_logic lab=quarter_foot}
C {devices/lab_pin.sym} 1230 2400 0 0 {name=l_quartern3_g sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 1270 2430 0 0 {name=l_quartern3_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 2400 0 0 {name=l_quartern3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MQUARTERP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l_quarterp4_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l_quarterp4_g sig_type=std_logic lab=quarter_second}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=l_quarterp4_d sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l_quarterp4_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2400 0 0 {name=MQUARTERN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 2370 0 0 {name=l_quartern4_d sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 1730 2400 0 0 {name=l_quartern4_g sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 1770 2430 0 0 {name=l_quartern4_s sig_type=std_logic lab=quarter_out}
C {devices/lab_pin.sym} 1770 2400 0 0 {name=l_quartern4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MQUARTERN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l_quartern5_d sig_type=std_logic lab=quarter_out}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l_quartern5_g sig_type=std_logic lab=quarter_second}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l_quartern5_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 2400 0 0 {name=l_quartern5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2400 0 0 {name=MQUARTERRESET l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 2370 0 0 {name=l_quarterreset_d sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 2230 2400 0 0 {name=l_quarterreset_g sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 2270 2430 0 0 {name=l_quarterreset_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 2400 0 0 {name=l_quarterreset_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MEIGHTHP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l_eighthp1_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l_eighthp1_g sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l_eighthp1_d sig_type=std_logic lab=eighth_stack}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l_eighthp1_b sig_type=std_logic lab=vdd}
T {second tspc toggle, 407 mhz} 40 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2600 0 0 {name=MEIGHTHP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2570 0 0 {name=l_eighthp2_s sig_type=std_logic lab=eighth_stack}
C {devices/lab_pin.sym} 230 2600 0 0 {name=l_eighthp2_g sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 270 2630 0 0 {name=l_eighthp2_d sig_type=std_logic lab=eighth_first}
C {devices/lab_pin.sym} 270 2600 0 0 {name=l_eighthp2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2600 0 0 {name=MEIGHTHN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2570 0 0 {name=l_eighthn1_d sig_type=std_logic lab=eighth_first}
C {devices/lab_pin.sym} 480 2600 0 0 {name=l_eighthn1_g sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 520 2630 0 0 {name=l_eighthn1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2600 0 0 {name=l_eighthn1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2600 0 0 {name=MEIGHTHP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 2570 0 0 {name=l_eighthp3_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 2600 0 0 {name=l_eighthp3_g sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 770 2630 0 0 {name=l_eighthp3_d sig_type=std_logic lab=eighth_second}
C {devices/lab_pin.sym} 770 2600 0 0 {name=l_eighthp3_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2600 0 0 {name=MEIGHTHN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2570 0 0 {name=l_eighthn2_d sig_type=std_logic lab=eighth_second}
C {devices/lab_pin.sym} 980 2600 0 0 {name=l_eighthn2_g sig_type=std_logic lab=eighth_first}
C {devices/lab_pin.sym} 1020 2630 0 0 {name=l_eighthn2_s sig_type=std_logic lab=eighth_foot}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=l_eighthn2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 2600 0 0 {name=MEIGHTHN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 2570 0 0 {name=l_eighthn3_d sig_type=std_logic lab=eighth_foot}
C {devices/lab_pin.sym} 1230 2600 0 0 {name=l_eighthn3_g sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 1270 2630 0 0 {name=l_eighthn3_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 2600 0 0 {name=l_eighthn3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2600 0 0 {name=MEIGHTHP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2570 0 0 {name=l_eighthp4_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l_eighthp4_g sig_type=std_logic lab=eighth_second}
C {devices/lab_pin.sym} 1520 2630 0 0 {name=l_eighthp4_d sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 1520 2600 0 0 {name=l_eighthp4_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2600 0 0 {name=MEIGHTHN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 2570 0 0 {name=l_eighthn4_d sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 1730 2600 0 0 {name=l_eighthn4_g sig_type=std_logic lab=quarter}
C {devices/lab_pin.sym} 1770 2630 0 0 {name=l_eighthn4_s sig_type=std_logic lab=eighth_out}
C {devices/lab_pin.sym} 1770 2600 0 0 {name=l_eighthn4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=MEIGHTHN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2570 0 0 {name=l_eighthn5_d sig_type=std_logic lab=eighth_out}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l_eighthn5_g sig_type=std_logic lab=eighth_second}
C {devices/lab_pin.sym} 2020 2630 0 0 {name=l_eighthn5_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 2600 0 0 {name=l_eighthn5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2600 0 0 {name=MEIGHTHRESET l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 2570 0 0 {name=l_eighthreset_d sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 2230 2600 0 0 {name=l_eighthreset_g sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 2270 2630 0 0 {name=l_eighthreset_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 2600 0 0 {name=l_eighthreset_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MOUT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l_out1p_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l_out1p_g sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l_out1p_d sig_type=std_logic lab=eighth_b}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l_out1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2800 0 0 {name=MOUT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2770 0 0 {name=l_out1n_d sig_type=std_logic lab=eighth_b}
C {devices/lab_pin.sym} 230 2800 0 0 {name=l_out1n_g sig_type=std_logic lab=eighth}
C {devices/lab_pin.sym} 270 2830 0 0 {name=l_out1n_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 2800 0 0 {name=l_out1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2800 0 0 {name=MOUT2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2770 0 0 {name=l_out2p_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 2800 0 0 {name=l_out2p_g sig_type=std_logic lab=eighth_b}
C {devices/lab_pin.sym} 520 2830 0 0 {name=l_out2p_d sig_type=std_logic lab=clk_seq}
C {devices/lab_pin.sym} 520 2800 0 0 {name=l_out2p_b sig_type=std_logic lab=vdd}
T {drives the sequencer} 540 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2800 0 0 {name=MOUT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 2770 0 0 {name=l_out2n_d sig_type=std_logic lab=clk_seq}
C {devices/lab_pin.sym} 730 2800 0 0 {name=l_out2n_g sig_type=std_logic lab=eighth_b}
C {devices/lab_pin.sym} 770 2830 0 0 {name=l_out2n_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 2800 0 0 {name=l_out2n_b sig_type=std_logic lab=vss}
