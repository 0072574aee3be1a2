#!/usr/bin/env python3
import math
import os
import re
import sys

import numpy

from loop_post import MeasureError as PulseError, column, crossings, read_wrdata as read_columns

SAMPLE_RATE = 3.256e9
CENTRE = 2.442e9
PERIOD = 1.0 / SAMPLE_RATE
POINTS = 4096
RECORD_PERIODS = 16


def read_wrdata(path):
    """Time and current, and the dac_sin voltage when wrdata wrote it as a second vector."""
    times = []
    currents = []
    sines = []
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise PulseError(f"cannot read {path}: {error}")
    columns = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if columns is None:
            columns = len(fields)
            if columns not in (2, 4):
                raise PulseError(f"{path}:{number}: expected time and current, or two vectors")
        if len(fields) != columns:
            raise PulseError(f"{path}:{number}: column count changes")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PulseError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise PulseError(f"{path}:{number}: not finite")
        time = values[0]
        if times and time <= times[-1]:
            if time == times[-1]:
                continue
            raise PulseError(f"{path}:{number}: time goes backwards")
        times.append(time)
        currents.append(values[1])
        if columns == 4:
            sines.append(values[3])
    if len(times) < 10:
        raise PulseError(f"{path}: too few points")
    return times, currents, sines or None


