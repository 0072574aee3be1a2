import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ideal_loop  # noqa: E402


class MeasuredPulse(unittest.TestCase):
    def write(self, values):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("\n".join(str(value) for value in values) + "\n")
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_a_measured_flat_top_reads_as_the_plan(self):
        phase = 2 * numpy.pi * numpy.arange(64) / 64
        path = self.write(numpy.minimum(1, 1 - numpy.cos(phase)))
        self.assertAlmostEqual(ideal_loop.fundamental_per_peak(ideal_loop.pulse(path)), 0.407, delta=0.003)

    def test_half_height_halves_the_fundamental(self):
        phase = 2 * numpy.pi * numpy.arange(64) / 64
        path = self.write(0.5 * numpy.minimum(1, 1 - numpy.cos(phase)))
        self.assertAlmostEqual(ideal_loop.fundamental_per_peak(ideal_loop.pulse(path)), 0.2035, delta=0.002)

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            ideal_loop.pulse(self.write(["0.1", "x", "0.3"]))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            ideal_loop.pulse("/nonexistent/pulse_shape.txt")


if __name__ == "__main__":
    unittest.main()
