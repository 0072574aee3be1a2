"""Figures of the whole-loop run: bitstream spectrum, replica guard, applied level, wake-up and power.

Reads loop.dat (ngspice wrdata, one time column with vector names) and run.log from $SIGNOFF_DIR and
prints "name = number" lines. A figure that cannot be trusted is left out and a line 'void: ...' says why.
"""

import math
import os
import re
import sys

import numpy

FS = 3.256e9
PERIOD = 1 / FS
RECORD = 256
TONE_HZ = 2.450e9
REPLICA_HZ = FS - TONE_HZ
BAND_HZ = (770e6, 860e6)
GUARD_HZ = (806.0e6, 814.0e6)
GUARD_DB = 6.0
CROSSING_WINDOW = 0.2
FC = 2.442e9
FLOOR_BINS = (66, 67)


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows of another width than its header")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no column {name} (only {', '.join(sorted(columns))})")
    return columns[name]


def crossings(time, wave, level, rising=True):
    """Times where the wave crosses level upward (or downward), by linear interpolation."""
    above = wave > level
    index = numpy.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, dout, dclk, vdd, start, count=RECORD):
    """dout read at the first `count` rising edges of dclk after `start`, as +1 and -1.

    Fails where dout crosses mid-rail within CROSSING_WINDOW periods of one of those edges.
    """
    edges = crossings(time, dclk, vdd / 2)
    edges = edges[edges >= start][:count]
    if len(edges) < count:
        raise MeasureError(f"only {len(edges)} rising dclk edges after {start * 1e9:.1f} ns, {count} needed")
    changes = numpy.concatenate([crossings(time, dout, vdd / 2), crossings(time, dout, vdd / 2, rising=False)])
    if len(changes):
        nearest = numpy.min(numpy.abs(changes[None, :] - edges[:, None]), axis=1)
        closest = float(numpy.min(nearest))
    else:
        closest = math.inf
    if closest < CROSSING_WINDOW * PERIOD:
        raise MeasureError(f"dout crosses mid-rail {closest * 1e12:.1f} ps from a dclk rising edge")
    bits = numpy.where(numpy.interp(edges, time, dout) > vdd / 2, 1.0, -1.0)
    return bits, edges, closest


def hann(count):
    return 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(count) / count)


def bin_of(frequency, count=RECORD):
    return frequency / FS * count


def replica_ratio_db(bits):
    """Replica level (its highest bin) over the mean bin level of 770 to 860 MHz outside the replica and two bins each side, Hann."""
    count = len(bits)
    spectrum = numpy.abs(numpy.fft.rfft(bits * hann(count))) ** 2
    centre = int(round(bin_of(REPLICA_HZ, count)))
    tone = range(centre - 2, centre + 3)
    band = range(math.ceil(bin_of(BAND_HZ[0], count)), math.floor(bin_of(BAND_HZ[1], count)) + 1)
    floor = [k for k in band if k not in tone]
    if not floor:
        raise MeasureError("no bins left for the floor")
    return 10 * math.log10(max(spectrum[k] for k in tone) / numpy.mean([spectrum[k] for k in floor]))


def line_amplitudes(samples, frequencies, rate=FS):
    """Least-squares amplitudes of sines at the given frequencies (with a constant) over evenly spaced samples."""
    index = numpy.arange(len(samples))
    basis = [numpy.ones(len(samples))]
    for frequency in frequencies:
        phase = 2 * numpy.pi * frequency / rate * index
        basis += [numpy.cos(phase), numpy.sin(phase)]
    solution, *_ = numpy.linalg.lstsq(numpy.array(basis).T, samples, rcond=None)
    return [math.hypot(solution[1 + 2 * n], solution[2 + 2 * n]) for n in range(len(frequencies))]


def guard_db(bits):
    """The fs/4 line over the replica line, dB. Near zero or above means a ++-- pattern or a tank oscillating at fc."""
    replica, quarter = line_amplitudes(bits, GUARD_HZ)
    return 20 * math.log10(max(quarter, 1e-12) / max(replica, 1e-12)), replica, quarter


