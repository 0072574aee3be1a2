import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_post  # noqa: E402

N = loop_post.RECORD
FS = loop_post.FS
T = loop_post.PERIOD
CASES = os.path.join(os.path.dirname(__file__), "cases")


def tone(frequency, amplitude, phase=0.3):
    return amplitude * numpy.cos(2 * numpy.pi * frequency / FS * numpy.arange(N) + phase)


def line(index, amplitude):
    return amplitude * numpy.cos(2 * numpy.pi * index / N * numpy.arange(N))


class ReplicaRatio(unittest.TestCase):
    def test_known_tone_over_bin_centred_floor(self):
        # Hann (periodic): a bin-centred line of amplitude a puts (aN/4)^2 in its bin and (aN/8)^2 in each
        # neighbour. With the tone on bin 63 and the floor line on bin 66 (which also reaches 67) the
        # ratio is 1.6 (a1/a2)^2.
        signal = line(63, 0.5) + line(66, 0.01)
        expected = 10 * math.log10(1.6) + 20 * math.log10(0.5 / 0.01)
        self.assertAlmostEqual(loop_post.replica_ratio_db(signal), expected, delta=0.05)

    def test_replica_between_bins(self):
        # 806 MHz lies at bin 63.37, where Hann's highest bin holds (aN/4)^2 scalloped by sinc(x) / (1 - x^2)
        # at x = 0.37, 0.915 in amplitude. Its sidelobes reach the floor 35 dB down, so a strong floor reads true.
        signal = tone(loop_post.REPLICA_HZ, 0.5) + line(66, 0.1)
        expected = 10 * math.log10(1.6) + 20 * math.log10(0.915 * 0.5 / 0.1)
        self.assertAlmostEqual(loop_post.replica_ratio_db(signal), expected, delta=0.3)

    def test_twice_the_floor_reads_six_db_less(self):
        base = line(63, 0.5)
        floor = line(67, 1.0)
        one = loop_post.replica_ratio_db(base + 0.01 * floor)
        two = loop_post.replica_ratio_db(base + 0.02 * floor)
        self.assertAlmostEqual(one - two, 20 * math.log10(2), delta=0.05)

    def test_bins_of_the_band(self):
        self.assertEqual(round(loop_post.bin_of(loop_post.REPLICA_HZ)), 63)
        self.assertEqual(math.ceil(loop_post.bin_of(770e6)), 61)
        self.assertEqual(math.floor(loop_post.bin_of(860e6)), 67)


