import os
import resource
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
CLOCK_LEAD = -8e-12
PULSE_EDGE = 22e-12
OVERDRIVE = 2e-3
LARGE = 20e-3

# power-down at the operating point with the sines held, en rising at EN_TIME; the sines start once the bias
# cell has settled (ib_cmp within 0.5% by 36 ns at ss_1v08_m20c), then the phases of one transient
EN_TIME = 0.2e-9
LAG = 0.85 * PERIOD

# measured sequence after the search, relative to the offset; MEASURED marks the measured periods
SEQUENCE = [-LARGE, -LARGE, +OVERDRIVE, +LARGE, -OVERDRIVE, -LARGE, +OVERDRIVE, +LARGE, -OVERDRIVE, -LARGE]
MEASURED = {2: +1, 4: -1, 6: +1, 8: -1}

# sine mode: the loop's tank signal at fc = 0.75 fs, 45 degrees from zero at each estimated sampling instant
SINE_FREQUENCY = 0.75 / PERIOD
SINE_AMPLITUDE = 0.1
SINE_SETTLE = 2
PREAMP_GUESS = 50e-12

# run lengths: the short set for sign-off, the full set to check it against
LENGTHS = {
    "short": {"start": 118, "settle": 3, "lead": 1, "trail": 1, "coarse_span": 26e-3, "coarse": 10,
              "fine_span": 6e-3, "fine": 20, "sine": 10, "step": 2e-12, "max_step": 100e-12, "trtol": 14},
    "full": {"start": 118, "settle": 8, "lead": 2, "trail": 2, "coarse_span": 28e-3, "coarse": 24,
             "fine_span": 2.5e-3, "fine": 24, "sine": 12, "step": 2e-12, "max_step": 2e-12, "trtol": 7},
}

