ringdown: trimmed tank kicked through the input source, then left to ring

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
.param q_trial = {q_trim}
.param kick = 0.12

.include ../benches/tank_macro.spice

* kick through 100 ohm differential
vsp sp 0 pulse(0 {kick/2} 1n 30p 30p 100p 1)
vsn sn 0 pulse(0 {-kick/2} 1n 30p 30p 100p 1)
rsp sp inp 50
rsn sn inn 50

.include ../scripts/ringdown_measure.spice
.end
