import unittest

import numpy as np

import helpers  # noqa: F401
import ideal_loop
from spectrum import MeasurementError, bin_level_dbc, dft_amplitude, to_db, tone_step_db

TONE = 129 / 512


class ToneAmplitude(unittest.TestCase):
    def test_coherent_tone(self):
        record = 0.37 * np.sin(2 * np.pi * TONE * np.arange(512) + 0.4) + 0.1
        self.assertAlmostEqual(dft_amplitude(record, TONE), 0.37, places=9)

    def test_hann_on_a_block_with_no_whole_cycles(self):
        record = 0.8 * np.cos(2 * np.pi * TONE * np.arange(128) - 1.1)
        self.assertAlmostEqual(dft_amplitude(record, TONE, "hann"), 0.8, delta=0.004)

    def test_other_bins_stay_out(self):
        record = np.sin(2 * np.pi * 127 / 512 * np.arange(512))
        self.assertLess(dft_amplitude(record, TONE), 1e-9)

    def test_ideal_loop_reads_its_input(self):
        bits = ideal_loop.run(ideal_loop.tone(512, TONE, 0.5))
        self.assertLess(abs(to_db(dft_amplitude(bits, TONE) / 0.5)), 0.3)

    def test_bin_level(self):
        index = np.arange(512)
        record = np.sin(2 * np.pi * TONE * index) + 0.01 * np.sin(2 * np.pi * 127 / 512 * index)
        self.assertAlmostEqual(bin_level_dbc(record, 127, 129), -40.0, places=6)


class ToneStep(unittest.TestCase):
    def stepped(self, first_db, last_db):
        index = np.arange(512)
        gain = np.where(index < 256, 10 ** (first_db / 20), 10 ** (last_db / 20))
        return gain * np.sin(2 * np.pi * TONE * index + 0.3)

    def test_one_db_step_both_ways(self):
        self.assertAlmostEqual(tone_step_db(self.stepped(0.0, -1.0), TONE), 1.0, delta=0.05)
        self.assertAlmostEqual(tone_step_db(self.stepped(-1.0, 0.0), TONE), 1.0, delta=0.05)

    def test_ideal_loop_at_64_phases(self):
        worst = max(tone_step_db(ideal_loop.run(ideal_loop.tone(512, TONE, 0.5, 2 * np.pi * k / 64)), TONE)
                    for k in range(64))
        self.assertLess(worst, 0.1)

    def test_rectangular_window_would_not_do(self):
        worst = 0.0
        for k in range(64):
            bits = ideal_loop.run(ideal_loop.tone(512, TONE, 0.5, 2 * np.pi * k / 64))
            step = to_db(dft_amplitude(bits[:128], TONE) / dft_amplitude(bits[-128:], TONE))
            worst = max(worst, abs(step))
        self.assertGreater(worst, 0.5)


class BadInput(unittest.TestCase):
    def test_empty(self):
        with self.assertRaises(MeasurementError):
            dft_amplitude([], TONE)

    def test_not_finite(self):
        record = np.ones(512)
        record[17] = np.nan
        with self.assertRaises(MeasurementError):
            dft_amplitude(record, TONE)

    def test_text(self):
        with self.assertRaises((MeasurementError, ValueError)):
            dft_amplitude(["high"] * 512, TONE)

    def test_short_record_for_a_step(self):
        with self.assertRaises(MeasurementError):
            tone_step_db(np.ones(200), TONE)

    def test_frequency_out_of_range(self):
        with self.assertRaises(MeasurementError):
            dft_amplitude(np.ones(512), 0.6)

    def test_level_of_nothing(self):
        with self.assertRaises(MeasurementError):
            to_db(0.0)


if __name__ == "__main__":
    unittest.main()