def pulse_peak(time, sink, start, stop, period=PERIOD):
    """The DAC pulse's peak: the mean of the middle half of the periods' largest currents.

    A switching kick in a few periods does not count, and where the peaks fall in two groups (after a change and
    after the same decision) the figure moves smoothly with their shares, where a median would jump between them.
    """
    peaks = []
    for begin in numpy.arange(start, stop - period / 2, period):
        inside = (time >= begin) & (time < begin + period)
        if numpy.any(inside):
            peaks.append(float(numpy.max(sink[inside])))
    if not peaks:
        raise MeasureError("no whole period of the DAC current in the record")
    peaks = numpy.sort(peaks)
    quarter = len(peaks) // 4
    return float(numpy.mean(peaks[quarter:len(peaks) - quarter]))


def gate_crossings(time, gates, start, stop):
    instants = numpy.sort(numpy.concatenate([crossings(time, gates, 0.0), crossings(time, gates, 0.0, rising=False)]))
    instants = instants[(instants >= start) & (instants <= stop)]
    if not len(instants):
        raise MeasureError("the steering gates never cross in the record")
    return instants


def nominal_instant(instants, start, period=PERIOD):
    """First switching instant at or after start: the circular mean of the gate crossings' phases."""
    angles = 2 * numpy.pi * (instants - start) / period
    return start + (math.atan2(numpy.mean(numpy.sin(angles)), numpy.mean(numpy.cos(angles))) / (2 * numpy.pi) % 1.0) * period


def switched_at_instants(time, gates, sink, start, stop, period=PERIOD, share=0.1, peak=None):
    """Sink current at the nominal switching instant, the largest at any gate crossing, and how many crossings see more than share of the peak."""
    instants = gate_crossings(time, gates, start, stop)
    periods = numpy.arange(nominal_instant(instants, start, period), stop, period)
    at_crossings = numpy.abs(numpy.interp(instants, time, sink))
    above = int(numpy.sum(at_crossings > share * peak)) if peak is not None else None
    return float(numpy.mean(numpy.abs(numpy.interp(periods, time, sink)))), float(numpy.max(at_crossings)), above


def pulse_figures(time, sink, gates, start, stop, peak, period=PERIOD, centre=FC, points=64):
    """The DAC pulse in the loop, period by period from the nominal switching instant.

    Returns the mean pulse per peak (points samples), its fundamental at centre per peak, and the
    fundamental of the periods that follow a change of decision over that of the periods that follow the
    same decision, minus one. A period's decision is the gates' sign at its middle.
    """
    first = nominal_instant(gate_crossings(time, gates, start, stop), start, period)
    begins = numpy.arange(first, stop - period, period)
    if len(begins) < 4:
        raise MeasureError("fewer than four whole periods of the DAC pulse in the record")
    offsets = numpy.arange(points) * period / points
    shapes = numpy.array([numpy.interp(begin + offsets, time, sink) for begin in begins]) / peak
    rotor = numpy.exp(-2j * numpy.pi * centre * offsets)
    fundamentals = numpy.mean(shapes * rotor, axis=1)
    decisions = numpy.sign(numpy.interp(begins + period / 2, time, gates))
    changed = decisions[1:] != decisions[:-1]
    if not numpy.any(changed) or numpy.all(changed):
        raise MeasureError("the decisions never change, or always do: no history to compare")
    after_change = abs(numpy.mean(fundamentals[1:][changed]))
    after_same = abs(numpy.mean(fundamentals[1:][~changed]))
    mean_shape = numpy.mean(shapes, axis=0)
    return mean_shape, float(abs(numpy.mean(mean_shape * rotor))), float(after_change / after_same - 1)


def bins_dbc(bits, indices):
    """Hann bins of the stream over the replica's highest bin, dB."""
    count = len(bits)
    spectrum = numpy.abs(numpy.fft.rfft(bits * hann(count))) ** 2
    centre = int(round(bin_of(REPLICA_HZ, count)))
    replica = max(spectrum[k] for k in range(centre - 2, centre + 3))
    return [10 * math.log10(max(spectrum[k], 1e-30) / replica) for k in indices]


