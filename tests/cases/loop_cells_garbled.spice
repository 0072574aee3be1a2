* a core that never ends
.subckt core vdd vss en inp inn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tp tn dout dclk
X19 tn dn isrc vss sg13_lv_nmos w=2u l=0.13u
X401 isrc dp tp vss sg13_lv_nmos w=2u l=0.13u
