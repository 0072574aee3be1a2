import os
import sys
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import comparator_bench as bench

PERIOD = bench.PERIOD
CASES = os.path.join(os.path.dirname(__file__), "cases")


def clock(time, lead=0.0):
    """Differential clock, rising at k * PERIOD - lead."""
    return numpy.sin(2 * numpy.pi * (time + lead) / PERIOD)


def step_waves(decisions, switching, preamp, shift=0.0):
    """Synthetic measured run: each period's gates cross switching after the sampling edge."""
    time = numpy.arange(0, (len(decisions) + 3) * PERIOD, 0.5e-12)
    vg = numpy.full_like(time, -0.4 * decisions[0])
    vin = numpy.full_like(time, -0.02 * decisions[0])
    vpre = numpy.full_like(time, -0.1 * decisions[0])
    for k, sign in enumerate(decisions):
        start = k * PERIOD + shift + bench.INPUT_DELAY
        edge = (k + 1) * PERIOD + shift
        vin[time > start + 5e-12] = 0.002 * sign
        vpre[time > start + 5e-12 + preamp] = 0.01 * sign
        vg[time > edge + switching] = 0.4 * sign
    return {"time": time, "vck1": clock(time - shift), "vck3": clock(time - shift, bench.CLOCK_LEAD),
            "vin": vin, "vpre": vpre, "vg": vg}, [k * PERIOD + shift + bench.INPUT_DELAY for k in range(len(decisions))]


class Crossings(unittest.TestCase):
    def test_rising_and_falling(self):
        time = numpy.linspace(0, 10, 1001)
        value = numpy.sin(time)
        self.assertAlmostEqual(bench.crossings(time, value, -1)[0], numpy.pi, places=3)
        self.assertAlmostEqual(bench.crossings(time, value, +1)[0], 2 * numpy.pi, places=3)

    def test_clock_edges(self):
        time = numpy.arange(0, 3 * PERIOD, 0.5e-12)
        edges = bench.crossings(time, clock(time), +1)
        self.assertAlmostEqual(edges[0] / PERIOD, 1.0, places=3)
        self.assertAlmostEqual(edges[1] / PERIOD, 2.0, places=3)


