import os
import tempfile
import unittest

import numpy as np

import helpers  # noqa: F401
import ideal_loop
import modulator
from spectrum import MeasurementError
from waveform import read_wrdata

VDD = 1.2
HALF_PERIOD = 1 / 42.8e6
RELEASE = 200e-9
WAKE = 24 * 2 * HALF_PERIOD
STEP = 0.25e-9


def waveforms(bits, flipped=(), flipped_slots=(), stuck_slot=None):
    """Digital waveforms of a loop run.

    Decision j appears 3 ns after edge j+1 and is charged into a set during that phase. Slot
    p mod 3 samples in phase p, and the slot that transfers in phase p holds the decision shown
    in phase p - 1.
    """
    count = bits.size + 80
    start = RELEASE + WAKE
    time = np.arange(0, start + (count + 2) * HALF_PERIOD, STEP)
    phase = np.floor(time / HALF_PERIOD).astype(int)
    level = {"clock": (phase % 2 == 0).astype(float), "power_down": (time < RELEASE).astype(float),
             "valid": (time > start).astype(float), "odd": (phase % 2 == 0).astype(float)}

    first = int(np.ceil(start / HALF_PERIOD))
    decision = np.zeros(phase.max() + 2)
    decision[first:first + bits.size] = (bits > 0)
    shown = np.where((time - phase * HALF_PERIOD) > 3e-9, decision[phase], decision[phase - 1])
    level["dout"] = level["bit"] = shown.astype(float)

    latch = shown.copy()
    for index in flipped:
        inside = phase == first + index
        latch[inside] = 1 - latch[inside]
    level["bit_a"] = np.where(level["odd"] > 0, latch, 0.0)
    level["bit_b"] = np.where(level["odd"] > 0, 0.0, latch)

    sampling = phase % 3
    if stuck_slot is not None:
        sampling = np.where(phase >= first, stuck_slot, sampling)
    for slot in range(3):
        level[f"slot{slot}_odd"] = ((level["odd"] > 0) & (sampling == slot)).astype(float)
        level[f"slot{slot}_even"] = ((level["odd"] == 0) & (sampling == slot)).astype(float)
    transfer = (phase % 3 + 1) % 3
    held = decision[np.maximum(phase - 1, 0)]
    for index in flipped_slots:
        inside = phase == first + index
        held[inside] = 1 - held[inside]
    for slot in range(3):
        level[f"bit{slot}"] = np.where(transfer == slot, held, 0.0)

    waves = {"time": time}
    for name in modulator.COLUMNS:
        waves[name] = VDD * level[name]
    return waves


class ModulatorFigures(unittest.TestCase):
    def setUp(self):
        tone = ideal_loop.tone(600, 129 / 512, 0.5)
        self.bits = ideal_loop.run(tone)

    def test_known_answers(self):
        result = modulator.figures(waveforms(self.bits), VDD)
        expected = abs(20 * np.log10(2 * abs(np.mean(self.bits[:512] * np.exp(-2j * np.pi * 129 / 512 * np.arange(512)))) / 0.5))
        self.assertAlmostEqual(result["tone_error_db"], expected, places=6)
        self.assertAlmostEqual(result["wake_us"], WAKE * 1e6, delta=0.002)
        self.assertEqual(result["dac_bit_errors"], 0)

    def test_counts_each_wrong_latch(self):
        result = modulator.figures(waveforms(self.bits, flipped=(5, 6, 40, 300, 301, 302, 511)), VDD)
        self.assertEqual(result["dac_bit_errors"], 7)

    def test_counts_each_wrong_slot_latch(self):
        result = modulator.figures(waveforms(self.bits, flipped_slots=(2, 3, 4, 100, 510)), VDD)
        self.assertEqual(result["dac_bit_errors"], 5)

    def test_stuck_slot_counter_counts(self):
        result = modulator.figures(waveforms(self.bits, stuck_slot=0), VDD)
        self.assertGreater(result["dac_bit_errors"], 100)

    def test_inverted_stream_reads_the_same_tone(self):
        ours = modulator.figures(waveforms(self.bits), VDD)["tone_error_db"]
        theirs = modulator.figures(waveforms(-self.bits), VDD)["tone_error_db"]
        self.assertAlmostEqual(ours, theirs, places=9)

    def test_halved_input_reads_six_db(self):
        bits = ideal_loop.run(ideal_loop.tone(600, 129 / 512, 0.25))
        self.assertGreater(modulator.figures(waveforms(bits), VDD)["tone_error_db"], 5.0)

    def test_short_run_fails(self):
        waves = waveforms(self.bits[:300])
        with self.assertRaises(MeasurementError):
            modulator.figures(waves, VDD)

    def test_no_valid_flag_fails(self):
        waves = waveforms(self.bits)
        waves["valid"][:] = 0.0
        with self.assertRaises(MeasurementError):
            modulator.figures(waves, VDD)


class WrdataFile(unittest.TestCase):
    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "modulator.dat")
            with open(path, "w") as handle:
                handle.write("0 0 0 1\n1e-9 garbage 1e-9 1\n")
            with self.assertRaises(MeasurementError):
                read_wrdata(path, ["a", "b"])

    def test_wrong_column_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "modulator.dat")
            np.savetxt(path, np.zeros((4, 6)))
            with self.assertRaises(MeasurementError):
                read_wrdata(path, ["a", "b"])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            read_wrdata("/nonexistent/modulator.dat", ["a"])


if __name__ == "__main__":
    unittest.main()
