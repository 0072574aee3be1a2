startup: bias cell with its loads, after supply ramps of 1 us and 1 ms with en high and after an enable wake-up

.include ../build/xschem/bias.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/tank.spice
.include ../spice/inductor.spice

.param vdd=1.2 corner_index=0

* reference current of the design at each corner, from the enable wake-up at full supply: the current of one
* R1 strip, that is one of the core's eight units, which a five-finger output mirror copies
.param iref_design = {corner_index == 0 ? 25.8u : corner_index == 1 ? 17.0u : corner_index == 2 ? 24.5u : corner_index == 3 ? 28.2u : 39.3u}
vdesign design 0 {iref_design}

.subckt loaded_bias supply en
xbias supply 0 en bias_ok vcm ib_gm ib_q ib_cmp ib_clk ib_dac ib_ipk ib_sw bias
rinp inp 0 50
rinn inn 0 50
xgm supply 0 inp inn vcm ib_gm gm_off tp tn gm
rgm_off gm_off 0 1k
xtank supply 0 tp tn 0 0 0 0 0 0 0 q_off ib_q tank
rq_off q_off 0 1k
xinductor tp tn supply inductor
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=0.3u ng=2 m=1
xload_clk ib_clk ib_clk 0 0 sg13_lv_nmos w=4u l=0.3u ng=2 m=1
xload_dac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xload_ipk ib_ipk ib_ipk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xload_sw ib_sw ib_sw 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
cload_ok bias_ok 0 10f
.ends loaded_bias

* 1 us and 1 ms supply ramps, en tied high through 10 k
vfast fast 0 pwl(0 0 1u {vdd})
rfast_en fast fast_en 10k
xfast fast fast_en loaded_bias
vslow slow 0 pwl(0 0 1m {vdd})
rslow_en slow slow_en 10k
xslow slow slow_en loaded_bias

* wake-up at full supply, and power-down
vwake wake 0 {vdd}
vwake_en wake_en_source 0 pwl(0 0 2u 0 2.0001u {vdd})
rwake_en wake_en_source wake_en 1k
xwake wake wake_en loaded_bias
vsleep sleep 0 {vdd}
rsleep_en sleep_en 0 1k
xsleep sleep sleep_en loaded_bias

* kit resistors of the reference and start-up legs, measured at the corner
xr1 r1_top 0 0 rppd w=1e-6 l=16e-6 m=1 b=0
ir1 0 r1_top 10u
xrs rs_top 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
irs 0 rs_top 10u
xrinj rinj_top 0 0 rppd w=1e-6 l=10e-6 m=1 b=0
irinj 0 rinj_top 10u

.include ../scripts/startup_measure.spice

.end
