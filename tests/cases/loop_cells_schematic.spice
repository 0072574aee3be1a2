* core and dac_switch as the schematic gives them, cut to the steering pair and one neighbour
.subckt dac_switch vdd vss en ib_sw dp dn ckp ckn isrc tp tn dout dclk
XM7 mirror_p dn tail_p vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM29 tp dp isrc vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM30 tn dn isrc vss sg13_lv_nmos w=2u l=0.13u
+ ng=1 m=1
.ends
.subckt core vdd vss en inp inn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tp tn dout dclk
xl3a vdd vss second_p second_n ck3n ck3p dp dn vbn cml_latch
xswitch vdd vss en ib_sw dp dn ck1n ck1p isrc tp tn dout dclk dac_switch
.ends
.subckt cml_latch vdd vss dp dn ckp ckn qp qn vbn
XM1 qn dp track vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends
