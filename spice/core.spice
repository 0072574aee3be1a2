* kresa core: comparator and dac switches, drawn as one cell
.subckt core vdd vss en inp inn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tp tn dout dclk
xpre vdd vss inp inn pre_p pre_n ib_cmp vbn preamp

* l1 and l3 are two latch cells in parallel, l2 drives only l3
xl1a vdd vss pre_p pre_n ck1n ck1p first_p first_n vbn cml_latch
xl1b vdd vss pre_p pre_n ck1n ck1p first_p first_n vbn cml_latch
xl2 vdd vss first_p first_n ck1p ck1n second_p second_n vbn cml_latch
xl3a vdd vss second_p second_n ck3n ck3p dp dn vbn cml_latch
xl3b vdd vss second_p second_n ck3n ck3p dp dn vbn cml_latch

* clock pins crossed: dout's flop samples on ck1's falling edge, half a period after l1's
xswitch vdd vss en ib_sw dp dn ck1n ck1p isrc tp tn dout dclk dac_switch

.ends
