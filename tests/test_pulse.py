import math
import os
import shutil
import subprocess
import tempfile
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import pulse  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def figures(name):
    return pulse.measure(*pulse.read_wrdata(os.path.join(CASES, f"pulse_{name}.txt")))


class KnownPulses(unittest.TestCase):
    def test_nrz(self):
        self.assertAlmostEqual(figures("nrz")["fundamental_per_peak"], 0.300, delta=0.002)

    def test_raised_cosine(self):
        result = figures("raised_cosine")
        self.assertAlmostEqual(result["fundamental_per_peak"], 0.343, delta=0.003)
        self.assertAlmostEqual(result["ipk_ua"], 100.0, delta=0.1)
        self.assertLess(abs(result["minimum_pct"]), 0.1)

    def test_flat_top(self):
        self.assertAlmostEqual(figures("flat_top")["fundamental_per_peak"], 0.407, delta=0.003)

    def test_twice_the_height(self):
        single = figures("raised_cosine")
        double = figures("raised_cosine_double")
        self.assertAlmostEqual(double["fundamental_per_peak"], single["fundamental_per_peak"], places=4)
        self.assertAlmostEqual(double["ipk_ua"], 200.0, delta=0.2)

    def test_minimum_away_from_record_start(self):
        result = figures("raised_cosine_shifted")
        self.assertAlmostEqual(result["fundamental_per_peak"], 0.343, delta=0.003)
        self.assertLess(abs(result["minimum_pct"]), 0.2)


class SinePhase(unittest.TestCase):
    def test_minimum_early_in_the_period(self):
        result = figures("sine_early_minimum")
        self.assertAlmostEqual(result["minimum_after_sine_ps"], 60.0, delta=2.0)
        self.assertAlmostEqual(result["fundamental_per_peak"], 0.407, delta=0.003)

    def test_minimum_late_in_the_period_with_offset_sine(self):
        self.assertAlmostEqual(figures("sine_late_minimum")["minimum_after_sine_ps"], 250.0, delta=2.0)

    def test_falling_crossing_is_not_taken(self):
        self.assertAlmostEqual(figures("sine_inverted")["minimum_after_sine_ps"], 60.0 + 153.6, delta=2.0)

    def test_still_sine_fails(self):
        with self.assertRaises(pulse.PulseError):
            figures("sine_still")

    def test_no_phase_without_sine(self):
        self.assertNotIn("minimum_after_sine_ps", figures("flat_top"))


