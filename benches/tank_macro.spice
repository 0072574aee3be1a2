* the trimmed tank as the macro loads it, for the tank and ringdown decks: the transconductor, the core with its
* clocks and decision held, dac_source at rest, the off-core inductor and the macro's wire estimates; q_trial is the deck's code

vsupply vdd 0 {vdd}

* enables and trim through 1 k
ven enable_source 0 {vdd}
ren enable_source en 1k
vtune tune_source 0 {vtune_used}
rtune tune_source vtune 1k
vq0 q0_source 0 {vdd*(floor(q_trial/1)%2)}
vq1 q1_source 0 {vdd*(floor(q_trial/2)%2)}
vq2 q2_source 0 {vdd*(floor(q_trial/4)%2)}
vq3 q3_source 0 {vdd*(floor(q_trial/8)%2)}
vq4 q4_source 0 {vdd*(floor(q_trial/16)%2)}
vq5 q5_source 0 {vdd*(floor(q_trial/32)%2)}
rq0 q0_source q0 1k
rq1 q1_source q1 1k
rq2 q2_source q2 1k
rq3 q3_source q3 1k
rq4 q4_source q4 1k
rq5 q5_source q5 1k

xbias vdd 0 en bias_ok vcm ib_gm ib_q ib_cmp ib_clk ib_dac ib_ipk ib_sw bias
xgm vdd 0 inp inn vcm ib_gm en tp tn gm
xtank vdd 0 tp tn vtune q0 q1 q2 q3 q4 q5 en ib_q tank
xinductor tp tn vdd inductor
xload_clk_main ib_clk ib_clk 0 0 sg13_lv_nmos w=4u l=0.3u ng=2 m=1

* core on the tank nodes with its clocks held and l1 and l3 holding dp's decision, so that no latch sits
* metastable: a metastable l1 loads the tank through the preamplifier (Q 64 against 49 at ff_1v32_85c)
vclock_high clock_high 0 {vdd}
vclock_low clock_low 0 {vdd-0.4}
rck1p clock_high ck1p 1k
rck1n clock_low ck1n 1k
rck3p clock_high ck3p 1k
rck3n clock_low ck3n 1k
rfirst_p clock_high xcore.first_p 1k
rfirst_n clock_low xcore.first_n 1k
rdp clock_high xcore.dp 1k
rdn clock_low xcore.dn 1k
xcore vdd 0 en tp tn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tp tn dout dclk core
cdout dout 0 20f
cdclk dclk 0 20f
vdac_sin dac_source 0 0
rdac_sin dac_source dac_sin 50
xsource vdd 0 en dac_sin ib_dac ib_ipk isrc dac_source
xwires 0 tp tn ck1p ck1n ck3p ck3n isrc kresa_wires

* no figure unless the decision is held: l2 follows l1, and the sink's current pulls tp below tn through the
* inductor; a forcing net missing from the core (a net renamed in the drawn cell) would leave a latch metastable
.control
op
let followed = 0
let steered = 0
let followed = v(xcore.second_p) - v(xcore.second_n)
let steered = v(tn) - v(tp)
if followed < 0.2
  echo "tank_macro: l2 does not follow a held l1 (second_p - second_n $&followed V)"
  quit
end
if steered < 50u
  echo "tank_macro: the sink does not steer into tp (tn - tp $&steered V)"
  quit
end
.endc
