import os
import re
import subprocess
import tempfile
import unittest

from ngspice_cases import ROOT, trim_tank

NAMES = ("q_set", "q_trim", "vtune_used", "q_trial")


def bench_params(bench):
    """The bench's own lines that pick the trim: the recorded one, or a trial one set after the deck."""
    lines = [line for line in open(os.path.join(ROOT, "benches", bench)).read().splitlines()
             if re.match(r"\.param\s+(%s)\b" % "|".join(NAMES), line)]
    if len(lines) < 3:
        raise ValueError(f"{bench} lacks the trial trim parameters")
    return lines


def evaluate(bench, after="", q_case=0):
    """q_trial and vtune_used of the bench with trim.spice's q_code 23 and vtune_trim 0.372."""
    deck = "\n".join([
        "trial trim", ".param vdd=1.2 q_code=23 vtune_trim=0.372", f".param q_case={q_case}", *bench_params(bench),
        "vcode code 0 {q_trial}", "rcode code 0 1k", "vtune tune 0 {vtune_used}", "rtune tune 0 1k", after,
        ".control", "op", "print v(code) v(tune)", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "trial.sp"), "w") as stream:
            stream.write(deck)
        result = subprocess.run(["ngspice", "-b", "trial.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = trim_tank.parse_figures(result.stdout.replace("v(code)", "code").replace("v(tune)", "tune"), ["code", "tune"])
    return figures["code"], figures["tune"]


class TrialTrim(unittest.TestCase):
    def test_recorded_trim_by_default(self):
        self.assertEqual(evaluate("tank.sp"), (23, 0.372))
        self.assertEqual(evaluate("ringdown.sp"), (23, 0.372))

    def test_trial_set_after_the_deck_wins(self):
        self.assertEqual(evaluate("tank.sp", ".param q_set=17 vtune_set=0.35"), (17, 0.35))
        self.assertEqual(evaluate("ringdown.sp", ".param q_set=30"), (30, 0.372))

    def test_neighbours_of_the_trial_code(self):
        self.assertEqual(evaluate("tank.sp", ".param q_set=17", q_case=1)[0], 16)
        self.assertEqual(evaluate("tank.sp", ".param q_set=17", q_case=2)[0], 18)
        self.assertEqual(evaluate("tank.sp", ".param q_set=63", q_case=2)[0], 63)

    def test_missing_parameters_fail(self):
        with self.assertRaises(ValueError):
            bench_params("loop.sp")


if __name__ == "__main__":
    unittest.main()
