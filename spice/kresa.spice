* kresa macro above its leaf cells

.subckt kresa vdd vss inp inn tp tn clk_sin dac_sin vtune q0 q1 q2 q3 q4 q5 en dout dclk valid
xbias vdd vss en bias_ok vcm ib_gm ib_q ib_cmp ib_clk ib_dac ib_ipk ib_sw bias
xgm vdd vss inp inn vcm ib_gm en_gm tp tn gm
xtank vdd vss tp tn vtune q0 q1 q2 q3 q4 q5 en_q ib_q tank
xcore vdd vss en tp tn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tp tn dout dclk core
xsource vdd vss en dac_sin ib_dac ib_ipk isrc dac_source
xclock vdd vss en clk_sin ib_clk stop ck1p ck1n ck3p ck3n clk_seq clock_shaper
xsequencer vdd vss en bias_ok clk_seq en_gm en_q valid stop sequencer_io

xwires vss tp tn ck1p ck1n ck3p ck3n isrc kresa_wires
.ends

* estimated wire loads of the macro's routing, also placed by the tank decks and the trim's phase deck
.subckt kresa_wires vss tp tn ck1p ck1n ck3p ck3n isrc
xwire_tp tp vss cparasitic c=30f
xwire_tn tn vss cparasitic c=30f
xwire_ck1p ck1p vss cparasitic c=15f
xwire_ck1n ck1n vss cparasitic c=15f
xwire_ck3p ck3p vss cparasitic c=15f
xwire_ck3n ck3n vss cparasitic c=15f
xwire_isrc isrc vss cparasitic c=10f
.ends