class Decisions(unittest.TestCase):
    def test_known_delays(self):
        waves, applied = step_waves([-1, 1, 1, -1, -1], 250e-12, 40e-12)
        results = bench.decision_figures(waves, applied, {1: +1, 3: -1})
        opening = PERIOD / 2 - bench.CLOCK_LEAD
        for result in results:
            self.assertAlmostEqual(result["decision"], 0.4)
            self.assertAlmostEqual(result["switching"] * 1e12, 250, delta=1)
            self.assertAlmostEqual(result["latch3"], 250e-12 - opening, delta=1e-12)
            self.assertAlmostEqual(result["preamp"] * 1e12, 40, delta=1)

    def test_known_delays_with_clock_phase(self):
        waves, applied = step_waves([-1, 1, 1, -1, -1], 170e-12, 50e-12, shift=130e-12)
        results = bench.decision_figures(waves, applied, {1: +1, 3: -1})
        opening = PERIOD / 2 - bench.CLOCK_LEAD
        for result in results:
            self.assertAlmostEqual(result["decision"], 0.4)
            self.assertAlmostEqual(result["switching"] * 1e12, 170, delta=1)
            self.assertAlmostEqual(result["latch3"], 170e-12 - opening, delta=1e-12)
            self.assertAlmostEqual(result["preamp"] * 1e12, 50, delta=1)

    def test_input_crossing_about_the_offset(self):
        for offset in (-22e-3, 22e-3):
            waves, applied = step_waves([-1, 1, 1, -1, -1], 250e-12, 40e-12)
            waves["vin"] = waves["vin"] + offset
            results = bench.decision_figures(waves, applied, {1: +1, 3: -1}, offset)
            for result in results:
                self.assertAlmostEqual(result["switching"] * 1e12, 250, delta=1)
                self.assertAlmostEqual(result["preamp"] * 1e12, 40, delta=1)
            about_zero = bench.decision_figures(waves, applied, {1: +1, 3: -1})
            self.assertTrue(any(r["preamp"] is None for r in about_zero))

    def test_late_gates_read_wrong_sign(self):
        waves, applied = step_waves([-1, 1, -1], 330e-12, 40e-12)
        results = bench.decision_figures(waves, applied, {1: +1})
        self.assertAlmostEqual(results[0]["decision"], -0.4)

    def test_gates_that_never_switch(self):
        waves, applied = step_waves([-1, 1, -1, 1], 250e-12, 40e-12)
        waves["vg"] = numpy.full_like(waves["time"], -0.4)
        figures = bench.summary(bench.decision_figures(waves, applied, {1: +1, 2: -1}))
        self.assertAlmostEqual(figures["decision_positive_mv"], -400)
        self.assertAlmostEqual(figures["decision_negative_mv"], 400)
        self.assertAlmostEqual(figures["decision_mv"], -400)
        self.assertNotIn("switching_ps", figures)
        self.assertNotIn("latch3_delay_ps", figures)
        self.assertAlmostEqual(figures["preamp_delay_ps"], 40, delta=1)

    def test_swapped_gates_read_wrong_sign(self):
        waves, applied = step_waves([-1, 1, -1, 1], 250e-12, 40e-12)
        waves["vg"] = -waves["vg"]
        results = bench.decision_figures(waves, applied, {1: +1, 2: -1})
        self.assertLess(bench.summary(results)["decision_mv"], -350)

    def test_worst_in_both_orders(self):
        first = [{"sign": +1, "decision": 0.8, "preamp": 1e-11, "latch3": 6e-11, "switching": 2e-10},
                 {"sign": -1, "decision": 0.3, "preamp": 2e-11, "latch3": 5e-11, "switching": 2.5e-10}]
        for results in (first, list(reversed(first))):
            figures = bench.summary(results)
            self.assertAlmostEqual(figures["decision_mv"], 300)
            self.assertAlmostEqual(figures["decision_positive_mv"], 800)
            self.assertAlmostEqual(figures["decision_negative_mv"], 300)
            self.assertAlmostEqual(figures["switching_ps"], 250)
            self.assertAlmostEqual(figures["latch3_delay_ps"], 60)
            self.assertAlmostEqual(figures["preamp_delay_ps"], 20)

    def test_one_missing_crossing_drops_that_delay(self):
        first = [{"sign": +1, "decision": 0.8, "preamp": 1e-11, "latch3": None, "switching": None},
                 {"sign": -1, "decision": -0.2, "preamp": 2e-11, "latch3": 5e-11, "switching": 2.5e-10}]
        for results in (first, list(reversed(first))):
            figures = bench.summary(results)
            self.assertAlmostEqual(figures["decision_mv"], -200)
            self.assertAlmostEqual(figures["preamp_delay_ps"], 20)
            self.assertNotIn("switching_ps", figures)
            self.assertNotIn("latch3_delay_ps", figures)


class Search(unittest.TestCase):
    def test_offset_and_hysteresis(self):
        inputs = list(numpy.linspace(-5e-3, 5e-3, 11)) + list(numpy.linspace(4e-3, -5e-3, 10))
        up_flip, down_flip = 1.5e-3, 0.5e-3
        decisions = []
        for k, value in enumerate(inputs):
            rising = k <= 10
            decisions.append(1 if value > (up_flip if rising else down_flip) else -1)
        offset, hysteresis = bench.ramp_offset(range(len(inputs)), inputs, decisions)
        self.assertAlmostEqual(offset * 1e3, 1.0, places=6)
        self.assertAlmostEqual(hysteresis * 1e3, 1.0, places=6)

    def test_no_flip_fails(self):
        inputs = list(numpy.linspace(-5e-3, 5e-3, 11)) + list(numpy.linspace(4e-3, -5e-3, 10))
        with self.assertRaises(bench.BenchError):
            bench.ramp_offset(range(len(inputs)), inputs, [-1] * len(inputs))


class Ramp(unittest.TestCase):
    def test_ramp_delayed_by_clock_phase(self):
        plain = bench.ramp_function(bench.ramp_points(1e-3, 2e-3, 10))
        delayed = bench.ramp_function(bench.ramp_points(1e-3, 2e-3, 10, shift=100e-12))
        start = bench.LEAD_PERIODS * PERIOD
        top = start + 10 * PERIOD
        self.assertAlmostEqual(plain(top), 3e-3)
        self.assertAlmostEqual(delayed(top + 100e-12), 3e-3)
        self.assertAlmostEqual(delayed(top), 3e-3 - 4e-3 * 100e-12 / (10 * PERIOD))
        self.assertAlmostEqual(delayed(start), -1e-3)


