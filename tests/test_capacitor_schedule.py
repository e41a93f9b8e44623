import unittest

import numpy as np

import helpers  # noqa: F401
import ideal_loop
from spectrum import dft_amplitude, to_db

# A tone 21 bins above fs/4 in 16384 samples, so its image at fs/2 - fin is 21 bins below,
# both inside the 200 kHz channel and clear of the Hann main lobe.
COUNT = 16384
TONE_BIN = COUNT // 4 + 21
IMAGE_BIN = COUNT // 2 - TONE_BIN
PARTS = 30
SEED = 1


def image_dbc(bits):
    tone = dft_amplitude(bits, TONE_BIN / COUNT, "hann")
    image = dft_amplitude(bits, IMAGE_BIN / COUNT, "hann")
    return to_db(image / tone)


def run_tone(**gains):
    return ideal_loop.run(ideal_loop.tone(COUNT, TONE_BIN / COUNT, 0.5), **gains)


def worst_image_dbc(schedule):
    gains = ideal_loop.draw_gains(np.random.default_rng(SEED), schedule, PARTS)
    bits = run_tone(input_gains=gains["input"], dac_gains=gains["dac"], feedback_gains=gains["feedback"])
    return max(image_dbc(part) for part in bits)


class SetMismatchImage(unittest.TestCase):
    def test_matched_sets_leave_no_image(self):
        self.assertLess(image_dbc(run_tone()), -90)

    def test_input_capacitor_error_of_one_sigma(self):
        self.assertAlmostEqual(image_dbc(run_tone(input_gains=(1.0, 1.0011))), -65.2, delta=0.7)

    def test_dac_capacitor_error_gives_the_same_image(self):
        self.assertAlmostEqual(image_dbc(run_tone(dac_gains=(1.0, 1.0011))), -65.2, delta=0.7)

    def test_twice_the_error_is_six_db_more(self):
        step = (image_dbc(run_tone(input_gains=(1.0, 1.0022)))
                - image_dbc(run_tone(input_gains=(1.0, 1.0011))))
        self.assertAlmostEqual(step, 6.0, delta=0.5)

    def test_common_scale_of_a_set_leaves_almost_none(self):
        self.assertLess(image_dbc(run_tone(input_gains=(1.0, 1.0011), dac_gains=(1.0, 1.0011))), -85)

    def test_error_on_either_set_gives_the_same_image(self):
        one = image_dbc(run_tone(input_gains=(1.0011, 1.0)))
        other = image_dbc(run_tone(input_gains=(1.0, 1.0011)))
        self.assertAlmostEqual(one, other, delta=0.5)


class CapacitorDraws(unittest.TestCase):
    def test_unit_sigma_is_the_kits(self):
        self.assertAlmostEqual(ideal_loop.UNIT_SIGMA, 0.01 / 11.55, places=6)

    def test_spread_of_a_slot_input_capacitor(self):
        # Two units a side and two sides: the differential gain spreads by a unit's sigma over 2.
        gains = ideal_loop.draw_gains(np.random.default_rng(SEED), "slots", 20000)
        spread = np.std(gains["input"][:, 0])
        self.assertAlmostEqual(spread / (ideal_loop.UNIT_SIGMA / 2), 1.0, delta=0.05)

    def test_each_capacitor_is_drawn_apart(self):
        gains = ideal_loop.draw_gains(np.random.default_rng(SEED), "slots", 1000)
        correlation = np.corrcoef(gains["dac"][:, 0], gains["dac"][:, 1])[0, 1]
        self.assertLess(abs(correlation), 0.1)


class ScheduleImage(unittest.TestCase):
    """Image at fs/2 - fin at the worst of 30 parts with the kit's capacitor sigma."""

    def test_sets_schedule_puts_the_image_in_the_channel(self):
        self.assertAlmostEqual(worst_image_dbc("sets"), -63.0, delta=2.0)

    def test_slot_schedule_keeps_it_out(self):
        self.assertLess(worst_image_dbc("slots"), -85.0)


if __name__ == "__main__":
    unittest.main()
