kresa power-down supply current with clock and dac sine running
.include ../spice/kresa.spice
.include ../spice/sequencer.spice
.include ../spice/inductor.spice
.include ../trim/trim.spice

.param corner_index=0
.param f_in=2.450e9 f_clock=3.256e9
.param clock_amplitude=0.4 dac_amplitude=0.3 input_peak=0.05

vvdd vdd 0 {vdd}
vvss vss 0 0
ven en_drive 0 0
ren en_drive en 1k

vclock clock_drive 0 sin(0 {clock_amplitude} {f_clock} 0 0 0)
rclock clock_drive clk_sin 50
vdac dac_drive 0 sin(0 {dac_amplitude} {f_clock} 0 0 {dac_phase})
rdac dac_drive dac_sin 50
vinp inp_drive 0 sin(0 {input_peak/2} {f_in} 0 0 0)
vinn inn_drive 0 sin(0 {input_peak/2} {f_in} 0 0 180)
rinp inp_drive inp 50
rinn inn_drive inn 50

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

* the supply's mean over whole clock periods, after 10 ns of running sines
.tran 1p 30n 0 5p
.meas tran idd_mean avg i(vvdd) from=10n to={10n + 60/f_clock}
.meas tran idd_ua param='-idd_mean * 1e6'
.end
