import unittest

import helpers  # noqa: F401
import ideal_loop
from spectrum import dft_amplitude, to_db

# A tone 21 bins above fs/4 in 16384 samples, so its image at fs/2 - fin is 21 bins below,
# both inside the 200 kHz channel and clear of the Hann main lobe.
COUNT = 16384
TONE_BIN = COUNT // 4 + 21
IMAGE_BIN = COUNT // 2 - TONE_BIN


def image_dbc(**mismatch):
    bits = ideal_loop.run(ideal_loop.tone(COUNT, TONE_BIN / COUNT, 0.5), **mismatch)
    tone = dft_amplitude(bits, TONE_BIN / COUNT, "hann")
    image = dft_amplitude(bits, IMAGE_BIN / COUNT, "hann")
    return to_db(image / tone)


class SetMismatchImage(unittest.TestCase):
    def test_matched_sets_leave_no_image(self):
        self.assertLess(image_dbc(), -90)

    def test_input_capacitor_error_of_one_sigma(self):
        self.assertAlmostEqual(image_dbc(set_b_input=0.0011), -65.2, delta=0.7)

    def test_dac_capacitor_error_gives_the_same_image(self):
        self.assertAlmostEqual(image_dbc(set_b_dac=0.0011), -65.2, delta=0.7)

    def test_twice_the_error_is_six_db_more(self):
        step = image_dbc(set_b_input=0.0022) - image_dbc(set_b_input=0.0011)
        self.assertAlmostEqual(step, 6.0, delta=0.5)

    def test_common_scale_of_a_set_leaves_almost_none(self):
        self.assertLess(image_dbc(set_b_input=0.0011, set_b_dac=0.0011), -85)


if __name__ == "__main__":
    unittest.main()