class Guard(unittest.TestCase):
    def test_plus_plus_minus_minus_stream_is_caught(self):
        bits = numpy.array([1.0, 1.0, -1.0, -1.0] * (N // 4))
        guard, replica, quarter = loop_post.guard_db(bits)
        self.assertGreater(guard, -loop_post.GUARD_DB)
        self.assertAlmostEqual(quarter, math.sqrt(2), delta=0.01)

    def test_clean_replica_passes(self):
        bits = numpy.sign(tone(loop_post.REPLICA_HZ, 1.0) + 1e-9)
        guard, replica, quarter = loop_post.guard_db(bits)
        self.assertLess(guard, -20)
        self.assertGreater(replica, 1.0)

    def test_line_amplitudes_known(self):
        signal = tone(806e6, 0.7) + tone(814e6, 0.2, phase=1.1) + 0.1
        replica, quarter = loop_post.line_amplitudes(signal, loop_post.GUARD_HZ)
        self.assertAlmostEqual(replica, 0.7, delta=1e-6)
        self.assertAlmostEqual(quarter, 0.2, delta=1e-6)


def clocked(bits, offset_of_dout, vdd=1.2, edge=10e-12, start=5e-9):
    """dclk rises at start + k T; dout takes bit k at start + k T - T + offset (it changes offset after an edge)."""
    time = numpy.arange(0, start + (len(bits) + 2) * T, 1e-12)
    dclk = numpy.zeros_like(time)
    dout = numpy.zeros_like(time)
    for k in range(-2, len(bits) + 2):
        rise = start + k * T
        dclk += vdd * (numpy.clip((time - rise) / edge, 0, 1) - numpy.clip((time - rise - T / 2) / edge, 0, 1))
    levels = numpy.concatenate([[0.0], (numpy.asarray(bits) > 0) * vdd])
    changes = start + numpy.arange(len(bits)) * T - T + offset_of_dout
    dout = levels[numpy.searchsorted(changes, time)]
    return time, dout, dclk


class Sampler(unittest.TestCase):
    def test_reads_bits_at_rising_edges(self):
        bits = numpy.array([1, -1, -1, 1, 1, 1, -1, 1] * 4, dtype=float)
        time, dout, dclk = clocked(bits, T / 2)
        read, edges, margin = loop_post.sample_bits(time, dout, dclk, 1.2, 5e-9 - T / 4, count=len(bits))
        numpy.testing.assert_array_equal(read, bits)
        self.assertAlmostEqual(margin, T / 2 - 5e-12, delta=2e-12)

    def test_falling_edges_give_other_bits(self):
        bits = numpy.array([1, -1] * 16, dtype=float)
        time, dout, dclk = clocked(bits, T / 4)
        read, *_ = loop_post.sample_bits(time, dout, dclk, 1.2, 5e-9 - T / 4, count=len(bits))
        numpy.testing.assert_array_equal(read, bits)
        read, *_ = loop_post.sample_bits(time, dout, 1.2 - dclk, 1.2, 5e-9 - T / 4, count=len(bits))
        self.assertFalse(numpy.array_equal(read, bits))

    def test_crossing_near_the_edge_fails(self):
        bits = numpy.array([1, -1] * 16, dtype=float)
        for offset in (0.1 * T, T - 0.1 * T):
            time, dout, dclk = clocked(bits, offset)
            with self.assertRaises(loop_post.MeasureError):
                loop_post.sample_bits(time, dout, dclk, 1.2, 5e-9 - T / 4, count=len(bits))

    def test_too_few_edges_fails(self):
        time, dout, dclk = clocked(numpy.ones(8), T / 2)
        with self.assertRaises(loop_post.MeasureError):
            loop_post.sample_bits(time, dout, dclk, 1.2, 4e-9, count=64)


def settling(time, final, at, tau=2e-9):
    return numpy.where(time < at, 0.0, final * (1 - numpy.exp(-(time - at) / tau)))


class Ready(unittest.TestCase):
    time = numpy.arange(0, 300e-9, 5e-12)

    def ready(self, gm_at, q_at, valid_at, q_final=300e-6):
        currents = {"gm_tail": settling(self.time, 400e-6, gm_at), "q_tail": settling(self.time, q_final, q_at)}
        valid = numpy.where(self.time > valid_at, 1.2, 0.0)
        return loop_post.ready_time(self.time, currents, {"gm_tail": 400e-6, "q_tail": 300e-6}, valid, 1.2, 20e-9, (200e-9, 280e-9))

    def test_later_current_decides_in_both_orders(self):
        # 1% after a 2 ns time constant: 9.2 ns, within a clock period
        first, settled, _ = self.ready(40e-9, 70e-9, 110e-9)
        second, settled_swapped, _ = self.ready(70e-9, 40e-9, 110e-9)
        self.assertAlmostEqual(first, 90e-9, delta=5e-12)
        self.assertAlmostEqual(second, 90e-9, delta=5e-12)
        self.assertAlmostEqual(settled[1], 70e-9 + 2e-9 * math.log(100), delta=T)
        self.assertAlmostEqual(settled_swapped[0], 70e-9 + 2e-9 * math.log(100), delta=T)

    def test_late_current_decides_over_valid(self):
        ready, settled, _ = self.ready(40e-9, 120e-9, 100e-9 + 150e-9)
        self.assertAlmostEqual(ready, 230e-9, delta=5e-12)

    def test_valid_before_settling_is_void(self):
        with self.assertRaises(loop_post.MeasureError):
            self.ready(40e-9, 100e-9, 60e-9)

    def test_current_short_of_design_is_void(self):
        with self.assertRaises(loop_post.MeasureError):
            self.ready(40e-9, 70e-9, 110e-9, q_final=200e-6)

    def test_period_means_of_a_ramp(self):
        ends, means = loop_post.period_means(self.time, self.time * 1e6, 10e-9, 10e-9 + 4 * T)
        numpy.testing.assert_allclose(means, (ends - T / 2) * 1e6, rtol=1e-6)


class Switched(unittest.TestCase):
    time = numpy.arange(0, 10 * T, 0.5e-12)
    sink = numpy.minimum(100e-6, 100e-6 * (1 - numpy.cos(2 * numpy.pi * time / T)))

    def gates(self, instant):
        return numpy.sin(numpy.pi * (self.time - instant) / T)

    def test_crossing_at_the_minimum_and_off_it(self):
        self.assertLess(loop_post.switched_at_instants(self.time, self.gates(0.0), self.sink, T, 9 * T)[0], 0.1e-6)
        # 0.1 T late: 100 uA (1 - cos 36 degrees) = 19.1 uA, and 0.1 T early the same
        self.assertAlmostEqual(loop_post.switched_at_instants(self.time, self.gates(0.1 * T), self.sink, T, 9 * T)[0], 19.1e-6, delta=0.1e-6)
        self.assertAlmostEqual(loop_post.switched_at_instants(self.time, self.gates(-0.1 * T), self.sink, T, 9 * T)[0], 19.1e-6, delta=0.1e-6)

    def test_one_late_crossing_moves_the_largest_only(self):
        gates = self.gates(0.0)
        # the crossing due at 5 T comes at 5.3 T, where the sink is at its flat top
        late = (self.time > 4.9 * T) & (self.time < 5.3 * T)
        gates[late] = numpy.abs(gates[late]) + 0.01
        nominal, largest, above = loop_post.switched_at_instants(self.time, gates, self.sink, T, 9 * T, peak=100e-6)
        self.assertLess(nominal, 1e-6)
        self.assertGreater(largest, 50e-6)
        self.assertEqual(above, 1)

    def test_on_time_crossings_count_none_above(self):
        self.assertEqual(loop_post.switched_at_instants(self.time, self.gates(0.0), self.sink, T, 9 * T, peak=100e-6)[2], 0)

    def test_no_crossing_fails(self):
        with self.assertRaises(loop_post.MeasureError):
            loop_post.switched_at_instants(self.time, numpy.ones_like(self.time), self.sink, T, 9 * T)


class LoopPulse(unittest.TestCase):
    time = numpy.arange(0, 41 * T, 0.5e-12)
    decisions = numpy.array([1, 1, -1, 1, -1, -1, -1, 1, 1, -1] * 4 + [1])

    def gates(self):
        # a half sine each period, of the period's sign: the gates cross only where the decision changes
        index = numpy.minimum((self.time // T).astype(int), len(self.decisions) - 1)
        return self.decisions[index] * numpy.abs(numpy.sin(numpy.pi * self.time / T))

    def sink(self, shape, after_change=1.0):
        index = numpy.minimum((self.time // T).astype(int), len(self.decisions) - 1)
        phase = 2 * numpy.pi * (self.time % T) / T
        scale = numpy.where((index > 0) & (self.decisions[index] != self.decisions[numpy.maximum(index - 1, 0)]), after_change, 1.0)
        return 100e-6 * scale * shape(phase)

    def figures(self, shape, after_change=1.0):
        return loop_post.pulse_figures(self.time, self.sink(shape, after_change), self.gates(), 0.5 * T, 40 * T, 100e-6)

    def test_flat_top_raised_cosine(self):
        # the plan's pulse: 0.407 of its peak at fc; a plain raised cosine 0.343
        self.assertAlmostEqual(self.figures(lambda p: numpy.minimum(1, 1 - numpy.cos(p)))[1], 0.407, delta=0.002)
        self.assertAlmostEqual(self.figures(lambda p: (1 - numpy.cos(p)) / 2)[1], 0.343, delta=0.002)

    def test_nrz(self):
        # sin(0.75 pi) / (0.75 pi)
        self.assertAlmostEqual(self.figures(lambda p: numpy.ones_like(p))[1], 0.300, delta=0.002)

    def test_history_in_both_orders(self):
        flat = lambda p: numpy.minimum(1, 1 - numpy.cos(p))
        self.assertAlmostEqual(self.figures(flat, 1.05)[2], 0.05, delta=0.002)
        self.assertAlmostEqual(self.figures(flat, 0.95)[2], -0.05, delta=0.002)
        self.assertAlmostEqual(self.figures(flat)[2], 0.0, delta=0.001)

    def test_mean_shape_starts_at_the_switching_instant(self):
        shape = self.figures(lambda p: numpy.minimum(1, 1 - numpy.cos(p)))[0]
        self.assertLess(shape[0], 0.01)
        self.assertAlmostEqual(shape[len(shape) // 2], 1.0, delta=0.01)

    def test_decisions_that_never_change_fail(self):
        with self.assertRaises(loop_post.MeasureError):
            loop_post.pulse_figures(self.time, self.sink(numpy.cos), numpy.abs(self.gates()) + 0.1, 0.5 * T, 40 * T, 100e-6)


class FloorBins(unittest.TestCase):
    def test_known_lines(self):
        # both bin-centred under Hann: bin 66 holds its own line, bin 67 its neighbour's quarter power
        levels = loop_post.bins_dbc(line(63, 0.5) + line(66, 0.05), (66, 67))
        self.assertAlmostEqual(levels[0], -20.0, delta=0.05)
        self.assertAlmostEqual(levels[1], -26.02, delta=0.05)


class PulsePeak(unittest.TestCase):
    def test_flat_top_read_through_a_kick(self):
        time = numpy.arange(0, 20 * T, 0.5e-12)
        sink = numpy.minimum(100e-6, 100e-6 * (1 - numpy.cos(2 * numpy.pi * time / T)))
        sink[(time > 7.2 * T) & (time < 7.25 * T)] = 180e-6
        self.assertAlmostEqual(loop_post.pulse_peak(time, sink, T, 19 * T), 100e-6, delta=0.1e-6)
        self.assertAlmostEqual(loop_post.pulse_peak(time, 2 * sink, T, 19 * T), 200e-6, delta=0.2e-6)

    def test_two_groups_of_peaks_read_between_them(self):
        # periods alternate between 100 and 104 uA tops: the middle half holds both groups
        time = numpy.arange(0, 20 * T, 0.5e-12)
        top = numpy.where((time // T) % 2 == 0, 100e-6, 104e-6)
        sink = numpy.minimum(top, 100e-6 * (1 - numpy.cos(2 * numpy.pi * time / T)) * 1.04)
        self.assertAlmostEqual(loop_post.pulse_peak(time, sink, T, 19 * T), 102e-6, delta=0.3e-6)

    def test_empty_record_fails(self):
        with self.assertRaises(loop_post.MeasureError):
            loop_post.pulse_peak(numpy.arange(0, T, 1e-12), numpy.zeros(308), 2 * T, 3 * T)


class ToneAmplitude(unittest.TestCase):
    def test_known_amplitude_on_a_nonuniform_grid(self):
        time = numpy.sort(numpy.random.default_rng(7).uniform(0, 60e-9, 40000))
        wave = 50e-6 * numpy.sin(2 * numpy.pi * 2.45e9 * time + 0.4) + 3e-6 * numpy.sin(2 * numpy.pi * 3.256e9 * time)
        cycles = math.floor(50e-9 * 2.45e9)
        amplitude = loop_post.tone_amplitude(time, wave, 2.45e9, 5e-9, 5e-9 + cycles / 2.45e9)
        self.assertAlmostEqual(amplitude, 50e-6, delta=0.5e-6)


GIVEN = "enable_at = 2e-08\nrecord_from = 2e-07\ngm_mirror = 16\nq_base_mirror = 15\nq_step_mirror = 0.5\nib_gm_nominal = 2.5e-05\nib_q_nominal = 2e-05\n"


class TailDesigns(unittest.TestCase):
    time = numpy.arange(0, 100e-9, 10e-12)

    def data(self, code, ib_gm=25e-6, ib_q=20e-6):
        found = {"ib_gm": numpy.full_like(self.time, ib_gm), "ib_q": numpy.full_like(self.time, ib_q)}
        for bit in range(6):
            found[f"v(q{bit})"] = numpy.full_like(self.time, 1.2 * ((code >> bit) & 1))
        return found

    def given(self):
        return dict(line.split(" = ") for line in GIVEN.strip().split("\n"))

    def designs(self, *arguments, **keywords):
        given = {name: float(value) for name, value in self.given().items()}
        return loop_post.tail_designs(self.time, self.data(*arguments, **keywords), given, 1.2, (50e-9, 90e-9))

    def test_code_from_the_pins(self):
        # code 37 = 100101: 15 + 18.5 unit currents of 20 uA
        designs = self.designs(37)
        self.assertAlmostEqual(designs["q_tail"], 33.5 * 20e-6, delta=1e-9)
        self.assertAlmostEqual(designs["gm_tail"], 400e-6, delta=1e-9)
        self.assertAlmostEqual(self.designs(26)["q_tail"], 28 * 20e-6, delta=1e-9)

    def test_dead_reference_is_void(self):
        with self.assertRaises(loop_post.MeasureError):
            self.designs(10, ib_q=5e-6)
        with self.assertRaises(loop_post.MeasureError):
            self.designs(10, ib_gm=0.0)


class Files(unittest.TestCase):
    def run_post(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2", SIGNOFF_INPUT_DBFS="-6")
        script = os.path.join(os.path.dirname(__file__), "..", "scripts", "loop_post.py")
        return subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_post(folder).returncode, 0)

    def test_garbled_data_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as stream:
                stream.write(GIVEN)
            with open(os.path.join(CASES, "loop_garbled.dat")) as source, open(os.path.join(folder, "loop.dat"), "w") as stream:
                stream.write(source.read())
            result = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("not a number", result.stderr)

    def test_log_without_record_start_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as stream:
                stream.write("enable_at = 2e-08\n")
            result = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("record_from", result.stderr)


if __name__ == "__main__":
    unittest.main()
