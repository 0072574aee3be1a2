import os
import subprocess
import sys

import numpy

PERIOD = 307.1e-12
EDGE = 20e-12
INPUT_DELAY = 25e-12
SOURCE_OHMS = 1500
SINE_OHMS = 50
CLOCK_AMPLITUDE = 0.4
DAC_AMPLITUDE = 0.3
CLOCK_LEAD = 40e-12
PULSE_EDGE = 22e-12
ALIGN_PERIODS = 8
OVERDRIVE = 2e-3
LARGE = 20e-3

# offset search: coarse ramp, then a fine ramp about the coarse result
COARSE_SPAN = 24e-3
COARSE_PERIODS = 24
FINE_SPAN = 2.5e-3
FINE_PERIODS = 24
LEAD_PERIODS = 3

# measured sequence after the search, relative to the offset; None marks a measured period
SEQUENCE = [-LARGE, -LARGE, +OVERDRIVE, +LARGE, -OVERDRIVE, -LARGE, +OVERDRIVE, +LARGE, -OVERDRIVE, -LARGE]
MEASURED = {2: +1, 4: -1, 6: +1, 8: -1}

SAVED = ["vck1", "vck3", "vin", "vpre", "vg"]


class BenchError(Exception):
    pass


def crossings(time, value, direction):
    """Interpolated zero crossings; direction +1 rising, -1 falling."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float) * direction
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = numpy.nonzero(below & above)[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start):
    later = [t for t in times if t > start]
    if not later:
        raise BenchError("no crossing after %.1f ps" % (start * 1e12))
    return later[0]


def sample(time, value, at):
    if at < time[0] or at > time[-1]:
        raise BenchError("sample at %.1f ps is outside the run" % (at * 1e12))
    return float(numpy.interp(at, time, value))


def read_waves(path):
    """wrdata output with one time column and a header of vector names."""
    if not os.path.exists(path):
        raise BenchError("missing simulation output %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError("garbled simulation output %s: %s" % (path, error))
    if len(header) < 2 or data.size == 0 or data.shape[1] != len(header):
        raise BenchError("garbled simulation output %s" % path)
    waves = {name: data[:, i] for i, name in enumerate(header)}
    waves["time"] = data[:, 0]
    for name in SAVED:
        if name not in waves:
            raise BenchError("vector %s missing in %s" % (name, path))
    if not numpy.all(numpy.isfinite(data)):
        raise BenchError("non-finite values in %s" % path)
    return waves


def ramp_offset(edges, inputs, decisions):
    """Offset from an up-then-down ramp: mean of the up and down flip levels."""
    edges = list(edges)
    top = int(numpy.argmax(inputs))
    flips = []
    for first, last, sign in ((0, top + 1, +1), (top, len(edges), -1)):
        segment = list(range(first, last))
        level = None
        for a, b in zip(segment[:-1], segment[1:]):
            if decisions[a] * sign < 0 and decisions[b] * sign > 0:
                level = 0.5 * (inputs[a] + inputs[b])
        if level is None:
            raise BenchError("ramp never flipped the decision")
        flips.append(level)
    return 0.5 * (flips[0] + flips[1]), flips[0] - flips[1]


def search_figures(waves, ramp_input):
    """Offset and hysteresis from one ramp run; ramp_input(t) gives the applied input."""
    time = waves["time"]
    edges = [e for e in crossings(time, waves["vck1"], +1) if e + PERIOD < time[-1]]
    if len(edges) < 4:
        raise BenchError("too few clock edges in the search run")
    inputs = [ramp_input(e) for e in edges]
    decisions = [numpy.sign(sample(time, waves["vg"], e + PERIOD)) for e in edges]
    return ramp_offset(edges, inputs, decisions)


def decision_figures(waves, applied, measured, offset=0.0):
    """Right-sign gate voltage at one period after each measured sampling edge, and delays.

    The switch gates are the comparator's outputs dp, dn, so L3's delay ends at the gates' crossing.
    applied: times at which each value of the sequence was applied; measured: index -> sign;
    offset: the input that the sequence is centred on, where the input's crossing is taken.
    A delay whose crossing never comes is None; the decision is still read.
    """
    time = waves["time"]
    rising_clock = crossings(time, waves["vck1"], +1)
    falling_clock3 = crossings(time, waves["vck3"], -1)
    results = []
    for index, sign in sorted(measured.items()):
        edge = first_after(rising_clock, applied[index])
        value = sign * sample(time, waves["vg"], edge + PERIOD)
        opening = first_after(falling_clock3, edge)
        input_cross = later_crossing(time, waves["vin"] - offset, sign, applied[index])
        preamp_cross = None if input_cross is None else later_crossing(time, waves["vpre"], sign, input_cross)
        gate_cross = later_crossing(time, waves["vg"], sign, edge)
        results.append({
            "sign": sign,
            "decision": value,
            "preamp": difference(preamp_cross, input_cross),
            "latch3": difference(gate_cross, opening),
            "switching": difference(gate_cross, edge),
        })
    return results


def later_crossing(time, value, sign, start):
    later = [t for t in crossings(time, value, sign) if t > start]
    return later[0] if later else None


def difference(late, early):
    if late is None or early is None:
        return None
    return late - early


DELAY_NAMES = {"preamp": "preamp_delay_ps", "latch3": "latch3_delay_ps", "switching": "switching_ps"}


def summary(results):
    """Worst decision of each sign; each delay's worst, left out when some period never crossed."""
    worst = min(results, key=lambda r: r["decision"])
    figures = {"decision_mv": worst["decision"] * 1e3}
    for sign, name in ((+1, "positive"), (-1, "negative")):
        chosen = [r for r in results if r["sign"] == sign]
        if not chosen:
            raise BenchError("no measured period of the %s sign" % name)
        figures["decision_%s_mv" % name] = min(r["decision"] for r in chosen) * 1e3
    for key, name in DELAY_NAMES.items():
        values = [r[key] for r in results]
        if None not in values:
            figures[name] = max(values) * 1e12
    return figures