class BadInput(unittest.TestCase):
    def test_garbled(self):
        with self.assertRaises(pulse.PulseError):
            figures("garbled")

    def test_missing(self):
        with self.assertRaises(pulse.PulseError):
            figures("absent")

    def test_inverted_sign(self):
        with self.assertRaises(pulse.PulseError):
            figures("inverted")

    def test_command_fails_on_missing_file(self):
        run = subprocess.run(
            [sys.executable, os.path.join(ROOT, "scripts", "pulse.py"), os.path.join(CASES, "pulse_absent.txt")],
            capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("fundamental_per_peak", run.stdout)


def loop_case(name):
    data = pulse.read_columns(os.path.join(CASES, f"pulse_loop_{name}.txt"))
    time = data["time"]
    return data, time, time[-1] - 16 * pulse.PERIOD


def loop_figures(name):
    data, time, start = loop_case(name)
    return pulse.loop_pulse(time, data["isink"], data["gates"], start)


def margin_ps(name):
    data, time, start = loop_case(name)
    return 1e12 * pulse.dout_margin(time, data["v(dout)"], data["v(dclk)"], 1.2, start)


class LoopPulse(unittest.TestCase):
    def test_raised_cosine(self):
        result = loop_figures("raised_cosine")
        self.assertAlmostEqual(result["fundamental_per_peak"], 0.343, delta=0.002)
        self.assertAlmostEqual(result["ipk_ua"], 100.0, delta=0.1)
        self.assertLess(result["switched_pct"], 0.1)
        self.assertAlmostEqual(result["history_pct"], 0.0, delta=0.05)

    def test_larger_after_a_change(self):
        self.assertAlmostEqual(loop_figures("change_higher")["history_pct"], 5.0, delta=0.05)

    def test_larger_after_the_same_decision(self):
        self.assertAlmostEqual(loop_figures("same_higher")["history_pct"], 100 * (1 / 1.05 - 1), delta=0.05)

    def test_current_at_the_instant(self):
        # a raised cosine 20 ps late carries (1 - cos(2 pi 20 ps / T)) / 2 of its peak at the instant
        expected = 100 * (1 - math.cos(2 * math.pi * 20e-12 / pulse.PERIOD)) / 2
        self.assertAlmostEqual(loop_figures("late")["switched_pct"], expected, delta=0.15)

    def test_last_windows_only(self):
        data, time, start = loop_case("change_higher")
        result = pulse.loop_pulse(time, data["isink"], data["gates"], time[-1] - 17 * pulse.PERIOD, 16)
        self.assertEqual(result["periods"], 16)
        self.assertAlmostEqual(result["history_pct"], 5.0, delta=0.05)

    def test_too_few_windows_fail(self):
        data, time, start = loop_case("raised_cosine")
        with self.assertRaises(pulse.PulseError):
            pulse.loop_pulse(time, data["isink"], data["gates"], start, 16)

    def test_without_a_change_fails(self):
        with self.assertRaises(pulse.PulseError):
            loop_figures("no_change")


class DoutMargin(unittest.TestCase):
    def test_worst_early_in_the_record(self):
        self.assertAlmostEqual(margin_ps("dout_early_worst"), 40.0, delta=0.5)

    def test_worst_late_in_the_record(self):
        self.assertAlmostEqual(margin_ps("dout_late_worst"), 40.0, delta=0.5)

    def test_changes_away_from_the_edges(self):
        self.assertAlmostEqual(margin_ps("raised_cosine"), 100.0, delta=0.5)

    def test_short_dclk_fails(self):
        with self.assertRaises(pulse.PulseError):
            margin_ps("dclk_short")

    def test_short_dout_fails(self):
        with self.assertRaises(pulse.PulseError):
            margin_ps("dout_short")

    def test_still_dout_fails(self):
        with self.assertRaises(pulse.PulseError):
            margin_ps("no_change")


class LoopCommand(unittest.TestCase):
    def folder(self, case, log="Total analysis time (seconds) = 61.5\n"):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        if case:
            shutil.copy(os.path.join(CASES, f"pulse_loop_{case}.txt"), os.path.join(folder, "dac_loop.txt"))
        if log is not None:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(log)
        return folder

    def run_folder(self, folder):
        return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "pulse.py"), folder],
                              capture_output=True, text=True)

    def test_prints_every_figure(self):
        run = self.run_folder(self.folder("dout_late_worst"))
        self.assertEqual(run.returncode, 0, run.stderr)
        for line in ("fundamental_per_peak = 0.34", "history_pct = -0.0", "switched_pct = 0.0",
                     "dout_margin_ps = 40.0", "cpu_seconds = 61.5"):
            self.assertIn(line, run.stdout)

    def test_short_dclk_leaves_the_margin_out(self):
        run = self.run_folder(self.folder("dclk_short"))
        self.assertNotIn("dout_margin_ps =", run.stdout)
        self.assertIn("fundamental_per_peak", run.stdout)

    def test_missing_record_fails(self):
        run = self.run_folder(self.folder(None))
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("fundamental_per_peak", run.stdout)

    def test_garbled_record_fails(self):
        folder = self.folder(None)
        with open(os.path.join(folder, "dac_loop.txt"), "w") as handle:
            handle.write("time isink gates v(vdd) v(dout) v(dclk)\n0 1e-5 0.5 1.2 0 x\n")
        run = self.run_folder(folder)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("fundamental_per_peak", run.stdout)

    def test_missing_column_fails(self):
        folder = self.folder(None)
        with open(os.path.join(folder, "dac_loop.txt"), "w") as handle:
            handle.write("time isink v(vdd)\n0 1e-5 1.2\n1e-12 1e-5 1.2\n")
        self.assertNotEqual(self.run_folder(folder).returncode, 0)

    def test_log_without_time_leaves_it_out(self):
        run = self.run_folder(self.folder("raised_cosine", log="no rusage here\n"))
        self.assertNotIn("cpu_seconds =", run.stdout)


if __name__ == "__main__":
    unittest.main()
