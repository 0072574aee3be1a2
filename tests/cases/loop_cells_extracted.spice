* flat core as an extraction gives it: renumbered devices, isrc on either side of the channel
.subckt core vdd vss en inp inn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tp tn dout dclk
X4 dp second_n net_88_215_17_7 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X19 tn dn isrc vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X401 isrc dp tp vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Cw0 ck1n ck1p 1.47223e-14
.ends core