def tone_amplitude(time, wave, frequency, start, stop):
    """Amplitude of one sine over a window of a nonuniformly sampled wave (whole cycles are best)."""
    grid = numpy.linspace(start, stop, int(round((stop - start) / 0.5e-12)) + 1)
    values = numpy.interp(grid, time, wave)
    values = values - numpy.mean(values)
    phase = 2 * numpy.pi * frequency * grid
    inphase = numpy.trapezoid(values * numpy.cos(phase), grid)
    quadrature = numpy.trapezoid(values * numpy.sin(phase), grid)
    return 2 * math.hypot(inphase, quadrature) / (stop - start)


def period_means(time, wave, start, stop, period=PERIOD):
    """Mean of the wave over each whole period from start to stop, with each period's end time."""
    ends = numpy.arange(start + period, stop + period / 2, period)
    grid = numpy.union1d(time[(time > start) & (time < ends[-1])], numpy.concatenate([[start], ends]))
    values = numpy.interp(grid, time, wave)
    cumulative = numpy.concatenate([[0], numpy.cumsum(numpy.diff(grid) * (values[1:] + values[:-1]) / 2)])
    at_ends = numpy.interp(numpy.concatenate([[start], ends]), grid, cumulative)
    return ends, numpy.diff(at_ends) / period


def settled_time(ends, means, final, tolerance=0.01):
    """End of the last period whose mean lies outside final by more than tolerance (the first period's start if none)."""
    outside = numpy.nonzero(numpy.abs(means - final) > tolerance * abs(final))[0]
    return float(ends[outside[-1]]) if len(outside) else float(ends[0] - (ends[1] - ends[0]))


def ready_time(time, currents, designs, valid, vdd, enable_at, final_window):
    """Wake-up time after enable: valid risen and every current within 1% of final, whichever is last.

    Void (MeasureError) where a current's final value is under 90% of its design, or valid rises before
    the currents have settled.
    """
    settled = []
    for name, wave in currents.items():
        final = float(numpy.mean(wave[(time >= final_window[0]) & (time <= final_window[1])]))
        if abs(final) < 0.9 * abs(designs[name]):
            raise MeasureError(f"{name} settles at {final * 1e6:.1f} uA, under 90% of its design {designs[name] * 1e6:.1f} uA")
        ends, means = period_means(time, wave, enable_at, final_window[0])
        settled.append(settled_time(ends, means, final))
    rises = crossings(time, valid, vdd / 2)
    rises = rises[rises > enable_at]
    if not len(rises):
        raise MeasureError("valid never rises")
    if rises[0] < max(settled):
        raise MeasureError(f"valid rises at {rises[0] * 1e9:.1f} ns, before the currents settle at {max(settled) * 1e9:.1f} ns")
    return max(rises[0], *settled) - enable_at, settled, rises[0]


def tail_designs(time, data, given, vdd, window):
    """Design tail currents: mirror ratios times the bias currents delivered, which must be half their nominal or more."""
    inside = (time >= window[0]) & (time <= window[1])
    delivered = {}
    for name in ("ib_gm", "ib_q"):
        delivered[name] = float(numpy.mean(column(data, name)[inside]))
        print(f"{name}_ua = {delivered[name] * 1e6:.2f}")
        if delivered[name] < 0.5 * given[f"{name}_nominal"]:
            raise MeasureError(f"{name} is {delivered[name] * 1e6:.2f} uA, under half its nominal {given[f'{name}_nominal'] * 1e6:.1f} uA")
    code = sum(2 ** bit for bit in range(6) if float(numpy.mean(column(data, f"v(q{bit})")[inside])) > vdd / 2)
    return {"gm_tail": given["gm_mirror"] * delivered["ib_gm"],
            "q_tail": (given["q_base_mirror"] + given["q_step_mirror"] * code) * delivered["ib_q"]}


def analysis_minutes(path):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", open(path).read())
    if not match:
        raise MeasureError(f"{path} does not give the analysis time")
    return float(match[1]) / 60


