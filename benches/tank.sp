tank: transconductor, tank and inductor after the corner's trim, loaded as in the macro

.include ../build/xschem/bias.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/tank.spice
.include ../build/xschem/preamp.spice
.include ../build/xschem/cml_latch.spice
.include ../build/xschem/dac_switch.spice
.include ../spice/core.spice
.include ../build/xschem/dac_source.spice
.include ../spice/inductor.spice
.include ../spice/kresa.spice

.param vdd=1.2 corner_index=0
.include ../trim/trim.spice
* a trial trim in place of the recorded one: --at q_set=N --at vtune_set=V
.param q_set=-1 vtune_set=-1
.param q_trim = {q_set < 0 ? q_code : q_set}
.param vtune_used = {vtune_set < 0 ? vtune_trim : vtune_set}
.param q_case=0
.param q_trial = {max(0, min(63, q_trim + (q_case == 1 ? -1 : q_case == 2 ? 1 : 0)))}

.include ../benches/tank_macro.spice

* input through 100 ohm differential
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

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

.include ../scripts/tank_measure.spice
.end
