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


def sine_waves(preamp, switching, periods=12, shift=30e-12, fall_extra=0.0, phase=0.3):
    """Sine at 0.75 fs; the preamplifier follows it preamp later (clipped), and the gates take the sign
    that L1 saw at each edge, switching after that edge (fall_extra more for a falling crossing)."""
    time = numpy.arange(0, periods * PERIOD, 0.25e-12)
    omega = 2 * numpy.pi * bench.SINE_FREQUENCY
    vin = 0.09 * numpy.sin(omega * time + phase)
    vpre = numpy.clip(10 * 0.09 * numpy.sin(omega * (time - preamp) + phase), -0.5, 0.5)
    vg = numpy.full_like(time, -0.4)
    edges = [k * PERIOD + shift for k in range(periods)]
    for edge in edges:
        decision = numpy.sign(numpy.sin(omega * (edge - preamp) + phase))
        delay = switching + (fall_extra if decision < 0 else 0.0)
        vg[time > edge + delay] = 0.4 * decision
    return {"time": time, "vck1": clock(time - shift), "vck3": clock(time - shift), "vin": vin, "vpre": vpre,
            "vsource": vin, "vg": vg}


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

    def test_preamp_at_edge(self):
        waves, applied = step_waves([-1, 1, 1, -1, -1], 250e-12, 40e-12)
        figures = bench.summary(bench.decision_figures(waves, applied, {1: +1, 3: -1}))
        self.assertAlmostEqual(figures["preamp_at_edge_mv"], 10, delta=0.01)
        late, applied = step_waves([-1, 1, 1, -1, -1], 250e-12, 300e-12)
        figures = bench.summary(bench.decision_figures(late, applied, {1: +1, 3: -1}))
        self.assertAlmostEqual(figures["preamp_at_edge_mv"], -10, delta=0.01)

    def test_preamp_at_edge_about_its_own_offset(self):
        waves, applied = step_waves([-1, 1, 1, -1, -1], 250e-12, 40e-12)
        waves["vpre"] = waves["vpre"] - 0.004
        figures = bench.summary(bench.decision_figures(waves, applied, {1: +1, 3: -1}))
        self.assertAlmostEqual(figures["preamp_at_edge_mv"], 10, delta=0.01)

    def test_worst_in_both_orders(self):
        first = [{"sign": +1, "decision": 0.8, "preamp_at_edge": 0.02, "preamp": 1e-11, "latch3": 6e-11, "switching": 2e-10},
                 {"sign": -1, "decision": 0.3, "preamp_at_edge": 0.01, "preamp": 2e-11, "latch3": 5e-11, "switching": 2.5e-10}]
        for results in (first, list(reversed(first))):
            figures = bench.summary(results)
            self.assertAlmostEqual(figures["decision_mv"], 300)
            self.assertAlmostEqual(figures["decision_positive_mv"], 800)
            self.assertAlmostEqual(figures["decision_negative_mv"], 300)
            self.assertAlmostEqual(figures["switching_ps"], 250)
            self.assertAlmostEqual(figures["latch3_delay_ps"], 60)
            self.assertAlmostEqual(figures["preamp_delay_ps"], 20)
            self.assertAlmostEqual(figures["preamp_at_edge_mv"], 15)

    def test_one_missing_crossing_drops_that_delay(self):
        first = [{"sign": +1, "decision": 0.8, "preamp_at_edge": 0.02, "preamp": 1e-11, "latch3": None, "switching": None},
                 {"sign": -1, "decision": -0.2, "preamp_at_edge": 0.01, "preamp": 2e-11, "latch3": 5e-11, "switching": 2.5e-10}]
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
    def test_ramp_corners(self):
        ramp = bench.ramp_function(bench.ramp_points(1e-9, 1e-3, 2e-3, 10))
        self.assertAlmostEqual(ramp(1e-9), -1e-3)
        self.assertAlmostEqual(ramp(1e-9 + 10 * PERIOD), 3e-3)
        self.assertAlmostEqual(ramp(1e-9 + 15 * PERIOD), 1e-3)
        self.assertAlmostEqual(ramp(1e-9 + 20 * PERIOD), -1e-3)

    def test_search_from_the_source_at_each_edge(self):
        # up ramp flips at +1.5 mV, down ramp at +0.5 mV: offset 1 mV, hysteresis 1 mV
        start, periods, shift = 2e-9, 40, 40e-12
        time = numpy.arange(0, start + (2 * periods + 3) * PERIOD, 1e-12)
        ramp = bench.ramp_function(bench.ramp_points(start, 0.0, 5e-3, periods))
        vsource = numpy.array([ramp(t) for t in time])
        vg = numpy.full_like(time, -0.4)
        top = start + periods * PERIOD
        for k in range(int((time[-1] - shift) / PERIOD)):
            edge = k * PERIOD + shift
            threshold = 1.5e-3 if edge <= top else 0.5e-3
            vg[time > edge + 200e-12] = 0.4 if ramp(edge) > threshold else -0.4
        waves = {"time": time, "vck1": clock(time - shift), "vsource": vsource, "vg": vg}
        offset, hysteresis = bench.search_figures(waves, start, periods)
        self.assertAlmostEqual(offset * 1e3, 1.0, delta=0.15)
        self.assertAlmostEqual(hysteresis * 1e3, 1.0, delta=0.3)


