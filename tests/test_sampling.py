import os
import tempfile
import unittest

import numpy as np

import helpers  # noqa: F401
import sampling
from spectrum import MeasurementError

SAMPLE = 1 / 42.8e6
VDD = 1.2


def waves_for(samples, hold_delay=sampling.HOLD_DELAY):
    """E phases and held voltages as benches/sampling.sp writes them, one sample a phase.

    Each capacitor pair shows its sample only from its own E fall until a phase later and a
    wrong value otherwise, so a reading at the wrong edge or on the wrong pair is caught.
    """
    step = 0.05e-9
    time = np.arange(0, (len(samples) + 1) * SAMPLE, step)
    waves = {"time": time}
    for column in sampling.COLUMNS:
        waves[column] = np.zeros_like(time)
    for index, value in enumerate(samples):
        start = index * SAMPLE
        fall = start + SAMPLE - 0.6e-9
        phase = index % 4
        on = (time > start + 0.3e-9) & (time < fall)
        waves[sampling.COLUMNS[phase]][on] = VDD
        held = sampling.COLUMNS[4 + phase]
        waves[held][(time >= fall) & (time < fall + SAMPLE)] = value
        waves[held][(time >= start) & (time < fall)] = -9.0
    return waves


def record(tone_v, product_v, count=70):
    index = np.arange(count)
    return (tone_v * np.cos(2 * np.pi * sampling.TONE_BIN / sampling.RECORD * index + 0.3)
            + product_v * np.cos(2 * np.pi * sampling.PRODUCT_BIN / sampling.RECORD * index - 1.0))


class KnownProduct(unittest.TestCase):
    def test_product_80_db_down(self):
        figures = sampling.figures(waves_for(record(0.5, 0.5e-4)), VDD)
        self.assertAlmostEqual(figures["third_order_dbc"], -80.0, delta=0.01)

    def test_twice_the_product(self):
        figures = sampling.figures(waves_for(record(0.5, 1e-4)), VDD)
        self.assertAlmostEqual(figures["third_order_dbc"], -73.98, delta=0.01)

    def test_product_bin_is_fs_over_4_less_three_offsets(self):
        self.assertEqual(sampling.PRODUCT_BIN, 13)

    def test_samples_come_out_in_time_order(self):
        samples = record(0.5, 0.0, 68)
        held = sampling.held_samples(waves_for(samples), VDD)
        self.assertTrue(np.allclose(held, samples))

    def test_another_product_stays_out(self):
        index = np.arange(70)
        samples = record(0.5, 0.0) + 0.01 * np.cos(2 * np.pi * 15 / 64 * index)
        figures = sampling.figures(waves_for(samples), VDD)
        self.assertLess(figures["third_order_dbc"], -150)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(MeasurementError):
            sampling.read_wrdata("/nonexistent/sampling.dat", sampling.COLUMNS)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sampling.dat")
            with open(path, "w") as handle:
                handle.write("0 1 2\n1e-9 4 5\n")
            with self.assertRaises(MeasurementError):
                sampling.read_wrdata(path, sampling.COLUMNS)

    def test_short_record(self):
        with self.assertRaises(MeasurementError):
            sampling.figures(waves_for(record(0.5, 0.0, 40)), VDD)

    def test_tone_that_is_not_the_input(self):
        with self.assertRaises(MeasurementError):
            sampling.figures(waves_for(record(0.25, 0.0)), VDD)

    def test_a_phase_that_never_falls(self):
        waves = waves_for(record(0.5, 0.0))
        waves["e3"][:] = 0.0
        with self.assertRaises(MeasurementError):
            sampling.figures(waves, VDD)


if __name__ == "__main__":
    unittest.main()
