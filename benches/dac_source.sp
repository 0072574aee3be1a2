dac_source in the loop's conditions: steering pair on l3, tank on the inductor, dout and dclk

.include ../build/xschem/dac_source.spice
.include ../build/xschem/dac_switch.spice
.include ../build/xschem/cml_latch.spice
.include ../build/xschem/preamp.spice
.include ../build/xschem/bias.spice
.include ../spice/inductor.spice

.param corner_index=0
.param vdd=1.2
.param f_clock=3.256e9 period={1/f_clock}
.param sine_amplitude=0.3
* en rises at enable_at from enable_level; enable_level = vdd starts from the operating point with en high
.param enable_at=0.1n enable_level={vdd}

* clock levels of the clock shaper per corner (high 50 mV below vdd), latch swing of l2
.param clock_swing={corner_index == 0 ? 0.71 : corner_index == 1 ? 0.42 : corner_index == 2 ? 0.45 : 0.9}
.param clock_high={vdd - 0.05} clock_low={vdd - 0.05 - clock_swing}
.param data_swing={corner_index == 0 ? 0.52 : corner_index <= 2 ? 0.46 : 0.61}
.param edge=50p
* dac_sin phase that puts the sink's minimum at l3's switching instant
.param sine_phase={corner_index == 0 ? -83.6 : corner_index == 1 ? -80.6 : corner_index == 2 ? -75.6 : corner_index == 3 ? -80.6 : -81.6}

vsupply vdd 0 {vdd}

* enable
ven en_source 0 pwl(0 {enable_level} {enable_at} {enable_level} {enable_at + 50p} {vdd})
ren en_source en 1k

* dac_sin through 50 ohm
vsine sine_source 0 sin(0 {sine_amplitude} {f_clock} 0 0 {sine_phase})
rsine sine_source dac_sin 50

* ck1 rises at k period; ck3 10 ps later, as the clock shaper gives; each side through 50 ohm
vck1p ck1p_source 0 pulse({clock_low} {clock_high} {period - edge/2} {edge} {edge} {period/2 - edge} {period})
vck1n ck1n_source 0 pulse({clock_high} {clock_low} {period - edge/2} {edge} {edge} {period/2 - edge} {period})
vck3p ck3p_source 0 pulse({clock_low} {clock_high} {period - edge/2 + 10p} {edge} {edge} {period/2 - edge} {period})
vck3n ck3n_source 0 pulse({clock_high} {clock_low} {period - edge/2 + 10p} {edge} {edge} {period/2 - edge} {period})
rck1p ck1p_source ck1p 50
rck1n ck1n_source ck1n 50
rck3p ck3p_source ck3p 50
rck3n ck3n_source ck3n 50
xwire_ck1p ck1p 0 cparasitic c=15f
xwire_ck1n ck1n 0 cparasitic c=15f
xwire_ck3p ck3p 0 cparasitic c=15f
xwire_ck3n ck3n 0 cparasitic c=15f

* decisions from l2 while l3 holds: 16 periods of runs and changes, + + + - + - - - + + - + + - - +
* each side switches 60 ps after ck1 rises, at the latch's levels through its load
.param high={vdd} low={vdd - data_swing} t1={period + 60p} t2={period + 100p}
vdata_p data_p_source 0 pwl(0 {high} {t1} {high} {t1+3*period} {high} {t2+3*period} {low} {t1+4*period} {low} {t2+4*period} {high}
+ {t1+5*period} {high} {t2+5*period} {low} {t1+8*period} {low} {t2+8*period} {high} {t1+10*period} {high} {t2+10*period} {low}
+ {t1+11*period} {low} {t2+11*period} {high} {t1+13*period} {high} {t2+13*period} {low} {t1+15*period} {low} {t2+15*period} {high}
+ {t1+16*period} {high}) r={t1}
vdata_n data_n_source 0 pwl(0 {low} {t1} {low} {t1+3*period} {low} {t2+3*period} {high} {t1+4*period} {high} {t2+4*period} {low}
+ {t1+5*period} {low} {t2+5*period} {high} {t1+8*period} {high} {t2+8*period} {low} {t1+10*period} {low} {t2+10*period} {high}
+ {t1+11*period} {high} {t2+11*period} {low} {t1+13*period} {low} {t2+13*period} {high} {t1+15*period} {high} {t2+15*period} {low}
+ {t1+16*period} {low}) r={t1}
xrdata_p data_p_source second_p 0 rppd w=1e-6 l=2.75e-6 m=1 b=0
xrdata_n data_n_source second_n 0 rppd w=1e-6 l=2.75e-6 m=1 b=0

* bias cell; the preamplifier's swing loop gives the latch tail bias vbn, its inputs on the tank's common mode
xbias vdd 0 en bias_ok vcm ib_gm ib_q ib_cmp ib_clk ib_dac ib_ipk ib_sw bias
xdiode_gm ib_gm ib_gm 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xdiode_q ib_q ib_q 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xdiode_clk ib_clk ib_clk 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
rvcm vcm 0 100k
xpre vdd 0 vdd vdd pre_p pre_n ib_cmp vbn preamp

* l3 as in the core: two latch cells, open while ck3p < ck3n
xl3a vdd 0 second_p second_n ck3n ck3p dp dn vbn cml_latch
xl3b vdd 0 second_p second_n ck3n ck3p dp dn vbn cml_latch
xwire_dp dp 0 cparasitic c=20f
xwire_dn dn 0 cparasitic c=20f

xdut vdd 0 en dac_sin ib_dac ib_ipk isrc dac_source
xwire_isrc isrc 0 cparasitic c=10f
* dout's flop on ck1's falling edge, as in the core
xswitch vdd 0 en ib_sw dp dn ck1n ck1p isrc tp tn dout dclk dac_switch
cdout dout 0 20f
cdclk dclk 0 20f

* tank: the off-core inductor and about 2.1 pF of mim a node
xinductor tp tn vdd inductor
xtank_p tp 0 cap_cmim w=37.5e-6 l=37.5e-6 m=1
xtank_n tn 0 cap_cmim w=37.5e-6 l=37.5e-6 m=1
xwire_tp tp 0 cparasitic c=30f
xwire_tn tn 0 cparasitic c=30f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(dp) v(dn) v(dout) v(dclk) v(dac_sin) v(isrc) v(tp) v(tn) v(xdut.common) v(xdut.amp_out)
+ @n.xswitch.xm29.nsg13_lv_nmos[ids] @n.xswitch.xm30.nsg13_lv_nmos[ids]
* 40 ns from the operating point: the ac-coupled gates' mean moves with the sine for about 30 ns;
* the last 16 periods read as a run that steps en from power-down and records 110 ns later
tran 1p 40n 0 4p
let isink = @n.xswitch.xm29.nsg13_lv_nmos[ids] + @n.xswitch.xm30.nsg13_lv_nmos[ids]
let gates = v(dp) - v(dn)
wrdata dac_loop.txt isink gates v(dp) v(dn) v(vdd) v(dout) v(dclk) v(dac_sin) v(isrc) v(tp) v(tn) v(xdut.common) v(xdut.amp_out)
rusage time
.endc
.end