def ramp_points(center, span, periods, shift=0.0):
    """PWL corners (time, differential input) of a lead, an up ramp and a down ramp, delayed by shift."""
    start = LEAD_PERIODS * PERIOD + shift
    top = start + periods * PERIOD
    end = top + periods * PERIOD
    return [(0.0, center - span), (start, center - span), (top, center + span), (end, center - span)]


def ramp_function(points):
    times = [p[0] for p in points]
    values = [p[1] for p in points]
    return lambda t: float(numpy.interp(t, times, values))


def ramp_stop(periods):
    return (LEAD_PERIODS + 2 * periods + 2) * PERIOD


def sequence_points():
    """PWL corners of the measured sequence, relative to the offset, and when each value starts."""
    points = [(0.0, SEQUENCE[0])]
    applied = [0.0]
    for k in range(1, len(SEQUENCE)):
        when = k * PERIOD + INPUT_DELAY
        points.append((when, SEQUENCE[k - 1]))
        points.append((when + EDGE, SEQUENCE[k]))
        applied.append(when)
    stop = (len(SEQUENCE) + 1) * PERIOD + INPUT_DELAY
    return points, applied, stop


def source_lines():
    """Each side: a search ramp and the measured sequence in series, switched by the parameter mode."""
    start = LEAD_PERIODS * PERIOD * 1e12
    ramp = ("0 {(1-mode)*(center-span)*%(s)s} %(a).2fp {(1-mode)*(center-span)*%(s)s} "
            "{%(a).4g*1e-12+ramp*%(t).6g} {(1-mode)*(center+span)*%(s)s} "
            "{%(a).4g*1e-12+2*ramp*%(t).6g} {(1-mode)*(center-span)*%(s)s}) td={shift}")
    points, _, _ = sequence_points()
    lines = []
    for side, half in (("p", "0.5"), ("n", "-0.5")):
        steps = " ".join("%.2fp {mode*(center+%.6g)*%s}" % (t * 1e12, v, half) for t, v in points)
        lines.append("vramp_%s ramp_%s vdd pwl(%s" % (side, side, ramp % {"s": half, "a": start, "t": PERIOD}))
        lines.append("vstep_%s tank_%s ramp_%s pwl(%s) td={shift}" % (side, side, side, steps))
        lines.append("rin%s tank_%s in%s %d" % (side, side, side, SOURCE_OHMS))
    return "\n".join(lines)


def waves_commands(name, stop):
    return f"""tran 2p {(stop+PERIOD)*1e12:.1f}p
let vck1 = v(ck1p)-v(ck1n)
let vck3 = v(ck3p)-v(ck3n)
let vin = v(inp)-v(inn)
let vpre = v(xcore.pre_p)-v(xcore.pre_n)
let vg = v(xcore.dp)-v(xcore.dn)
wrdata {name}.dat {' '.join(SAVED)}
"""


