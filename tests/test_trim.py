import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim  # noqa: E402

T = trim.PERIOD
F = 1 / T


def sink_wave(time, phase_degrees):
    """Sink current that follows a sine of the given phase, limited at 100 uA; its minimum is at the sine's."""
    return numpy.minimum(100e-6, 100e-6 * (1 + numpy.sin(2 * numpy.pi * F * time + numpy.radians(phase_degrees))))


class CircularMean(unittest.TestCase):
    def test_times_either_side_of_the_period_edge(self):
        self.assertAlmostEqual(min(trim.circular_mean([T - 5e-12, 5e-12, 3 * T + 1e-12]), T - trim.circular_mean([T - 5e-12, 5e-12, 3 * T + 1e-12])), 0, delta=2e-12)

    def test_plain_mean_inside_the_period(self):
        self.assertAlmostEqual(trim.circular_mean([0.3 * T, 0.32 * T, 5.31 * T]), 0.31 * T, delta=1e-13)


class Phase(unittest.TestCase):
    def test_known_phases_in_both_orders(self):
        self.assertAlmostEqual(trim.phase_for([0.7 * T], [0.2 * T]), 180.0, delta=1e-6)
        self.assertAlmostEqual(trim.phase_for([0.7 * T], [0.75 * T]), 18.0, delta=1e-6)
        self.assertAlmostEqual(trim.phase_for([0.75 * T], [0.7 * T]), 342.0, delta=1e-6)

    def test_found_phase_puts_the_minimum_on_the_switching_instant(self):
        time = numpy.arange(0, 20 * T, 0.2e-12)
        switching = 0.68 * T + numpy.arange(20) * T
        phase = trim.phase_for(switching, trim.minimum_times(time, sink_wave(time, 0.0)))
        minima = trim.minimum_times(time, sink_wave(time, phase))
        self.assertAlmostEqual(trim.circular_mean(minima), 0.68 * T, delta=0.5e-12)

    def test_minimum_of_a_sine_at_phase_zero(self):
        time = numpy.arange(0, 6 * T, 0.1e-12)
        self.assertAlmostEqual(trim.circular_mean(trim.minimum_times(time, sink_wave(time, 0.0))), 0.75 * T, delta=0.2e-12)


class Switched(unittest.TestCase):
    def data(self, cross_at):
        time = numpy.arange(0, 6 * T, 0.5e-12)
        gate = numpy.sin(2 * numpy.pi * F / 2 * (time - cross_at))
        return {"time": time, trim.GATES[0]: 0.6 + gate / 2, trim.GATES[1]: 0.6 - gate / 2, "sink": sink_wave(time, 0.0)}

    def test_crossing_at_the_minimum_switches_nothing(self):
        self.assertLess(trim.switched_fraction(self.data(0.75 * T), 100e-6), 0.001)

    def test_crossing_a_quarter_period_off_switches_the_flat_top(self):
        self.assertAlmostEqual(trim.switched_fraction(self.data(0.25 * T), 100e-6), 1.0, delta=1e-3)
        self.assertAlmostEqual(trim.switched_fraction(self.data(0.1 * T), 100e-6), 1.0, delta=1e-3)


class Logs(unittest.TestCase):
    def test_log_missing_a_figure_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as stream:
            stream.write("vtune_trim = 0.4\nq_code = 12\n")
        try:
            with self.assertRaises(trim.TrimError):
                trim.read_figures(stream.name)
        finally:
            os.unlink(stream.name)

    def test_garbled_value_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as stream:
            stream.write("vtune_trim = 0.4\nq_code = 12\ndac_phase = x1\ngm_measured = 1e-3\nipk_measured = 1e-4\n")
        try:
            with self.assertRaises(trim.TrimError):
                trim.read_figures(stream.name)
        finally:
            os.unlink(stream.name)


class QTarget(unittest.TestCase):
    def test_default_is_50(self):
        self.assertEqual(trim.q_target({}), 50.0)
        self.assertEqual(trim.q_target({"SIGNOFF_Q_TARGET": " "}), 50.0)

    def test_either_target_is_taken(self):
        self.assertEqual(trim.q_target({"SIGNOFF_Q_TARGET": "50"}), 50.0)
        self.assertEqual(trim.q_target({"SIGNOFF_Q_TARGET": "44.0"}), 44.0)

    def test_other_or_garbled_target_fails(self):
        for text in ("45", "5", "fifty", "4 4"):
            with self.assertRaises(trim.TrimError):
                trim.q_target({"SIGNOFF_Q_TARGET": text})


if __name__ == "__main__":
    unittest.main()
