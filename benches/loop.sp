kresa whole loop: wake-up, replica at 806 MHz, applied level and power
.include ../spice/kresa.spice
.include ../spice/sequencer.spice
.include ../spice/inductor.spice
.include ../trim/trim.spice

.param corner_index=0 input_dbfs=-6
.param f_in=2.450e9 f_clock=3.256e9
.param clock_amplitude=0.4 dac_amplitude=0.3
.param input_peak={pwr(10,input_dbfs/20)*ipk_measured/gm_measured}

* supply and enable
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en_drive 0 pulse(0 {vdd} 20n 200p 200p 1 2)
ren en_drive en 1k

* clock and dac sine, 50 ohm sources
vclock clock_drive 0 sin(0 {clock_amplitude} {f_clock} 0 0 0)
rclock clock_drive clk_sin 50
vdac dac_drive 0 sin(0 {dac_amplitude} {f_clock} 0 0 {dac_phase})
rdac dac_drive dac_sin 50

* input tone, open-circuit amplitude input_peak differential, 100 ohm differential
vinp inp_drive 0 sin(0 {input_peak/2} {f_in} 0 0 0)
vinn inn_drive 0 sin(0 {input_peak/2} {f_in} 0 0 180)
rinp inp_drive inp 50
rinn inn_drive inn 50

* trim pins
vtune tune_drive 0 {vtune_trim}
rtune tune_drive vtune 1k
vq0 q0_drive 0 {vdd * (floor(q_code/1) - 2*floor(q_code/2))}
vq1 q1_drive 0 {vdd * (floor(q_code/2) - 2*floor(q_code/4))}
vq2 q2_drive 0 {vdd * (floor(q_code/4) - 2*floor(q_code/8))}
vq3 q3_drive 0 {vdd * (floor(q_code/8) - 2*floor(q_code/16))}
vq4 q4_drive 0 {vdd * (floor(q_code/16) - 2*floor(q_code/32))}
vq5 q5_drive 0 {vdd * (floor(q_code/32) - 2*floor(q_code/64))}
rq0 q0_drive q0 1k
rq1 q1_drive q1 1k
rq2 q2_drive q2 1k
rq3 q3_drive q3 1k
rq4 q4_drive q4 1k
rq5 q5_drive q5 1k

xdut vdd vss inp inn tp tn clk_sin dac_sin vtune q0 q1 q2 q3 q4 q5 en dout dclk valid kresa
xinductor tp tn vdd inductor
cdout dout 0 20f
cdclk dclk 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(dclk) v(valid) v(xdut.clk_seq) i(vvdd)
+ @n.xdut.xgm.xm1.nsg13_lv_nmos[ids] @n.xdut.xgm.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xtank.xmcrossp.nsg13_lv_nmos[ids] @n.xdut.xtank.xmcrossn.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xswitch.xm29.nsg13_lv_nmos[ids] @n.xdut.xcore.xswitch.xm30.nsg13_lv_nmos[ids]
+ @n.xdut.xgm.xmdiode.nsg13_lv_nmos[ids] @n.xdut.xtank.xmdiode.nsg13_lv_nmos[ids]
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(xdut.xcore.dp) v(xdut.xcore.dn)
* reltol 1e-3 and 5 ps steps read the same power, wake-up, level and pulse as 1e-4 and 2 ps in half the time
option reltol=1e-3
tran 5p 235n 0 5p
let isupply = i(vvdd)
let igm_p = @n.xdut.xgm.xm1.nsg13_lv_nmos[ids]
let igm_n = @n.xdut.xgm.xm2.nsg13_lv_nmos[ids]
let iq_p = @n.xdut.xtank.xmcrossp.nsg13_lv_nmos[ids]
let iq_n = @n.xdut.xtank.xmcrossn.nsg13_lv_nmos[ids]
let isink = @n.xdut.xcore.xswitch.xm29.nsg13_lv_nmos[ids] + @n.xdut.xcore.xswitch.xm30.nsg13_lv_nmos[ids]
let ib_gm = @n.xdut.xgm.xmdiode.nsg13_lv_nmos[ids]
let ib_q = @n.xdut.xtank.xmdiode.nsg13_lv_nmos[ids]
wrdata loop.dat v(dout) v(dclk) v(valid) v(xdut.clk_seq) isupply igm_p igm_n iq_p iq_n isink ib_gm ib_q
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(xdut.xcore.dp) v(xdut.xcore.dn)
let enable_at = 20e-9
let record_from = 150e-9
* tails by design: gm 16 ib_gm; tank 15 ib_q plus half of ib_q a code step
let gm_mirror = 16
let q_base_mirror = 15
let q_step_mirror = 0.5
let ib_gm_nominal = 25e-6
let ib_q_nominal = 20e-6
print enable_at record_from gm_mirror q_base_mirror q_step_mirror ib_gm_nominal ib_q_nominal
rusage time
.endc
.end