def search_commands(name, center, span, periods):
    start = LEAD_PERIODS * PERIOD
    top = start + periods * PERIOD
    stop = ramp_stop(periods)
    lag = 0.85 * PERIOD
    return f"""meas tran up_{name} when vg=0 rise=1 from={start*1e12:.1f}p to={(top+2*PERIOD)*1e12:.1f}p
meas tran down_{name} when vg=0 fall=1 from={(top+PERIOD/2)*1e12:.1f}p to={(stop+PERIOD)*1e12:.1f}p
let level_up = {center} - {span} + 2*{span}*(up_{name} - $shift - {lag} - {start})/({periods}*{PERIOD})
let level_down = {center} + {span} - 2*{span}*(down_{name} - $shift - {lag} - {top})/({periods}*{PERIOD})
let center_{name} = (level_up + level_down)/2
set center_{name} = $&center_{name}
echo search {name} = $center_{name}
"""


def align_commands():
    """Short run that finds the phase of L1's sampling edge within the period."""
    stop = ALIGN_PERIODS * PERIOD
    return f"""tran 2p {stop*1e12:.1f}p
let vck1 = v(ck1p)-v(ck1n)
meas tran first_edge when vck1=0 rise=1 from={(ALIGN_PERIODS-3)*PERIOD*1e12:.1f}p
let shift = first_edge - {ALIGN_PERIODS-3}*{PERIOD}
set shift = $&shift
echo clock shift = $shift
alterparam shift = $shift
reset
"""


def shaper_clock_lines():
    return f"""vclock clock_drive 0 sin(0 {CLOCK_AMPLITUDE} {1/PERIOD:.6g})
rclock clock_drive clk_sin {SINE_OHMS}
xclock vdd vss en clk_sin ib_clk stop ck1p ck1n ck3p ck3n clk_seq clock_shaper
xmseqp clk_seq_load clk_seq vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xmseqn clk_seq_load clk_seq vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1"""


def pulse_clock_lines():
    """Full-swing clocks through 50 ohm, ck1 rising at half a period, ck3 leading by CLOCK_LEAD."""
    width = PERIOD / 2 - PULSE_EDGE
    lines = ["xmclk ib_clk ib_clk vss vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1"]
    for name, rising in (("ck1", PERIOD / 2), ("ck3", PERIOD / 2 - CLOCK_LEAD)):
        start = rising - PULSE_EDGE / 2
        for side, low, high in (("p", "0", "{vdd}"), ("n", "{vdd}", "0")):
            lines.append("v%s%s %s%s_drive 0 pulse(%s %s %.2fp %.1fp %.1fp %.2fp %.2fp)" % (
                name, side, name, side, low, high, start * 1e12, PULSE_EDGE * 1e12, PULSE_EDGE * 1e12,
                width * 1e12, PERIOD * 1e12))
            lines.append("r%s%s %s%s_drive %s%s %d" % (name, side, name, side, name, side, SINE_OHMS))
    return "\n".join(lines)


def deck_text(header, netlist, comparator, clocks="shaper"):
    if clocks not in ("shaper", "pulse"):
        raise BenchError("unknown clock source %s" % clocks)
    clock_lines = shaper_clock_lines() if clocks == "shaper" else pulse_clock_lines()
    _, _, sequence_stop = sequence_points()
    return f"""comparator decision bench
.include {header}
.include {netlist}
.include {comparator}
* a 1 Tohm shunt on every node lets the operating point after each reset converge with the latches held
.options rshunt=1e12
.param mode=0 center=0 span={COARSE_SPAN} ramp={COARSE_PERIODS} shift=0
vsupply vdd 0 {{vdd}}
vground vss 0 0
ven en_source 0 {{vdd}}
ren en_source en 1k
vstop stop_source 0 {{vdd}}
rstop stop_source stop 1k

* bias cell, unused currents into diode loads
xbias vdd vss en bias_ok vcm ib_gm ib_q ib_cmp_source ib_clk ib_dac ib_ipk ib_sw bias
vicmp ib_cmp_source ib_cmp 0
xmgm ib_gm ib_gm vss vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xmq ib_q ib_q vss vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1

* clocks and dac sine through 50 ohm
{clock_lines}
vdac dac_drive 0 sin(0 {DAC_AMPLITUDE} {1/PERIOD:.6g})
rdac dac_drive dac_sin {SINE_OHMS}
xsource vdd vss en dac_sin ib_dac ib_ipk isrc dac_source

* tank-like source, common mode at vdd
{source_lines()}

xcore vdd vss en inp inn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tank_p tank_n dout dclk core
cdout dout 0 20f
cdclk dclk 0 20f

* estimated wire loads, as in the macro
xwire_ck1p ck1p vss cparasitic c=15f
xwire_ck1n ck1n vss cparasitic c=15f
xwire_ck3p ck3p vss cparasitic c=15f
xwire_ck3n ck3n vss cparasitic c=15f
xwire_isrc isrc vss cparasitic c=10f

.control
set wr_singlescale
set wr_vecnames
op
print vicmp#branch
{align_commands()}
{waves_commands("coarse", ramp_stop(COARSE_PERIODS))}
{search_commands("coarse", "0", COARSE_SPAN, COARSE_PERIODS)}
alterparam center = $center_coarse
alterparam span = {FINE_SPAN}
alterparam ramp = {FINE_PERIODS}
reset
{waves_commands("fine", ramp_stop(FINE_PERIODS))}
{search_commands("fine", "$center_coarse", FINE_SPAN, FINE_PERIODS)}
alterparam center = $center_fine
alterparam mode = 1
reset
{waves_commands("measure", sequence_stop)}
echo bench done
.endc
.end
"""


