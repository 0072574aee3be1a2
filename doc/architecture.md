# Kresa architecture

Kresa takes the LNA output at fc = 2.442 GHz, samples it at fs = 4fc/3 = 3.256 GHz (T = 307.1 ps) and
places the replica at fs/4 = 814 MHz. The loop is second order and single bit: a degenerated
transconductor drives an LC tank whose loss is partly cancelled by a cross-coupled pair, a clocked
comparator decides the sign of the tank voltage once per period, and a raised-cosine current DAC pulls a
shaped current pulse out of the tank node that was found higher. The source design is "A 1.3V 26mW
3.2GS/s Undersampled LC Bandpass Sigma-Delta ADC for a SDR ISM-band Receiver in 130nm CMOS" (Beilleau,
Aboushady, Montaudon, Cathelin), sections II and III.

## Block diagram

```
 inp,inn --[ gm ]----------+------- tp,tn ------[ inductor 2 x 2 nH to vdd ] (off core)
   (cap_cmim, rppd bias)   |  [ tank ] MIM, varactors,   |
             vtune --------+  cross pair, Q trim <-------|--- q[5:0], en_q
                           |                             |
                           +--> [ comparator ] preamp, L1 L2 L3 -- dp,dn --> [ dac_switch ] steering pair
                                   ^ ck1, ck3                                  -> tp, tn
 clk_sin --[ clock_shaper ]-- ck1, ck3, clk_seq (fs/8)                          dout, dclk
 dac_sin --[ dac_source ] sine-driven sink, limited at Ipk ------- isrc ------->|
 en -------[ bias ] constant-gm reference, start-up, bias_ok, vcm, ib_*
 en, bias_ok, clk_seq --[ sequencer ] --> en_gm, en_q, valid, stop
```

## Conventions

Every current input `ib_*` of a block is a current that the bias block sources from vdd into a
diode-connected NMOS inside the receiving block, which mirrors it where needed. A current input that
carries no current turns its block off. Enables and trim bits are CMOS levels, high is on.

Clocks are CML pairs from the clock shaper. ck1's high level is 30 to 70 mV below vdd and its swing is
0.42 to 0.91 V per side over the corners (0.71 V at typical). The sampling edge of L1 is the rising
edge of ck1p - ck1n: L1 tracks while ck1p < ck1n and holds while ck1p > ck1n, and L2 tracks while
ck1p > ck1n. ck3 comes from the same stage as ck1 and carries a gate load like three latches' clock pairs,
so it lags ck1 slightly; L3 tracks while ck3p < ck3n. A 1 um by 36 um rppd from ck3p to the shaper's
footer node pulls ck3p below ck3n on average, so L3 opens earlier by that offset over ck3's edge rate,
more where ck3 is slow: its opening, 4 to 19 ps after ck1's falling edge, tracks the corner, and the loop
delay from a tank-amplitude sine to the switching instant reads 0.77 to 0.81 T (budget 0.80 T, row
loop_delay 0.76 to 0.84 T). ck3's swing is lower than ck1's (0.26 V per side at ss_1v08_m20c), and
its high level sits up to 0.23 V below vdd. The divide-by-eight takes ck1.

The preamplifier has two resistor-loaded stages (8 um pairs, 0.8 and 0.6 mA, rppd loads of 1 um by
3.1 um), about 0.85 V of common mode into L1.

dp > dn means that the comparator found tp above tn at L1's sampling edge. L3's CML outputs drive the
steering pair directly (the device on tp has its gate on dp), so the sink current goes into tp, which
pulls tp down (the other sign is unstable), and dout is high. dout comes from a CML-to-CMOS converter
on L3's outputs and is retimed by a flip-flop on the converted ck1; dclk is that clock through a chain
that copies the flop's delay, so dout changes about half a period from dclk's rising edge and is stable
there. That holds on the core's schematic (dac_dout_margin in the README). On the drawn core's extraction a
late decision moves dout as close as 17.2 ps to dclk's rising edge at tt_1v20_27c (runs ext1 to ext4 in
sweeps/loop-extracted.md), so a flop clocked by dclk can take a wrong bit. The clock converter is an
AC-coupled push-pull stage followed by a self-biased inverter that restores the duty cycle.

## Top ports (`kresa`)

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply |
| inp, inn | input | RF input, AC-coupled on chip by cap_cmim, biased from vcm through rppd |
| clk_sin | input | 3.256 GHz sine, AC-coupled, 0.4 V peak open-circuit through 50 ohm in every bench |
| dac_sin | input | 3.256 GHz sine locked to clk_sin, 0.3 V peak open-circuit through 50 ohm in every bench, leading clk_sin by the trim's dac_phase in degrees: sin(2π fs t + dac_phase) against clk_sin's sin(2π fs t), both at their sources |
| tp, tn | inout | tank nodes, to the off-core inductor (2 x 2 nH to vdd) |
| vtune | input | varactor bias, 0 to vdd |
| q0 to q5 | input | Q-enhancement trim code, CMOS |
| en | input | enable, asynchronous, low is power-down |
| dout, dclk | output | bitstream and bit clock, CMOS, 20 fF bench load each |
| valid | output | high once the wake-up sequence is complete |