class Shift(unittest.TestCase):
    def test_known_shift(self):
        self.assertAlmostEqual(bench.clock_shift("x\nclock shift = 8.2995E-11\n") * 1e12, 82.995)

    def test_shift_outside_period_fails(self):
        for text in ("clock shift = 3.2e-10\n", "clock shift = -1e-12\n"):
            with self.assertRaises(bench.BenchError):
                bench.clock_shift(text)

    def test_missing_or_garbled_shift_fails(self):
        for text in ("search coarse = 1e-3\n", "clock shift = \n"):
            with self.assertRaises(bench.BenchError):
                bench.clock_shift(text)


class Deck(unittest.TestCase):
    def setUp(self):
        self.deck = bench.deck_text("header.spice", "cells.spice", "comparator.spice")

    def test_gates_are_the_comparator_outputs(self):
        self.assertIn("let vg = v(xcore.dp)-v(xcore.dn)", self.deck)
        self.assertIn("xcore vdd vss en inp inn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tank_p tank_n dout dclk core", self.deck)
        self.assertNotIn("gate_p", self.deck)

    def test_real_cells_and_sines(self):
        for line in ("xbias vdd vss en bias_ok", "xclock vdd vss en clk_sin ib_clk stop ck1p ck1n ck3p ck3n clk_seq clock_shaper",
                     "xsource vdd vss en dac_sin ib_dac ib_ipk isrc dac_source", "rclock clock_drive clk_sin 50",
                     "rdac dac_drive dac_sin 50", "rinp tank_p inp 1500", "rinn tank_n inn 1500"):
            self.assertIn(line, self.deck)
        self.assertNotIn("pulse(", self.deck.lower())

    def test_inputs_follow_clock_phase(self):
        sources = [l for l in self.deck.splitlines() if l.startswith(("vramp_", "vstep_"))]
        self.assertEqual(len(sources), 4)
        for line in sources:
            self.assertTrue(line.endswith("td={shift}"), line)
        self.assertLess(self.deck.index("meas tran first_edge"), self.deck.index("alterparam shift"))
        self.assertLess(self.deck.index("alterparam shift"), self.deck.index("wrdata coarse.dat"))


class PulseDeck(unittest.TestCase):
    def setUp(self):
        self.deck = bench.deck_text("header.spice", "cells.spice", "comparator.spice", "pulse")

    def test_full_swing_clocks_replace_the_shaper(self):
        self.assertNotIn("clock_shaper", self.deck)
        self.assertIn("vck1p ck1p_drive 0 pulse(0 {vdd} 142.55p 22.0p 22.0p 131.55p 307.10p)", self.deck)
        self.assertIn("vck1n ck1n_drive 0 pulse({vdd} 0 142.55p", self.deck)
        self.assertIn("vck3p ck3p_drive 0 pulse(0 {vdd} 102.55p", self.deck)
        self.assertIn("rck3n ck3n_drive ck3n 50", self.deck)

    def test_unknown_clock_source_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.deck_text("header.spice", "cells.spice", "comparator.spice", "sine")


class Files(unittest.TestCase):
    def test_missing_output_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_waves(os.path.join(CASES, "comparator_absent.dat"))

    def test_garbled_output_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_waves(os.path.join(CASES, "comparator_garbled.dat"))

    def test_missing_vector_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_waves(os.path.join(CASES, "comparator_no_gates.dat"))

    def test_log_without_search_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_number("search coarse = nan-ish\n", "search fine =")




class NgspiceLog(unittest.TestCase):
    def test_stepping_warning_then_convergence_passes(self):
        bench.check_log("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nbench done\n", "log")

    def test_failed_operating_point_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.check_log("Warning: source stepping failed\nError: Transient op failed, timestep too small\n", "log")

    def test_failed_measure_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.check_log("meas tran first_edge when vck1=0 rise=1 failed!\n", "log")


if __name__ == "__main__":
    unittest.main()
