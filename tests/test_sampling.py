import os
import tempfile
import unittest

import numpy as np

import helpers  # noqa: F401
import sampling
from spectrum import MeasurementError

PHASE = sampling.PHASE
VDD = 1.08
STEP = 0.05e-9


def waves_for(samples, lag=40e-12, peak=None):
    """Waveforms as benches/sampling.sp writes them.

    Slot n mod 3 shows sample n on its top-plate charge from where its sample line starts to fall
    until its next track, and a wrong value before, so a reading at the wrong edge or on the wrong
    slot is caught. In the sweep each bottom plate trails the input by the given lag. peak, if
    given, puts that voltage across one bootstrap device's drain and source for a moment.
    """
    count = sampling.TONE_PHASES + sampling.SWEEP_PHASES
    time = np.arange(0, (count + 1) * PHASE, STEP)
    waves = {"time": time}
    for column in sampling.COLUMNS:
        waves[column] = np.zeros_like(time)
    sweep = time - sampling.TONE_PHASES * PHASE
    triangle = (2 / np.pi) * np.arcsin(np.sin(2 * np.pi * sweep / sampling.SWEEP_PERIOD))
    swing = np.where(sweep > 0, 0.5 * triangle, 0.0)
    waves["inp"] = 0.6 + swing
    waves["inn"] = 0.6 - swing
    for phase in range(count):
        start, fall = phase * PHASE, (phase + 1) * PHASE - 0.6e-9
        slot = phase % 3
        waves[sampling.COLUMNS[phase % 4]][(time > start + 0.3e-9) & (time < fall)] = VDD
        waves[f"sample{slot}"][(time > start + 0.3e-9) & (time < fall + 0.4e-9)] = VDD
        track = (time > start + 0.3e-9) & (time < fall)
        hold = (time >= fall) & (time < fall + 2 * PHASE)
        value = samples[phase] if phase < len(samples) else 0.0
        waves[f"slot{slot}p_bottom"][hold] = value / 2
        waves[f"slot{slot}n_bottom"][hold] = -value / 2
        waves[f"slot{slot}p_bottom"][track] = np.interp(time[track] - lag, time, waves["inp"])
        waves[f"slot{slot}n_bottom"][track] = np.interp(time[track] - lag, time, waves["inn"])
        if phase < sampling.TONE_PHASES:
            waves[f"slot{slot}p_bottom"][track] = -0.5
    for slot in range(3):
        waves[f"sample{slot}_b"] = VDD - waves[f"sample{slot}"]
        waves[f"late{slot}_b"] = waves[f"sample{slot}_b"]
        for side in sampling.SIDES:
            waves[f"boot{slot}{side}_high"] = np.full_like(time, VDD)
    if peak is not None:
        waves["boot1n_mid"][len(time) // 2] = peak
    return waves


def record(tone_v, product_v, count=sampling.TONE_PHASES):
    index = np.arange(count)
    return (tone_v * np.cos(2 * np.pi * sampling.TONE_BIN / sampling.RECORD * index + 0.3)
            + product_v * np.cos(2 * np.pi * sampling.PRODUCT_BIN / sampling.RECORD * index - 1.0))


class KnownAnswers(unittest.TestCase):
    def test_product_80_db_down(self):
        figures = sampling.figures(waves_for(record(0.5, 0.5e-4)), VDD)
        self.assertAlmostEqual(figures["third_order_dbc"], -80.0, delta=0.05)

    def test_twice_the_product(self):
        figures = sampling.figures(waves_for(record(0.5, 1e-4)), VDD)
        self.assertAlmostEqual(figures["third_order_dbc"], -73.98, delta=0.05)

    def test_lag_reads_as_ron_times_cs1(self):
        figures = sampling.figures(waves_for(record(0.5, 0.0), lag=40e-12), VDD)
        self.assertAlmostEqual(figures["ron_cs1_ps"], 40.0, delta=2.0)

    def test_twice_the_lag(self):
        figures = sampling.figures(waves_for(record(0.5, 0.0), lag=80e-12), VDD)
        self.assertAlmostEqual(figures["ron_cs1_ps"], 80.0, delta=3.0)

    def test_stress_peak_is_found(self):
        figures = sampling.figures(waves_for(record(0.5, 0.0), peak=1.4), VDD)
        self.assertAlmostEqual(figures["bootstrap_max_v"], 1.4, delta=1e-6)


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