## Leaf ports

| cell | ports, in order |
|---|---|
| bias | vdd vss en bias_ok vcm ib_gm ib_q ib_cmp ib_clk ib_dac ib_ipk ib_sw |
| gm | vdd vss inp inn vcm ib_gm en_gm outp outn |
| tank | vdd vss tp tn vtune q0 q1 q2 q3 q4 q5 en_q ib_q |
| preamp | vdd vss inp inn outp outn ib_cmp vbn |
| cml_latch | vdd vss dp dn ckp ckn qp qn vbn |
| dac_source | vdd vss en dac_sin ib_dac ib_ipk isrc |
| dac_switch | vdd vss en ib_sw dp dn ckp ckn isrc tp tn dout dclk |
| clock_shaper | vdd vss en clk_sin ib_clk stop ck1p ck1n ck3p ck3n clk_seq |

Above the leaves, in SPICE: `core` (vdd vss en inp inn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tp tn dout
dclk), the comparator (the preamp and five cml_latch instances sharing the preamp's tail bias vbn) and the
dac_switch, which are drawn together as one cell so that the nets between the latches, the clocks and dp, dn
are drawn and extracted; `inductor` (tp tn vdd), the lumped model of the off-core part; and `kresa`, the
macro. The core's comparator inputs (inp, inn) and switch drains (tp, tn) are separate ports, joined on the
tank nodes in the macro, so that the comparator bench can drive the input through a tank-like source while
the switch drains load a tank of their own.

## Changes from the plan

| block | plan | built | reason |
|---|---|---|---|
| tank | trim Q to about 44 | Q 50 | whole-loop runs at Q 44 and 50 read row 3 within one record's scatter (21.4 to 21.7 dB) while the pulse is near 0.37; at 44, mismatch puts 11 of 40 samples at tt_1v20_27c under Q 40 |
| tank | 6-bit trim of about 8 uA a step | 300 uA base and 10 uA a step | ib_q follows the reference's corner spread (0.66 to 1.54 of typical), and 8 uA steps could not reach Q 50 at ss_1v08_m20c while ff_1v32_85c needed a code near zero |
| tank | MOS varactors | PMOS in accumulation, gate on the tank node, source, drain and body on vtune | trimmed vtune lands between 0.32 and 0.47 V |
| gm | AC coupling by cap_cmim | 0.5 pF a side, 4.8 kohm rppd bias resistors | vcm charges both capacitors at wake-up |
| gm | tail mirrored 16 times from a diode | the diode under a one-sixteenth replica of the input stack | with a plain diode the tail sat 10% low at ss_1v08_m20c, where its drain has 0.23 V against the diode's 0.45 V |
| bias | 0.3 mA | about 0.75 mA at typical | a 100 uA vcm leg settles the gate common mode within the wake-up budget; the constant-gm core runs at eight units in parallel (0.42 mA) at the outputs' length and density, so that its own mismatch, which moves every ib_* together, falls from 7% to about 3% one sigma at ss_1v08_m20c |
| dac_switch | level shifter to full-swing gate drive | none: L3's outputs drive the steering pair, as in the source design | the shifter took 79 ps at typical and 185 ps at ss_1v08_m20c against 60 ps; the on device's gate is at vdd either way, so the sink's headroom is the same |
| clock_shaper | CML clocks of about 0.4 V swing | 0.42 to 0.91 V per side (0.71 V at typical) | with 0.4 V the latch's tail node had to stay near 0.2 V at 1.08 V, and the hold device stayed on during track at ff_1v32_85c |
| dac_switch | dclk from the clock that closes L3 | dclk from ck1 | dout's converter sees L3's CML swing and is slower than the clock's, so dclk from ck3 rose only 32 to 43 ps after dout at ss_1v08_85c |
| comparator | 5 mA | about 5.8 mA at typical | a replica loop holds the latch swing over the corners |
| dac_source | degenerated sine-driven sink under a cascode limit at Ipk, 0.1 mA | a pair with its tail at Ipk: the pass device to isrc, its gate driven in antiphase by an inverter from dac_sin, the dump device to a PMOS diode at vdd with dac_sin on its gate, and a small PMOS mirror of the dump current that recharges isrc around the minimum; 0.22 mA | at 3.256 GHz the limit node's capacitance took the excess current, so the peak followed the drive (0.30 to 0.33 fundamental per peak); and as the sink falls to zero the steering device goes into weak inversion and keeps charging isrc from the tank, so the minimum needs isrc recharged from vdd |

## Bias currents at typical

| current | value | use |
|---|---|---|
| ib_gm | 25 uA | transconductor tail, mirrored 16 times to 400 uA |
| ib_q | 20 uA | cross-pair base current of 300 uA and the 6-bit trim of 10 uA a step |
| ib_cmp | 50 uA | preamplifier and latch tails through vbn |
| ib_clk | 50 uA | clock shaper tails |
| ib_dac | 20 uA | dac_source gate bias |
| ib_ipk | 10 uA | dac_source current limit, mirrored 10 times to Ipk = 100 uA |
| ib_sw | 20 uA | dac_switch's dout and dclk converters |