def interpolate(times, values, time):
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = (time - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def resample(times, values, start, count, step):
    return [interpolate(times, values, start + k * step) for k in range(count)]


def rising_crossing(times, sines, before, period):
    """Last rising zero crossing of the sine, about its mean over one period, at or before a time."""
    step = period / POINTS
    start = before - period
    wave = resample(times, sines, start, POINTS + 1, step)
    mean = sum(wave[:POINTS]) / POINTS
    swing = max(wave) - min(wave)
    if swing <= 0:
        raise PulseError("dac_sin does not move")
    for k in range(POINTS, 0, -1):
        low, high = wave[k - 1] - mean, wave[k] - mean
        if low < 0 <= high:
            return start + (k - 1 + low / (low - high)) * step
    raise PulseError("no rising zero crossing of dac_sin")


def measure(times, currents, sines=None, period=PERIOD, centre=CENTRE):
    """Fundamental at centre per peak over the last whole period, from one current minimum to the next;
    with the sine, the time of that minimum after the sine's last rising zero crossing."""
    if times[-1] - times[0] < 2 * period:
        raise PulseError("record shorter than two periods")
    step = period / POINTS

    # minimum of the next to last period, then one period on from it
    search = resample(times, currents, times[-1] - 2 * period, POINTS, step)
    lowest = min(range(POINTS), key=lambda k: search[k])
    start = times[-1] - 2 * period + lowest * step
    pulse = resample(times, currents, start, POINTS + 1, step)

    peak = max(pulse)
    if peak <= 0:
        raise PulseError("no positive current: a sink current must be positive")
    real = 0.0
    imaginary = 0.0
    for k, current in enumerate(pulse):
        weight = 0.5 if k in (0, POINTS) else 1.0
        phase = 2 * math.pi * centre * k * step
        real += weight * current * math.cos(phase) * step
        imaginary -= weight * current * math.sin(phase) * step
    figures = {
        "fundamental_per_peak": math.hypot(real, imaginary) / (peak * period),
        "ipk_ua": peak * 1e6,
        "minimum_pct": 100.0 * pulse[0] / peak,
    }
    if sines is not None:
        if start - period < times[0]:
            raise PulseError("record too short for the sine phase")
        crossing = rising_crossing(times, sines, start, period)
        figures["minimum_after_sine_ps"] = (start - crossing) * 1e12
    return figures



def switching_windows(time, gates, start, period=PERIOD):
    """Starts of the whole periods after start that begin at the nominal switching instant, the circular
    mean of the steering gates' crossings, and the crossings themselves."""
    instants = numpy.concatenate([crossings(time, gates, 0.0), crossings(time, gates, 0.0, rising=False)])
    instants = numpy.sort(instants[instants >= start])
    if len(instants) < 2:
        raise PulseError("the steering gates cross fewer than twice in the record")
    angles = 2 * numpy.pi * (instants - start) / period
    nominal = start + (math.atan2(numpy.mean(numpy.sin(angles)), numpy.mean(numpy.cos(angles))) / (2 * numpy.pi) % 1.0) * period
    starts = numpy.arange(nominal, time[-1] - period + 1e-18, period)
    if len(starts) < 4:
        raise PulseError("fewer than four whole periods in the record")
    return starts, instants


def loop_pulse(time, sink, gates, start, count=None, period=PERIOD, centre=CENTRE):
    """The pulse as the loop sees it, from the sink current through the steering pair, in windows from one
    nominal switching instant to the next (the last `count` of them when given): fundamental at centre per peak
    of the mean pulse, the peak as the median of each window's largest current, the current at the nominal
    instant, and the fundamental after a change of decision over that after the same decision."""
    starts, instants = switching_windows(time, gates, start, period)
    if count is not None:
        if len(starts) < count:
            raise PulseError(f"only {len(starts)} whole periods in the record, {count} needed")
        starts = starts[-count:]
        instants = instants[instants >= starts[0]]
    step = period / POINTS
    offsets = numpy.arange(POINTS + 1) * step
    windows = numpy.array([numpy.interp(begin + offsets, time, sink) for begin in starts])
    decisions = numpy.sign(numpy.interp(starts + period / 2, time, gates))
    if numpy.any(decisions == 0):
        raise PulseError("the steering gates are equal in the middle of a period")
    peak = float(numpy.median(numpy.max(windows, axis=1)))
    if peak <= 0:
        raise PulseError("no positive current: a sink current must be positive")
    weights = numpy.ones(POINTS + 1)
    weights[0] = weights[-1] = 0.5
    phasor = weights * numpy.exp(-2j * numpy.pi * centre * offsets) * step
    fundamentals = numpy.abs(windows @ phasor) / (peak * period)
    mean = windows.mean(axis=0)
    changed = decisions[1:] != decisions[:-1]
    if not numpy.any(changed) or numpy.all(changed):
        raise PulseError("the record needs periods both after a change of decision and after the same decision")
    after_change = float(numpy.mean(fundamentals[1:][changed]))
    after_same = float(numpy.mean(fundamentals[1:][~changed]))
    return {
        "fundamental_per_peak": float(abs(mean @ phasor) / (peak * period)),
        "ipk_ua": peak * 1e6,
        "switched_pct": 100.0 * float(numpy.mean(numpy.abs(windows[:, 0]))) / peak,
        "switched_max_pct": 100.0 * float(numpy.max(numpy.abs(numpy.interp(instants, time, sink)))) / peak,
        "history_pct": 100.0 * (after_change / after_same - 1.0),
        "periods": len(starts),
    }


def dout_margin(time, dout, dclk, vdd, start, period=PERIOD):
    """Smallest time from a rising edge of dclk to a mid-rail crossing of dout, after start. dclk must swing
    from under 10% to over 90% of vdd in every period, dout must change and be within 10% of a rail at every
    rising edge of dclk."""
    window = time >= start
    periods = int((time[-1] - start) / period)
    for index in range(periods):
        inside = (time >= start + index * period) & (time < start + (index + 1) * period)
        if numpy.min(dclk[inside]) > 0.1 * vdd or numpy.max(dclk[inside]) < 0.9 * vdd:
            raise PulseError(f"dclk is not full swing in the period from {(start + index * period) * 1e9:.3f} ns")
    edges = crossings(time[window], dclk[window], vdd / 2)
    if len(edges) < periods - 1:
        raise PulseError(f"only {len(edges)} rising dclk edges in {periods} periods")
    levels = numpy.interp(edges, time, dout)
    if numpy.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
        raise PulseError("dout is not within 10% of a rail at a rising edge of dclk")
    changes = numpy.concatenate([crossings(time[window], dout[window], vdd / 2),
                                 crossings(time[window], dout[window], vdd / 2, rising=False)])
    if not len(changes):
        raise PulseError("dout does not change in the record")
    return float(numpy.min(numpy.abs(changes[:, None] - edges[None, :])))


def cpu_seconds(path):
    """The analysis time that ngspice's rusage prints in the run's log."""
    try:
        text = open(path).read()
    except OSError as error:
        raise PulseError(f"cannot read {path}: {error.strerror}")
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not match:
        raise PulseError(f"{path} does not give the analysis time")
    return float(match[1])


def main(arguments):
    """Figures of the dac_source bench from dac_loop.txt and run.log in $SIGNOFF_DIR (or the folder given)."""
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pulse: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        data = read_columns(os.path.join(folder, "dac_loop.txt"))
        time = column(data, "time")
        vdd = float(numpy.median(column(data, "v(vdd)")))
        # one period more than the record, so that it holds RECORD_PERIODS whole windows: the pattern once
        start = time[-1] - (RECORD_PERIODS + 1) * PERIOD
        if start < time[0]:
            raise PulseError(f"record shorter than {RECORD_PERIODS + 1} periods")
        figures = loop_pulse(time, column(data, "isink"), column(data, "gates"), start, RECORD_PERIODS)
    except PulseError as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    print(f"fundamental_per_peak = {figures['fundamental_per_peak']:.4f}")
    print(f"ipk_ua = {figures['ipk_ua']:.2f}")
    print(f"history_pct = {figures['history_pct']:.2f}")
    print(f"switched_pct = {figures['switched_pct']:.2f}")
    print(f"switched_max_pct = {figures['switched_max_pct']:.2f}")
    try:
        margin = dout_margin(time, column(data, "v(dout)"), column(data, "v(dclk)"), vdd, start)
        print(f"dout_margin_ps = {margin * 1e12:.1f}")
    except PulseError as error:
        print(f"void: dout_margin_ps, {error}")
    try:
        print(f"cpu_seconds = {cpu_seconds(os.path.join(folder, 'run.log')):.1f}")
    except PulseError as error:
        print(f"void: cpu_seconds, {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
