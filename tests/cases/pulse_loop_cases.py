"""Writes the pulse_loop_*.txt cases: the dac_source bench's columns for known pulses, gates, dout and dclk."""

import math
import os

PERIOD = 1 / 3.256e9
STEP = 5e-12
VDD = 1.2
IPK = 100e-6
FIRST = 100e-12
EDGE = 20e-12
PATTERN = [1, 1, 1, -1, 1, -1, -1, -1, 1, 1, -1, 1, 1, -1, -1, 1, 1, 1]
FOLDER = os.path.dirname(os.path.abspath(__file__))


def ramp(time, at, low, high, edge=EDGE):
    """A linear edge from low to high centred at `at`."""
    fraction = min(max((time - at) / edge + 0.5, 0.0), 1.0)
    return low + fraction * (high - low)


def level(time, changes, first, low, high):
    """A wave that starts at `first` (low or high) and turns over at each time in changes."""
    value = first
    for at in changes:
        other = high if value == low else low
        if time < at - EDGE:
            return value
        if time < at + EDGE:
            return ramp(time, at, value, other)
        value = other
    return value


def write(name, pattern=PATTERN, scale_change=1.0, scale_same=1.0, shift=0.0, dout_offsets=None, dclk_low=0.0,
          dclk_high=VDD, dout_low=0.0, dout_high=VDD):
    count = len(pattern)
    points = int(count * PERIOD / STEP)
    decision_changes = [FIRST + k * PERIOD for k in range(1, count) if pattern[k] != pattern[k - 1]]
    # dclk rises half a period after each switching instant; dout changes by default 100 ps after it
    dclk_edges = [FIRST + (k + 0.5) * PERIOD for k in range(-1, count)]
    offsets = dout_offsets or {}
    dout_changes = [FIRST + (k + 0.5) * PERIOD + offsets.get(k, 100e-12)
                    for k in range(1, count) if pattern[k] != pattern[k - 1]]
    lines = ["time isink gates v(vdd) v(dout) v(dclk)"]
    for index in range(points):
        time = index * STEP
        period = math.floor((time - FIRST - shift) / PERIOD)
        phase = (time - FIRST - shift) / PERIOD - period
        scale = 1.0
        if 1 <= period < count:
            scale = scale_change if pattern[period] != pattern[period - 1] else scale_same
        sink = scale * IPK * (1 - math.cos(2 * math.pi * phase)) / 2
        gates = level(time, decision_changes, 0.5 if pattern[0] > 0 else -0.5, -0.5, 0.5)
        dout = level(time, dout_changes, dout_high if pattern[0] > 0 else dout_low, dout_low, dout_high)
        clock = dclk_low
        for edge in dclk_edges:
            if edge - EDGE <= time < edge + PERIOD / 2 - EDGE:
                clock = ramp(time, edge, dclk_low, dclk_high)
            elif edge + PERIOD / 2 - EDGE <= time < edge + PERIOD / 2 + EDGE:
                clock = ramp(time, edge + PERIOD / 2, dclk_high, dclk_low)
        lines.append(f"{time:.6e} {sink:.6e} {gates:.5f} {VDD:.3f} {dout:.5f} {clock:.5f}")
    with open(os.path.join(FOLDER, f"pulse_loop_{name}.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    write("raised_cosine")
    write("change_higher", scale_change=1.05)
    write("same_higher", scale_same=1.05)
    write("late", shift=20e-12)
    write("dout_early_worst", dout_offsets={3: -40e-12, 15: -70e-12})
    write("dout_late_worst", dout_offsets={3: -70e-12, 15: -40e-12})
    write("dclk_short", dclk_low=0.3, dclk_high=0.9)
    write("no_change", pattern=[1] * 18)
    write("dout_short", dout_low=0.3, dout_high=0.9)
