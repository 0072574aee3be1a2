clock_shaper: ck1 and ck3 timing and levels, clk_seq run, stop and restart, supply current

.include ../build/xschem/clock_shaper.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/preamp.spice
.include ../build/xschem/cml_latch.spice
.include ../build/xschem/dac_switch.spice

.param vdd=1.2
.param sine_amplitude=0.4 f_clock=3.256e9

vsupply vdd 0 {vdd}
vshaper vdd_shaper 0 {vdd}

* clock sine through 50 ohm
vsine sine_source 0 sin(0 {sine_amplitude} {f_clock})
rsine sine_source clk_sin 50

* power-down with the sine on, en up at 12 ns, stop at 84 ns, en down at 96 ns and up at 101 ns
ven en_source 0 pwl(0 0 12n 0 12.1n {vdd} 96n {vdd} 96.1n 0 101n 0 101.1n {vdd})
ren en_source en 1k
vstop stop_source 0 pwl(0 0 84n 0 84.1n {vdd} 96.5n {vdd} 96.6n 0)
rstop stop_source stop 1k

* the real bias cell, its other outputs into diodes
xbias vdd 0 en bias_ok vcm ib_gm ib_q ib_cmp ib_clk ib_dac ib_ipk ib_sw bias
xdiode_gm ib_gm ib_gm 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xdiode_q ib_q ib_q 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xdiode_dac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xdiode_ipk ib_ipk ib_ipk 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
rvcm vcm 0 100k

xdut vdd_shaper 0 en clk_sin ib_clk stop ck1p ck1n ck3p ck3n clk_seq clock_shaper

* loads: the comparator's three latches and the dac_switch clock converter on ck1, wires as in the macro
vtank tank_source 0 {vdd}
vtank_step step_source 0 pulse({vdd-0.01} {vdd+0.01} 0 50p 50p 1.5n 3n)
rtank_p tank_source tank_p 100
rtank_n step_source tank_n 100
xcore vdd 0 en tank_p tank_n ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc switch_p switch_n dout dclk core
rswitch_p vdd switch_p 100
rswitch_n vdd switch_n 100
rsink isrc 0 6k
cdout dout 0 20f
cdclk dclk 0 20f
xwire_ck1p ck1p 0 cparasitic c=15f
xwire_ck1n ck1n 0 cparasitic c=15f
xwire_ck3p ck3p 0 cparasitic c=15f
xwire_ck3n ck3n 0 cparasitic c=15f

* the sequencer's clock input
xseq_p clk_seq_load clk_seq vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xseq_n clk_seq_load clk_seq 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1

.control
save v(clk_sin) v(ck1p) v(ck1n) v(ck3p) v(ck3n) v(clk_seq) i(vshaper) v(vdd)
tran 2p 171n

* rising edges of clk_seq: 8 periods running, the stop, 8 periods after the restart
let half = v(vdd)[0] / 2
let count = length(time)
let high = v(clk_seq) gt half
let before = high[0,count-2]
let after = high[1,count-1]
let edge_time = time[1,count-1]
let rising = after * (1 - before)
let running = (edge_time ge 62n) * (edge_time lt 81.656n)
let stopped = (edge_time ge 85n) * (edge_time lt 96n)
let restarted = (edge_time ge 151n) * (edge_time lt 170.656n)
let clk_seq_edges = mean(rising * running) * length(running)
let clk_seq_stopped_edges = mean(rising * stopped) * length(stopped)
let clk_seq_restart_edges = mean(rising * restarted) * length(restarted)
meas tran seq_first when v(clk_seq)=half rise=1 td=12n
meas tran seq_again when v(clk_seq)=half rise=1 td=101n
let clk_seq_start_ns = (seq_first - 12n) * 1e9
let clk_seq_restart_ns = (seq_again - 101n) * 1e9

* delays from the sine's rising zero crossing at the pin, 50 ns after en
meas tran sine_cross when v(clk_sin)=0 rise=1 td=62n
meas tran ck1_cross when v(ck1p)=v(ck1n) rise=1 td=sine_cross
meas tran ck3_cross when v(ck3p)=v(ck3n) rise=1 td=sine_cross
meas tran ck1_fall when v(ck1p)=v(ck1n) fall=1 td=ck1_cross
meas tran ck1_next when v(ck1p)=v(ck1n) rise=1 td=ck1_fall
let ck1_delay_ps = (ck1_cross - sine_cross) * 1e12
let ck3_delay_ps = (ck3_cross - sine_cross) * 1e12
let ck3_lead_ps = (ck1_cross - ck3_cross) * 1e12
let duty_pct = (ck1_fall - ck1_cross) / (ck1_next - ck1_cross) * 100

* levels per side
meas tran ck1_pp pp v(ck1p) from=62n to=67n
meas tran ck3_pp pp v(ck3p) from=62n to=67n
meas tran ck1_top max v(ck1p) from=62n to=67n
meas tran ck3_top max v(ck3p) from=62n to=67n
let ck1_swing_mv = ck1_pp * 1e3
let ck3_swing_mv = ck3_pp * 1e3
let ck1_top_drop_mv = (v(vdd)[0] - ck1_top) * 1e3
let ck3_top_drop_mv = (v(vdd)[0] - ck3_top) * 1e3

* supply current over whole clock periods: 40 running, 30 in power-down
meas tran idd_run avg i(vshaper) from=62n to=74.2849n
meas tran idd_off avg i(vshaper) from=2n to=11.2137n
let idd_ma = -idd_run * 1e3
let idd_pd_ua = -idd_off * 1e6

print ck1_delay_ps ck3_delay_ps ck3_lead_ps duty_pct ck1_swing_mv ck3_swing_mv ck1_top_drop_mv ck3_top_drop_mv
print idd_ma idd_pd_ua clk_seq_edges clk_seq_stopped_edges clk_seq_restart_edges clk_seq_start_ns clk_seq_restart_ns
.endc
.end