class Sequence(unittest.TestCase):
    def test_values_start_a_period_apart(self):
        points, applied = bench.sequence_points(10e-9, 1e-3)
        self.assertEqual(len(applied), len(bench.SEQUENCE))
        self.assertAlmostEqual(applied[3] - applied[2], PERIOD)
        self.assertAlmostEqual(points[0][1], 1e-3 + bench.SEQUENCE[0])
        self.assertAlmostEqual(points[-1][1], 1e-3 + bench.SEQUENCE[-1])

    def test_timeline_in_order(self):
        for lengths in bench.LENGTHS.values():
            ends = bench.timeline(lengths)
            order = [ends[k] for k in ("settle", "coarse", "fine", "sequence", "sine")]
            self.assertEqual(order, sorted(order))
            self.assertEqual(ends["sequence"] - ends["fine"], len(bench.SEQUENCE) + 1)

    def test_short_runs_are_shorter(self):
        short, full = bench.timeline(bench.LENGTHS["short"]), bench.timeline(bench.LENGTHS["full"])
        self.assertLess(short["sine"], full["sine"])


class Sine(unittest.TestCase):
    def test_known_delay_both_signs(self):
        for preamp, switching in ((40e-12, 200e-12), (60e-12, 180e-12)):
            waves = sine_waves(preamp, switching)
            figures = bench.sine_figures(waves, 2 * PERIOD, 12 * PERIOD)
            for name in ("rise", "fall"):
                self.assertAlmostEqual(figures[name]["preamp"] * 1e12, preamp * 1e12, delta=1)
                self.assertAlmostEqual(figures[name]["switching"] * 1e12, switching * 1e12, delta=1)
                self.assertGreaterEqual(figures[name]["count"], 2)
            summary = bench.sine_summary(figures)
            self.assertAlmostEqual(summary["loop_delay_t"], (preamp + switching) / PERIOD, delta=0.005)
            self.assertLess(summary["loop_delay_spread_ps"], 1)

    def test_unequal_signs_in_both_orders(self):
        waves = sine_waves(40e-12, 190e-12, fall_extra=20e-12)
        figures = bench.sine_figures(waves, 2 * PERIOD, 12 * PERIOD)
        self.assertAlmostEqual(figures["rise"]["switching"] * 1e12, 190, delta=1)
        self.assertAlmostEqual(figures["fall"]["switching"] * 1e12, 210, delta=1)
        swapped = {"rise": figures["fall"], "fall": figures["rise"]}
        for pair in (figures, swapped):
            summary = bench.sine_summary(pair)
            self.assertAlmostEqual(summary["loop_delay_t"], (40e-12 + 200e-12) / PERIOD, delta=0.005)
            self.assertAlmostEqual(summary["loop_delay_spread_ps"], 20, delta=1)
            self.assertAlmostEqual(summary["switching_latest_ps"], 210, delta=1)

    def test_still_gates_fail(self):
        waves = sine_waves(40e-12, 200e-12)
        waves["vg"] = numpy.full_like(waves["time"], 0.4)
        with self.assertRaises(bench.BenchError):
            bench.sine_figures(waves, 2 * PERIOD, 12 * PERIOD)

    def test_still_preamplifier_fails(self):
        waves = sine_waves(40e-12, 200e-12)
        waves["vpre"] = numpy.full_like(waves["time"], 0.3)
        with self.assertRaises(bench.BenchError):
            bench.sine_figures(waves, 2 * PERIOD, 12 * PERIOD)

    def test_window_outside_the_run_fails(self):
        waves = sine_waves(40e-12, 200e-12)
        with self.assertRaises(bench.BenchError):
            bench.sine_figures(waves, 20 * PERIOD, 30 * PERIOD)


