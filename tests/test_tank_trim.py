import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import trim_tank  # noqa: E402


class Figures(unittest.TestCase):
    def test_reads_names_and_values(self):
        text = "centre = 2.44e9 at=1\nf0_mhz = 2441.5\nq = -43.2\n"
        self.assertEqual(trim_tank.parse_figures(text, ["f0_mhz", "q"]), {"f0_mhz": 2441.5, "q": -43.2})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            trim_tank.parse_figures("f0_mhz = 2441.5\n", ["f0_mhz", "q"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            trim_tank.parse_figures("f0_mhz = 2441.5\nq = \n", ["f0_mhz", "q"])


class CodeSearch(unittest.TestCase):
    def test_low_q_raises_code(self):
        # 1/Q falls 0.001 a code: from Q 40 to Q 50 is 5 codes
        q = lambda code: 1.0 / (0.025 - 0.001 * (code - 10))
        self.assertEqual(trim_tank.next_code(10, q(10), q(9), q(11), target=50), 15)

    def test_default_target_is_50(self):
        # from Q 40 to Q 50: 1/40 - 1/50 = 0.005, five codes of 0.001
        q = lambda code: 1.0 / (0.025 - 0.001 * (code - 10))
        self.assertEqual(trim_tank.TARGET_Q, 50.0)
        self.assertEqual(trim_tank.next_code(10, q(10), q(9), q(11)), 15)

    def test_target_44_from_the_same_start(self):
        # from Q 40 to Q 44: 1/40 - 1/44 = 0.00227, two codes of 0.001
        q = lambda code: 1.0 / (0.025 - 0.001 * (code - 10))
        self.assertEqual(trim_tank.next_code(10, q(10), q(9), q(11), target=44), 12)

    def test_targets_44_and_50_differ_by_their_conductance(self):
        # 1/44 - 1/50 = 0.00273: three codes of 0.001 apart from the same start
        q = lambda code: 1.0 / (0.020 - 0.001 * (code - 30))
        self.assertEqual(trim_tank.next_code(30, q(30), q(29), q(31), target=50), 30)
        self.assertEqual(trim_tank.next_code(30, q(30), q(29), q(31), target=44), 27)

    def test_high_q_lowers_code(self):
        q = lambda code: 1.0 / (0.020 - 0.001 * (code - 30))
        self.assertEqual(trim_tank.next_code(35, q(35), q(34), q(36), target=50), 30)

    def test_oscillating_tank_lowers_code(self):
        q = lambda code: 1.0 / (0.020 - 0.002 * (code - 30))
        self.assertEqual(trim_tank.next_code(42, q(42), q(41), q(43), target=50), 30)

    def test_code_stays_in_range(self):
        q = lambda code: 1.0 / (0.060 - 0.0001 * code)
        self.assertEqual(trim_tank.next_code(60, q(60), q(59), q(61)), 63)

    def test_q_falling_with_code_fails(self):
        with self.assertRaises(ValueError):
            trim_tank.next_code(20, 50.0, 55.0, 45.0)

    def test_nearest_neighbour_either_order(self):
        self.assertEqual(trim_tank.nearest_code(20, 47.0, 44.0, 51.0, target=50), 21)
        self.assertEqual(trim_tank.nearest_code(20, 47.0, 51.0, 44.0, target=50), 19)
        self.assertEqual(trim_tank.nearest_code(20, 49.0, 44.0, 52.0, target=50), 20)
        self.assertEqual(trim_tank.nearest_code(20, 47.0, 44.0, 51.0, target=44), 19)
        self.assertEqual(trim_tank.nearest_code(20, 43.0, 46.0, 41.0, target=44), 20)

    def test_negative_q_is_never_nearest(self):
        # code 20 has an oscillating neighbour, so the code below it is taken
        self.assertEqual(trim_tank.nearest_code(20, 45.0, 41.0, -51.0, target=50), 19)
        self.assertEqual(trim_tank.nearest_code(20, 45.0, -41.0, 60.0, target=50), 21)

    def test_code_below_must_keep_40(self):
        # code 20 reads 44 but the code below it 39: the row would not hold a code either side
        self.assertEqual(trim_tank.nearest_code(20, 44.0, 39.0, 49.0, target=44), 21)
        self.assertEqual(trim_tank.nearest_code(20, 44.0, 41.0, 49.0, target=44), 20)

    def test_code_above_must_keep_120(self):
        self.assertEqual(trim_tank.nearest_code(20, 100.0, 80.0, 130.0, target=110), 19)
        self.assertEqual(trim_tank.nearest_code(20, 44.0, 42.0, -300.0, target=44), 19)

    def test_no_code_inside_falls_back_to_nearest(self):
        self.assertEqual(trim_tank.nearest_code(20, 38.0, 36.0, 39.0), 21)


class SignoffCorner(unittest.TestCase):
    crossed = {"SIGNOFF_CORNER": "ss_bcs_1v20_27c", "SIGNOFF_CORNER_INDEX": "0", "SIGNOFF_PROCESS": "ss",
               "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}

    def test_locked_corner_by_name(self):
        self.assertEqual(trim_tank.signoff_corner({"SIGNOFF_CORNER": "ff_1v32_m20c"}), trim_tank.CORNERS[3])

    def test_crossed_corner_from_its_settings(self):
        corner = trim_tank.signoff_corner(dict(self.crossed, SIGNOFF_CORNER_INDEX="2", SIGNOFF_VDD="1.32"))
        self.assertEqual(corner[:5], ("ss_bcs_1v20_27c", 2, "ss", 1.32, 27.0))

    def test_missing_or_garbled_setting_fails(self):
        for key, value in (("SIGNOFF_CORNER_INDEX", None), ("SIGNOFF_VDD", "x"), ("SIGNOFF_CORNER_INDEX", "7")):
            environment = dict(self.crossed)
            if value is None:
                del environment[key]
            else:
                environment[key] = value
            with self.assertRaises(ValueError):
                trim_tank.signoff_corner(environment)


class FrequencySearch(unittest.TestCase):
    def test_secant_inside_bracket(self):
        guess = trim_tank.next_vtune([(0.30, 2400.0), (0.40, 2500.0)])
        self.assertAlmostEqual(guess, 0.342, places=6)

    def test_single_point_steps_toward_target(self):
        self.assertGreater(trim_tank.next_vtune([(0.30, 2400.0)]), 0.30)
        self.assertLess(trim_tank.next_vtune([(0.30, 2480.0)]), 0.30)

    def test_extrapolation_is_clamped(self):
        guess = trim_tank.next_vtune([(1.10, 2300.0), (1.15, 2301.0)], high=1.2)
        self.assertLessEqual(guess, 1.2)


class TrimFile(unittest.TestCase):
    values = {0: (0.373, 24), 1: (0.296, 57), 2: (0.383, 40), 3: (0.4, 12), 4: (0.458, 7)}

    def test_round_trip(self):
        text = trim_tank.trim_lines(self.values)
        self.assertTrue(text.startswith("* generated by scripts/trim_tank.py"))
        self.assertEqual(trim_tank.read_trim(text), self.values)

    def test_every_corner_needed(self):
        values = dict(self.values)
        del values[3]
        with self.assertRaises(ValueError):
            trim_tank.trim_lines(values)

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            trim_tank.read_trim(".param vtune = 0.4\n")


if __name__ == "__main__":
    unittest.main()