def check_log(text, log_path):
    """Fail on ngspice's errors and failed measures; a gmin or source stepping that failed before another method converged is only a warning."""
    for line in text.lower().splitlines():
        for bad in ("simulation interrupted", "timestep too small", "singular matrix", "no such vector", "failed"):
            if bad in line and "stepping failed" not in line:
                raise BenchError("ngspice: %s, see %s" % (line.strip(), log_path))


def run_ngspice(workdir, deck):
    path = os.path.join(workdir, "comparator.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(workdir, "comparator.log")
    with open(log_path, "w") as log:
        status = subprocess.call(["ngspice", "-b", "comparator.sp"], cwd=workdir,
                                 stdout=log, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    if status != 0:
        raise BenchError("ngspice exited with %d, see %s" % (status, log_path))
    check_log(text, log_path)
    if "bench done" not in text:
        raise BenchError("ngspice stopped early, see %s" % log_path)
    return text


def parse_number(text, prefix):
    for line in text.splitlines():
        if line.strip().startswith(prefix):
            try:
                return float(line.split("=")[1])
            except (IndexError, ValueError):
                break
    raise BenchError("no value for %s" % prefix.strip())


def clock_shift(text):
    """Phase of L1's sampling edge within the period, as the align run printed it."""
    shift = parse_number(text, "clock shift =")
    if not 0 <= shift < PERIOD:
        raise BenchError("clock phase %.1f ps outside the period" % (shift * 1e12))
    return shift


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (workdir and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    comparator = os.path.abspath("spice/core.spice")
    os.makedirs(workdir, exist_ok=True)

    # COMPARATOR_CLOCKS=pulse replaces the clock shaper by full-swing pulse clocks, for design work
    clocks = os.environ.get("COMPARATOR_CLOCKS", "shaper")
    deck = deck_text(os.path.abspath(header), os.path.abspath(netlist), comparator, clocks)
    text = run_ngspice(workdir, deck)
    shift = clock_shift(text)
    coarse = parse_number(text, "search coarse =")
    applied = parse_number(text, "search fine =")
    bias = abs(parse_number(text, "vicmp#branch ="))

    fine_waves = read_waves(os.path.join(workdir, "fine.dat"))
    offset, hysteresis = search_figures(fine_waves, ramp_function(ramp_points(coarse, FINE_SPAN, FINE_PERIODS, shift)))
    if abs(offset - applied) > 0.5e-3:
        raise BenchError("offset %.3f mV from the waves, %.3f mV applied" % (offset * 1e3, applied * 1e3))

    measure_waves = read_waves(os.path.join(workdir, "measure.dat"))
    _, starts, _ = sequence_points()
    figures = summary(decision_figures(measure_waves, [t + shift for t in starts], MEASURED, applied))
    figures["offset_mv"] = applied * 1e3
    figures["offset_check_mv"] = (offset - applied) * 1e3
    figures["hysteresis_mv"] = hysteresis * 1e3
    figures["ib_cmp_ua"] = bias * 1e6
    for name in ("decision_mv", "decision_positive_mv", "decision_negative_mv", "offset_mv",
                 "offset_check_mv", "hysteresis_mv", "preamp_delay_ps", "latch3_delay_ps",
                 "switching_ps", "ib_cmp_ua"):
        if name in figures:
            print("%s = %.4g" % (name, figures[name]))
        else:
            print("no %s: a measured period never crossed" % name)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print("error: %s" % error)
        sys.exit(1)