class Shift(unittest.TestCase):
    def test_known_shift(self):
        self.assertAlmostEqual(bench.clock_shift("x\nclock shift sequence = 8.2995E-11\n") * 1e12, 82.995)
        self.assertAlmostEqual(bench.clock_shift("clock shift fine = 1E-11\n", "fine") * 1e12, 10)

    def test_shift_outside_period_fails(self):
        for text in ("clock shift sequence = 3.2e-10\n", "clock shift sequence = -1e-12\n"):
            with self.assertRaises(bench.BenchError):
                bench.clock_shift(text)

    def test_missing_or_garbled_shift_fails(self):
        for text in ("search coarse = 1e-3\n", "clock shift sequence = \n", "clock shift fine = 1e-11\n"):
            with self.assertRaises(bench.BenchError):
                bench.clock_shift(text)


class Deck(unittest.TestCase):
    def setUp(self):
        self.deck = bench.deck_text("header.spice", "cells.spice")

    def test_gates_are_the_comparator_outputs(self):
        self.assertIn("let vg = v(xcore.dp)-v(xcore.dn)", self.deck)
        self.assertIn("xcore vdd vss en inp inn ck1p ck1n ck3p ck3n ib_cmp ib_sw isrc tank_p tank_n dout dclk core", self.deck)

    def test_real_cells_and_sines(self):
        for line in ("xbias vdd vss en bias_ok", "xclock vdd vss en clk_sin ib_clk stop ck1p ck1n ck3p ck3n clk_seq clock_shaper",
                     "xsource vdd vss en dac_sin ib_dac ib_ipk isrc dac_source", "rclock clock_drive clk_sin 50",
                     "rdac dac_drive dac_sin 50", "rinp tank_p inp 1500", "rinn tank_n inn 1500"):
            self.assertIn(line, self.deck)
        self.assertNotIn("pulse(", self.deck.lower())

    def test_starts_from_power_down_without_shunt(self):
        self.assertNotIn("rshunt", self.deck)
        self.assertIn("ven en_source 0 pwl(0 0 200.0p 0", self.deck)
        self.assertIn("vclock clock_drive 0 sin(0 0.4 3.25627e+09 {start})", self.deck)
        self.assertIn("vdac dac_drive 0 sin(0 0.3 3.25627e+09 {start})", self.deck)
        self.assertNotIn("reset", self.deck)

    def test_one_transient_with_pauses(self):
        control = self.deck[self.deck.index(".control"):]
        self.assertEqual(len([l for l in control.splitlines() if l.startswith("tran ")]), 1)
        self.assertEqual(control.count("stop when time"), 4)
        self.assertEqual(control.count("resume"), 4)
        self.assertEqual(control.count("alter @vinput_p[pwl]"), 4)
        self.assertEqual(control.count("alter @vsine_n[sin]"), 1)
        for name in ("settle", "coarse", "fine", "sequence"):
            self.assertIn("echo clock shift %s = $&shift" % name, control)
        self.assertLess(control.index("echo clock shift settle"), control.index("let start_coarse"))
        self.assertLess(control.index("echo search coarse"), control.index("let start_fine"))
        self.assertLess(control.index("echo search fine"), control.index("let start_sequence"))

    def test_inputs_in_opposite_halves(self):
        control = self.deck[self.deck.index(".control"):]
        self.assertIn("0.5*", control)
        self.assertIn("-0.5*", control)
        self.assertIn("alter @vsine_p[sin] = [ 0 0.05 ", control)
        self.assertIn("alter @vsine_n[sin] = [ 0 -0.05 ", control)


class PulseDeck(unittest.TestCase):
    def setUp(self):
        self.deck = bench.deck_text("header.spice", "cells.spice", "pulse")

    def test_full_swing_clocks_replace_the_shaper(self):
        self.assertNotIn("clock_shaper", self.deck)
        self.assertIn("vck1p ck1p_drive 0 pulse(0 {vdd} {start+142.55p} 22.0p 22.0p 131.55p 307.10p)", self.deck)
        self.assertIn("vck3p ck3p_drive 0 pulse(0 {vdd} {start+150.55p}", self.deck)
        self.assertIn("rck3n ck3n_drive ck3n 50", self.deck)

    def test_unknown_clock_source_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.deck_text("header.spice", "cells.spice", "sine")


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
    def test_pauses_pass(self):
        bench.check_log("1 : condition met: stop  when time = 2e-09\ndoAnalyses: pause requested\n"
                        "tran simulation interrupted\nbench done\n", "log")

    def test_interruption_without_pause_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.check_log("1 : condition met: stop  when time = 2e-09\ntran simulation interrupted\n"
                            "simulation interrupted\n", "log")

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