SAVED = ["vck1", "vck3", "vin", "vsource", "vpre", "vg"]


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
        preamp_at_edge = sign * sample(time, waves["vpre"], edge)
        opening = first_after(falling_clock3, edge)
        input_cross = later_crossing(time, waves["vin"] - offset, sign, applied[index])
        preamp_cross = None if input_cross is None else later_crossing(time, waves["vpre"], sign, input_cross)
        gate_cross = later_crossing(time, waves["vg"], sign, edge)
        results.append({
            "sign": sign,
            "decision": value,
            "preamp_at_edge": preamp_at_edge,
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
    # the preamplifier's output at the edge about its own output at the offset: half the worst +- pair
    worst = [min(r["preamp_at_edge"] for r in results if r["sign"] == sign) for sign in (+1, -1)]
    figures["preamp_at_edge_mv"] = 0.5 * sum(worst) * 1e3
    for key, name in DELAY_NAMES.items():
        values = [r[key] for r in results]
        if None not in values:
            figures[name] = max(values) * 1e12
    return figures


def ramp_points(start, center, span, periods):
    """PWL corners (time, differential input) of an up ramp and a down ramp from start."""
    top = start + periods * PERIOD
    end = top + periods * PERIOD
    return [(start, center - span), (top, center + span), (end, center - span)]


def ramp_function(points):
    times = [p[0] for p in points]
    values = [p[1] for p in points]
    return lambda t: float(numpy.interp(t, times, values))


def sequence_points(start, center=0.0):
    """PWL corners of the measured sequence about center, and when each value starts."""
    points = [(start, center + SEQUENCE[0])]
    applied = [start]
    for k in range(1, len(SEQUENCE)):
        when = start + k * PERIOD
        points.append((when, center + SEQUENCE[k - 1]))
        points.append((when + EDGE, center + SEQUENCE[k]))
        applied.append(when)
    return points, applied


def timeline(lengths):
    """Pause times (whole periods) that end the settling, coarse, fine, sequence and sine phases."""
    search = lambda periods: lengths["lead"] + 2 * periods + lengths["trail"]
    ends = {}
    ends["settle"] = lengths["start"] + lengths["settle"]
    ends["coarse"] = ends["settle"] + search(lengths["coarse"])
    ends["fine"] = ends["coarse"] + search(lengths["fine"])
    ends["sequence"] = ends["fine"] + len(SEQUENCE) + 1
    ends["sine"] = ends["sequence"] + SINE_SETTLE + lengths["sine"]
    return ends


class Control:
    """Lines of the control block that retune the input sources while the transient is paused."""

    def __init__(self):
        self.lines = []
        self.count = 0

    def let(self, expression):
        self.count += 1
        name = "x%d" % self.count
        self.lines.append("let %s = %s" % (name, expression))
        return name

    def pwl(self, corners):
        """corners: (time expression, differential value expression); each side takes half."""
        values = {"p": [], "n": []}
        for time, value in corners:
            t = self.let(time)
            v = self.let(value)
            for side, half in (("p", "0.5"), ("n", "-0.5")):
                values[side] += ["$&" + t, "$&" + self.let("%s*%s" % (half, v))]
        for side in ("p", "n"):
            self.lines.append("alter @vinput_%s[pwl] = [ %s ]" % (side, " ".join(values[side])))


def search_lines(control, name, pause, center, span, periods, lead):
    """Ramp about center after the pause and lead periods; the next pause reads the flips into found_NAME."""
    start = "%.6g + shift" % ((pause + lead) * PERIOD)
    control.lines.append("let start_%s = %s" % (name, start))
    control.pwl([("%.6g" % (pause * PERIOD), "held"), ("%.6g" % (pause * PERIOD + EDGE), "%s - %g" % (center, span)),
                 ("start_%s" % name, "%s - %g" % (center, span)),
                 ("start_%s + %.6g" % (name, periods * PERIOD), "%s + %g" % (center, span)),
                 ("start_%s + %.6g" % (name, 2 * periods * PERIOD), "%s - %g" % (center, span))])
    control.lines.append("let held = %s - %g" % (center, span))


def read_search_lines(name, pause, center, span, periods):
    top = "start_%s + %.6g" % (name, periods * PERIOD)
    return f"""let vg = v(xcore.dp)-v(xcore.dn)
let up_from = start_{name}
let up_to = {top} + {2 * PERIOD:.6g}
let down_from = {top} + {PERIOD / 2:.6g}
meas tran up_{name} when vg=0 rise=1 from=$&up_from to=$&up_to
meas tran down_{name} when vg=0 fall=1 from=$&down_from to={pause * PERIOD:.6g}
let level_up = {center} - {span} + 2*{span}*(up_{name} - {LAG:.6g} - start_{name})/({periods}*{PERIOD})
let level_down = {center} + {span} - 2*{span}*(down_{name} - {LAG:.6g} - ({top}))/({periods}*{PERIOD})
let found_{name} = (level_up + level_down)/2
echo search {name} = $&found_{name}
echo start {name} = $&start_{name}
"""


def align_lines(control, name, pause):
    """Phase of L1's sampling edge in the second last period before the pause, read again at every pause."""
    control.lines.append("let vck1 = v(ck1p)-v(ck1n)")
    control.lines.append("meas tran edge_%s when vck1=0 rise=1 from=%.6g" % (name, (pause - 2) * PERIOD))
    control.lines.append("let shift = edge_%s - %.6g" % (name, (pause - 2) * PERIOD))
    control.lines.append("echo clock shift %s = $&shift" % name)


def control_text(lengths):
    ends = timeline(lengths)
    control = Control()
    t = lambda n: "%.6g" % (n * PERIOD)
    lines = ["set wr_singlescale", "set wr_vecnames",
             "save v(ck1p) v(ck1n) v(ck3p) v(ck3n) v(inp) v(inn) v(tank_p) v(tank_n) "
             "v(xcore.pre_p) v(xcore.pre_n) v(xcore.dp) v(xcore.dn) i(vicmp)"]
    for phase in ("settle", "coarse", "fine", "sequence"):
        lines.append("stop when time = %s" % t(ends[phase]))
    lines.append("tran %.3gp %.6gp 0 %.3gp" % (lengths["step"] * 1e12, ends["sine"] * PERIOD * 1e12,
                                                lengths["max_step"] * 1e12))
    control.lines = lines
    align_lines(control, "settle", ends["settle"])
    control.lines.append("let held = 0")
    search_lines(control, "coarse", ends["settle"], "0", lengths["coarse_span"], lengths["coarse"], lengths["lead"])
    control.lines.append("resume")

    control.lines.append(read_search_lines("coarse", ends["coarse"], "0", lengths["coarse_span"], lengths["coarse"]))
    align_lines(control, "coarse", ends["coarse"])
    search_lines(control, "fine", ends["coarse"], "found_coarse", lengths["fine_span"], lengths["fine"], lengths["lead"])
    control.lines.append("resume")

    control.lines.append(read_search_lines("fine", ends["fine"], "found_coarse", lengths["fine_span"], lengths["fine"]))
    align_lines(control, "fine", ends["fine"])
    start = "%.6g + shift" % (ends["fine"] * PERIOD + INPUT_DELAY)
    control.lines.append("let start_sequence = %s" % start)
    control.lines.append("echo start sequence = $&start_sequence")
    corners = [(t(ends["fine"]), "held"), ("%.6g" % (ends["fine"] * PERIOD + EDGE), "found_fine + %g" % SEQUENCE[0])]
    for k in range(1, len(SEQUENCE)):
        when = "start_sequence + %.6g" % (k * PERIOD)
        corners.append((when, "found_fine + %g" % SEQUENCE[k - 1]))
        corners.append((when + " + %.6g" % EDGE, "found_fine + %g" % SEQUENCE[k]))
    control.pwl(corners)
    control.lines.append("let held = found_fine + %g" % SEQUENCE[-1])
    control.lines.append("resume")

    # sine about zero, 45 degrees at each estimated sampling instant
    align_lines(control, "sequence", ends["sequence"])
    control.lines.append("let icmp = i(vicmp)")
    control.lines.append("meas tran icmp_mean avg icmp from=%s to=%s" % (t(ends["fine"]), t(ends["sequence"])))
    control.lines.append("echo bias current = $&icmp_mean")
    control.pwl([(t(ends["sequence"]), "held"), ("%.6g" % (ends["sequence"] * PERIOD + EDGE), "0")])
    control.lines.append("let sine_start = %.6g + shift - %.6g" % ((ends["sequence"] + 1) * PERIOD, PREAMP_GUESS))
    control.lines.append("echo start sine = $&sine_start")
    for side, half in (("p", 0.5), ("n", -0.5)):
        control.lines.append("alter @vsine_%s[sin] = [ 0 %g %.8g $&sine_start 0 45 ]" % (
            side, half * SINE_AMPLITUDE, SINE_FREQUENCY))
    control.lines.append("resume")
    control.lines.append("""let vck1 = v(ck1p)-v(ck1n)
let vck3 = v(ck3p)-v(ck3n)
let vin = v(inp)-v(inn)
let vsource = v(tank_p)-v(tank_n)
let vpre = v(xcore.pre_p)-v(xcore.pre_n)
let vg = v(xcore.dp)-v(xcore.dn)
wrdata waves.dat %s
echo bench done""" % " ".join(SAVED))
    return "\n".join(control.lines)


def search_figures(waves, start, span_periods):
    """Offset and hysteresis from the ramp that starts at start: the source's input at each edge and its decision."""
    time = waves["time"]
    stop = start + 2 * span_periods * PERIOD
    edges = [e for e in crossings(time, waves["vck1"], +1) if start <= e <= stop]
    if len(edges) < 4:
        raise BenchError("too few clock edges in the search run")
    inputs = [sample(time, waves["vsource"], e) for e in edges]
    decisions = [numpy.sign(sample(time, waves["vg"], e + PERIOD)) for e in edges]
    return ramp_offset(edges, inputs, decisions)


def sine_figures(waves, start, stop):
    """Loop delay with the sine: the preamplifier's delay from each input zero crossing to its output's,
    and the gates' crossing after the L1 edge that decided it; both signs, in seconds."""
    time = waves["time"]
    keep = (time >= start) & (time <= stop)
    if numpy.count_nonzero(keep) < 10:
        raise BenchError("no sine run between %.1f and %.1f ns" % (start * 1e9, stop * 1e9))
    time = time[keep]
    figures = {}
    for sign, name in ((+1, "rise"), (-1, "fall")):
        inputs = crossings(time, waves["vin"][keep], sign)
        preamp = [later_crossing(time, waves["vpre"][keep], sign, t) for t in inputs[:-1]]
        delays = [p - t for p, t in zip(preamp, inputs) if p is not None and p - t < PERIOD / 2]
        if len(delays) < 2:
            raise BenchError("the preamplifier followed fewer than two %s input crossings" % name)
        edges = crossings(time, waves["vck1"][keep], +1)
        gates = crossings(time, waves["vg"][keep], sign)
        switching = []
        for g in gates:
            before = [e for e in edges if e < g]
            if before:
                switching.append(g - before[-1])
        if len(switching) < 2:
            raise BenchError("the gates crossed fewer than two times (%s)" % name)
        figures[name] = {"preamp": float(numpy.mean(delays)), "switching": float(numpy.mean(switching)),
                         "latest": float(max(switching)), "count": len(switching)}
    return figures


def sine_summary(figures):
    """Loop delay in periods: the mean of both signs, and the difference between them."""
    delays = [f["preamp"] + f["switching"] for f in (figures["rise"], figures["fall"])]
    return {"loop_delay_t": numpy.mean(delays) / PERIOD,
            "loop_delay_spread_ps": abs(delays[0] - delays[1]) * 1e12,
            "preamp_sine_ps": numpy.mean([figures[s]["preamp"] for s in ("rise", "fall")]) * 1e12,
            "switching_sine_ps": numpy.mean([figures[s]["switching"] for s in ("rise", "fall")]) * 1e12,
            "switching_latest_ps": max(figures[s]["latest"] for s in ("rise", "fall")) * 1e12}


def shaper_clock_lines():
    return f"""vclock clock_drive 0 sin(0 {CLOCK_AMPLITUDE} {1/PERIOD:.6g} {{start}})
rclock clock_drive clk_sin {SINE_OHMS}
xclock vdd vss en clk_sin ib_clk stop ck1p ck1n ck3p ck3n clk_seq clock_shaper
xmseqp clk_seq_load clk_seq vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xmseqn clk_seq_load clk_seq vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1"""


def pulse_clock_lines():
    """Full-swing clocks through 50 ohm, ck1 rising at half a period, ck3 leading by CLOCK_LEAD (lagging when negative)."""
    width = PERIOD / 2 - PULSE_EDGE
    lines = ["xmclk ib_clk ib_clk vss vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1"]
    for name, rising in (("ck1", PERIOD / 2), ("ck3", PERIOD / 2 - CLOCK_LEAD)):
        start = rising - PULSE_EDGE / 2
        for side, low, high in (("p", "0", "{vdd}"), ("n", "{vdd}", "0")):
            lines.append("v%s%s %s%s_drive 0 pulse(%s %s {start+%.2fp} %.1fp %.1fp %.2fp %.2fp)" % (
                name, side, name, side, low, high, start * 1e12, PULSE_EDGE * 1e12, PULSE_EDGE * 1e12,
                width * 1e12, PERIOD * 1e12))
            lines.append("r%s%s %s%s_drive %s%s %d" % (name, side, name, side, name, side, SINE_OHMS))
    return "\n".join(lines)


def deck_text(header, netlist, clocks="shaper", lengths=None):
    if clocks not in ("shaper", "pulse"):
        raise BenchError("unknown clock source %s" % clocks)
    lengths = lengths or LENGTHS["short"]
    clock_lines = shaper_clock_lines() if clocks == "shaper" else pulse_clock_lines()
    return f"""comparator decision bench
.include {header}
.include {netlist}
.param start={lengths["start"] * PERIOD:.6g}
.options trtol={lengths["trtol"]}
vsupply vdd 0 {{vdd}}
vground vss 0 0

* power-down at the operating point, en up in the transient
ven en_source 0 pwl(0 0 {EN_TIME*1e12:.1f}p 0 {(EN_TIME+EDGE)*1e12:.1f}p {{vdd}})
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
vdac dac_drive 0 sin(0 {DAC_AMPLITUDE} {1/PERIOD:.6g} {{start}})
rdac dac_drive dac_sin {SINE_OHMS}
xsource vdd vss en dac_sin ib_dac ib_ipk isrc dac_source

* tank-like source, common mode at vdd: steps and ramps set while paused, then the sine
vinput_p step_p vdd pwl(0 0 1 0)
vinput_n step_n vdd pwl(0 0 1 0)
vsine_p tank_p step_p sin(0 0 {SINE_FREQUENCY:.8g})
vsine_n tank_n step_n sin(0 0 {SINE_FREQUENCY:.8g})
rinp tank_p inp {SOURCE_OHMS}
rinn tank_n inn {SOURCE_OHMS}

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
{control_text(lengths)}
.endc
.end
"""


def check_log(text, log_path):
    """Fail on ngspice's errors and failed measures; a gmin or source stepping that failed before another method
    converged is only a warning, and each pause that the bench asked for reports an interrupted transient."""
    lines = text.lower().splitlines()
    pauses = sum("condition met: stop" in line for line in lines)
    interrupted = 0
    for line in lines:
        if "simulation interrupted" in line:
            interrupted += 1
            continue
        for bad in ("simulation interrupted", "timestep too small", "singular matrix", "no such vector", "failed"):
            if bad in line and "stepping failed" not in line:
                raise BenchError("ngspice: %s, see %s" % (line.strip(), log_path))
    if interrupted > pauses:
        raise BenchError("ngspice: a transient was interrupted without a pause, see %s" % log_path)


def run_ngspice(workdir, deck):
    path = os.path.join(workdir, "comparator.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(workdir, "comparator.log")
    with open(log_path, "w") as log:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        status = subprocess.call(["ngspice", "-b", "comparator.sp"], cwd=workdir,
                                 stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = open(log_path).read()
    if status != 0:
        raise BenchError("ngspice exited with %d, see %s" % (status, log_path))
    check_log(text, log_path)
    if "bench done" not in text:
        raise BenchError("ngspice stopped early, see %s" % log_path)
    return text, cpu


def parse_number(text, prefix):
    for line in text.splitlines():
        if line.strip().startswith(prefix):
            try:
                return float(line.split("=")[1])
            except (IndexError, ValueError):
                break
    raise BenchError("no value for %s" % prefix.strip())


def clock_shift(text, name="sequence"):
    """Phase of L1's sampling edge within the period, as the pause after a phase printed it."""
    shift = parse_number(text, "clock shift %s =" % name)
    if not 0 <= shift < PERIOD:
        raise BenchError("clock phase %.1f ps outside the period" % (shift * 1e12))
    return shift


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (workdir and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    os.makedirs(workdir, exist_ok=True)

    # COMPARATOR_CLOCKS=pulse replaces the clock shaper by full-swing pulse clocks, for design work;
    # COMPARATOR_LENGTHS=full runs the long searches and small steps that the short set is checked against
    clocks = os.environ.get("COMPARATOR_CLOCKS", "shaper")
    choice = os.environ.get("COMPARATOR_LENGTHS", "short")
    if choice not in LENGTHS:
        raise BenchError("unknown run lengths %s" % choice)
    lengths = LENGTHS[choice]
    deck = deck_text(os.path.abspath(header), os.path.abspath(netlist), clocks, lengths)
    text, cpu = run_ngspice(workdir, deck)
    shift = clock_shift(text)
    drift = shift - clock_shift(text, "fine")
    for name in ("settle", "coarse"):
        clock_shift(text, name)
    applied = parse_number(text, "search fine =")
    fine_start = parse_number(text, "start fine =")
    sequence_start = parse_number(text, "start sequence =")
    sine_start = parse_number(text, "start sine =")
    bias = abs(parse_number(text, "bias current ="))

    waves = read_waves(os.path.join(workdir, "waves.dat"))
    offset, hysteresis = search_figures(waves, fine_start, lengths["fine"])
    if abs(offset - applied) > 0.5e-3:
        raise BenchError("offset %.3f mV from the waves, %.3f mV applied" % (offset * 1e3, applied * 1e3))

    _, starts = sequence_points(sequence_start)
    figures = summary(decision_figures(waves, starts, MEASURED, applied))
    ends = timeline(lengths)
    sine = sine_summary(sine_figures(waves, sine_start + SINE_SETTLE * PERIOD, ends["sine"] * PERIOD))
    figures.update(sine)
    figures["offset_mv"] = applied * 1e3
    figures["offset_check_mv"] = (offset - applied) * 1e3
    figures["hysteresis_mv"] = hysteresis * 1e3
    figures["ib_cmp_ua"] = bias * 1e6
    figures["clock_drift_ps"] = drift * 1e12
    figures["cpu_s"] = cpu
    for name in ("decision_mv", "decision_positive_mv", "decision_negative_mv", "preamp_at_edge_mv", "offset_mv",
                 "offset_check_mv", "hysteresis_mv", "preamp_delay_ps", "latch3_delay_ps", "switching_ps",
                 "loop_delay_t", "loop_delay_spread_ps", "preamp_sine_ps", "switching_sine_ps",
                 "switching_latest_ps", "ib_cmp_ua", "clock_drift_ps", "cpu_s"):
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
