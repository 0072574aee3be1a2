tank: transconductor, tank and inductor after the corner's trim, loaded by the comparator input and the dac switch

.include ../build/xschem/bias.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/tank.spice
.include ../build/xschem/preamp.spice
.include ../build/xschem/dac_switch.spice
.include ../build/xschem/dac_source.spice
.include ../spice/inductor.spice

.param vdd=1.2 corner_index=0
.include ../trim/trim.spice
* a trial trim in place of the recorded one: --at q_set=N --at vtune_set=V
.param q_set=-1 vtune_set=-1
.param q_trim = {q_set < 0 ? q_code : q_set}
.param vtune_used = {vtune_set < 0 ? vtune_trim : vtune_set}
.param q_case=0
.param q_trial = {max(0, min(63, q_trim + (q_case == 1 ? -1 : q_case == 2 ? 1 : 0)))}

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

* input through 100 ohm differential
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

xbias vdd 0 en bias_ok vcm ib_gm ib_q ib_cmp ib_clk ib_dac ib_ipk ib_sw bias
xgm vdd 0 inp inn vcm ib_gm en tp tn gm
xtank vdd 0 tp tn vtune q0 q1 q2 q3 q4 q5 en ib_q tank
xinductor tp tn vdd inductor

* comparator input and dac switch on the tank, decision and clock held static
xpreamp vdd 0 tp tn preamp_outp preamp_outn ib_cmp vbn preamp
vdecision_high decision_high 0 {vdd}
vdecision_low decision_low 0 {vdd-0.4}
rdp decision_high dp 1k
rdn decision_low dn 1k
rckp decision_high ckp 1k
rckn decision_low ckn 1k
xswitch vdd 0 en ib_sw dp dn ckp ckn isrc tp tn dout dclk dac_switch
cdout dout 0 20f
cdclk dclk 0 20f
vdac_sin dac_source 0 0
rdac_sin dac_source dac_sin 50
xsource vdd 0 en dac_sin ib_dac ib_ipk isrc dac_source

* transconductance copy with its outputs held at vdd
vgsp gsp 0 dc 0 ac 0.5
vgsn gsn 0 dc 0 ac -0.5
rgsp gsp ginp 50
rgsn gsn ginn 50
xbias_gm vdd 0 en bias_ok_gm vcm_gm ib_gm_copy ib_q_copy ib_cmp_copy ib_clk_copy ib_dac_copy ib_ipk_copy ib_sw_copy bias
xgm_copy vdd 0 ginp ginn vcm_gm ib_gm_copy en gm_outp gm_outn gm
vgm_p vdd gm_outp 0
vgm_n vdd gm_outn 0
xload_q ib_q_copy ib_q_copy 0 0 sg13_lv_nmos w=2.5u l=1u ng=2 m=1
xload_cmp ib_cmp_copy ib_cmp_copy 0 0 sg13_lv_nmos w=4u l=0.3u ng=2 m=1
xload_clk ib_clk_copy ib_clk_copy 0 0 sg13_lv_nmos w=4u l=0.3u ng=2 m=1
xload_dac ib_dac_copy ib_dac_copy 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xload_ipk ib_ipk_copy ib_ipk_copy 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xload_sw ib_sw_copy ib_sw_copy 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xload_clk_main ib_clk ib_clk 0 0 sg13_lv_nmos w=4u l=0.3u ng=2 m=1

.include ../scripts/tank_measure.spice
.end