def log_values(path):
    """name = number lines of ngspice's log."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def main(folder):
    asked = float(os.environ.get("SIGNOFF_INPUT_DBFS", "nan"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    given = log_values(os.path.join(folder, "run.log"))
    for name in ("enable_at", "record_from", "gm_mirror", "q_base_mirror", "q_step_mirror", "ib_gm_nominal", "ib_q_nominal"):
        if name not in given:
            raise MeasureError(f"run.log does not give {name}")
    data = read_wrdata(os.path.join(folder, "loop.dat"))
    time = column(data, "time")
    start = given["record_from"]

    bits, edges, closest = sample_bits(time, column(data, "v(dout)"), column(data, "v(dclk)"), vdd, start)
    print(f"dout_margin_ps = {closest * 1e12:.2f}")
    print(f"record_ns = {edges[0] * 1e9:.3f}")

    guard, replica_line, quarter_line = guard_db(bits)
    print(f"line_806_db = {20 * math.log10(max(replica_line, 1e-12)):.2f}")
    print(f"line_814_db = {20 * math.log10(max(quarter_line, 1e-12)):.2f}")
    print(f"guard_db = {guard:.2f}")
    ratio = replica_ratio_db(bits)
    for index, level in zip(FLOOR_BINS, bins_dbc(bits, FLOOR_BINS)):
        print(f"bin{index}_dbc = {level:.2f}")
    if guard > -GUARD_DB:
        print(f"void: replica_db, the 814 MHz line stands {guard:.1f} dB from the replica ({ratio:.2f} dB read)")
    else:
        print(f"replica_db = {ratio:.2f}")

    stop = edges[-1]
    gm_signal = column(data, "igm_p") - column(data, "igm_n")
    ipk = pulse_peak(time, column(data, "isink"), start, stop)
    cycles = math.floor((stop - start) * TONE_HZ)
    amplitude = tone_amplitude(time, gm_signal, TONE_HZ, start, start + cycles / TONE_HZ)
    applied = 20 * math.log10(amplitude / ipk)
    print(f"ipk_ua = {ipk * 1e6:.2f}")
    print(f"gm_signal_ua = {amplitude * 1e6:.2f}")
    print(f"applied_dbfs = {applied:.2f}")
    if math.isfinite(asked):
        print(f"applied_error_db = {abs(applied - asked):.2f}")

    gates = column(data, "v(xdut.xcore.dp)") - column(data, "v(xdut.xcore.dn)")
    sink = column(data, "isink")
    switched, largest, above = switched_at_instants(time, gates, sink, start, stop, peak=ipk)
    print(f"switched_pct = {100 * switched / ipk:.2f}")
    print(f"switched_max_pct = {100 * largest / ipk:.2f}")
    print(f"switches_above_10pct = {above}")

    shape, fundamental, history = pulse_figures(time, sink, gates, start, stop, ipk)
    print(f"pulse_fundamental_per_peak = {fundamental:.4f}")
    print(f"pulse_history_signed_pct = {100 * history:.2f}")
    print(f"pulse_history_pct = {abs(100 * history):.2f}")
    numpy.savetxt(os.path.join(folder, "pulse_shape.txt"), shape, fmt="%.5f",
                  header="mean dac pulse per peak from the switching instant, one period")

    supply = column(data, "isupply")
    window = (time >= start) & (time <= stop)
    power = vdd * abs(float(numpy.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])))
    print(f"power_mw = {power * 1e3:.3f}")

    enable_at = given["enable_at"]
    currents = {"gm_tail": column(data, "igm_p") + column(data, "igm_n"), "q_tail": column(data, "iq_p") + column(data, "iq_n")}
    try:
        designs = tail_designs(time, data, given, vdd, (start, stop))
        ready, settled, valid_at = ready_time(time, currents, designs, column(data, "v(valid)"), vdd, enable_at, (start, stop))
        print(f"gm_settled_ns = {(settled[0] - enable_at) * 1e9:.2f}")
        print(f"q_settled_ns = {(settled[1] - enable_at) * 1e9:.2f}")
        print(f"valid_ns = {(valid_at - enable_at) * 1e9:.2f}")
        print(f"ready_ns = {ready * 1e9:.2f}")
    except MeasureError as error:
        print(f"void: ready_ns, {error}")
        valid_at = None

    print(f"loop_minutes = {analysis_minutes(os.path.join(folder, 'run.log')):.2f}")

    if valid_at is not None:
        clock = column(data, "v(xdut.clk_seq)")
        late = crossings(time, clock, vdd / 2)
        print(f"clk_seq_edges_after_valid = {int(numpy.sum(late > valid_at + 5e-9))}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
