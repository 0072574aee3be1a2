polarity: a decision steers the dac sink to the tank node that the comparator found higher

.include ../spice/inductor.spice

.param vdd=1.2 corner_index=0
.include ../trim/trim.spice
.param clock_amplitude=0.4 dac_amplitude=0.3 input_step=20m

vsupply vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
vstop stop_source 0 {vdd}
rstop stop_source stop 1k

* bias, unused currents into diodes
xbias vdd 0 en bias_ok vcm ib_gm ib_q ib_cmp ib_clk ib_dac ib_ipk ib_sw bias
xmgm ib_gm ib_gm 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xmq ib_q ib_q 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1

* clock and dac sine through 50 ohm
vclock clock_drive 0 sin(0 {clock_amplitude} 3.256g)
rclock clock_drive clk_sin 50
xclock vdd 0 en clk_sin ib_clk stop ck1p ck1n ck3p ck3n clk_seq clock_shaper
xmseqp clk_seq_load clk_seq vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xmseqn clk_seq_load clk_seq 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
vdac dac_drive 0 sin(0 {dac_amplitude} 3.256g 0 0 {dac_phase})
rdac dac_drive dac_sin 50
xsource vdd 0 en dac_sin ib_dac ib_ipk isrc dac_source

* comparator input from a tank-like source: inp above inn, then below from 6 ns
vinp inp_drive vdd pwl(0 {input_step/2} 6n {input_step/2} 6.05n {-input_step/2})
vinn inn_drive vdd pwl(0 {-input_step/2} 6n {-input_step/2} 6.05n {input_step/2})
rinp inp_drive inp 1.5k
rinn inn_drive inn 1.5k

* switch drains on the inductor, the tank capacitance as mim
xcore vdd 0 en inp inn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tp tn dout dclk core
vprobe_p tank_p tp 0
vprobe_n tank_n tn 0
xinductor tank_p tank_n vdd inductor
xctank_p tank_p 0 cap_cmim w=37u l=37u m=1
xctank_n tank_n 0 cap_cmim w=37u l=37u m=1
cdout dout 0 20f
cdclk dclk 0 20f
xwire_ck1p ck1p 0 cparasitic c=15f
xwire_ck1n ck1n 0 cparasitic c=15f
xwire_ck3p ck3p 0 cparasitic c=15f
xwire_ck3n ck3n 0 cparasitic c=15f
xwire_isrc isrc 0 cparasitic c=10f

.control
save i(vprobe_p) i(vprobe_n)
tran 2p 12n
meas tran high_p avg i(vprobe_p) from=3n to=6n
meas tran high_n avg i(vprobe_n) from=3n to=6n
meas tran low_p avg i(vprobe_p) from=9n to=12n
meas tran low_n avg i(vprobe_n) from=9n to=12n
let sign_high = (high_p - high_n)/(high_p + high_n)
let sign_low = (low_n - low_p)/(low_p + low_n)
let feedback_sign = (sign_high + sign_low - abs(sign_high - sign_low))/2
print sign_high sign_low feedback_sign
rusage time
.endc
.end
