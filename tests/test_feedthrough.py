import math
import unittest

import numpy as np

import helpers  # noqa: F401
import feedthrough
from spectrum import MeasurementError

REFERENCE = 0.5 * 0.4 / 4.8
DAC_STEP = 2 * REFERENCE


def outputs(line_dbc=None, line_phase=0.3, start_mode=0.0, slot_error=0.0, count=40):
    """Differential outputs a phase, from the resonator's difference equation with the bench's bits.

    Phases before FIRST_TRANSFER are reset. The bit of sample n is one for n mod 8 in 2..5.
    """
    y = np.zeros(count)
    amplitude = 0.0 if line_dbc is None else REFERENCE * 10 ** (line_dbc / 20)
    for n in range(feedthrough.FIRST_TRANSFER, count):
        sample = n - 2
        bit = 1 if sample % 8 in (2, 3, 4, 5) else 0
        x = DAC_STEP * (1 + slot_error * (sample % 3 - 1)) * (1 if bit else -1)
        x += amplitude * math.cos(math.pi * n / 2 + line_phase)
        previous = y[n - 2] if n - 2 >= feedthrough.FIRST_TRANSFER else 0.0
        y[n] = -previous + x
    for n in range(feedthrough.FIRST_TRANSFER, count):
        y[n] += start_mode * (-1) ** ((n - feedthrough.FIRST_TRANSFER) // 2)
    return y


class KnownLine(unittest.TestCase):
    def test_line_at_minus_80(self):
        line, reference = feedthrough.quarter_line(outputs(-80.0))
        self.assertAlmostEqual(20 * math.log10(line / reference), -80.0, delta=0.1)

    def test_line_at_minus_90_with_other_phase(self):
        line, reference = feedthrough.quarter_line(outputs(-90.0, line_phase=2.0))
        self.assertAlmostEqual(20 * math.log10(line / reference), -90.0, delta=0.3)

    def test_twice_the_line(self):
        low, _ = feedthrough.quarter_line(outputs(-86.0))
        high, _ = feedthrough.quarter_line(outputs(-80.0))
        self.assertAlmostEqual(20 * math.log10(high / low), 6.0, delta=0.1)

    def test_reference_is_the_dac_step_over_two(self):
        _, reference = feedthrough.quarter_line(outputs())
        self.assertAlmostEqual(reference, REFERENCE, delta=1e-6)

    def test_resting_mode_and_slot_errors_read_no_line(self):
        line, reference = feedthrough.quarter_line(outputs(start_mode=3e-3, slot_error=2e-3))
        self.assertLess(20 * math.log10(max(line, 1e-15) / reference), -120)


class BadInput(unittest.TestCase):
    def test_short_record(self):
        with self.assertRaises(MeasurementError):
            feedthrough.quarter_line(outputs(count=20))

    def test_dac_step_missing(self):
        with self.assertRaises(MeasurementError):
            feedthrough.quarter_line(np.zeros(40))

    def test_garbled_file(self):
        with self.assertRaises(MeasurementError):
            feedthrough.read_wrdata("/nonexistent/feedthrough.dat", feedthrough.COLUMNS)


if __name__ == "__main__":
    unittest.main()
