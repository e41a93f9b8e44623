"""Third-order product of the first resonator's input sampling, from what benches/sampling.sp writes."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import MeasurementError, bin_level_dbc, dft_amplitude  # noqa: E402
from waveform import crossings, read_wrdata  # noqa: E402

RECORD = 64
TONE_BIN = 17
PRODUCT_BIN = RECORD // 4 - 3 * (TONE_BIN - RECORD // 4)
INPUT_PEAK_V = 0.5
HOLD_DELAY = 3e-9          # after the early phase falls, both plates float
# Each early phase ends the track of one capacitor pair: E1 set B a, E2 set A a, E3 set B b, E4 set A b
COLUMNS = ["e1", "e2", "e3", "e4", "held_ba", "held_aa", "held_bb", "held_ab"]


def held_samples(waves, vdd):
    """Differential voltages held on the input capacitors, one a sample, in time order."""
    instants, values = [], []
    for phase in range(4):
        falls = crossings(waves["time"], waves[COLUMNS[phase]], vdd / 2, -1) + HOLD_DELAY
        falls = falls[falls < waves["time"][-1]]
        instants.append(falls)
        values.append(np.interp(falls, waves["time"], waves[COLUMNS[4 + phase]]))
    instants = np.concatenate(instants)
    order = np.argsort(instants)
    spacing = np.diff(instants[order])
    if spacing.size and (spacing.max() > 1.5 * np.median(spacing) or spacing.min() < 0.5 * np.median(spacing)):
        raise MeasurementError("the early phases do not fall once a sample in turn")
    return np.concatenate(values)[order]


def figures(waves, vdd):
    samples = held_samples(waves, vdd)
    if samples.size < RECORD:
        raise MeasurementError(f"only {samples.size} held samples, {RECORD} needed")
    record = samples[-RECORD:]
    tone = dft_amplitude(record, TONE_BIN / RECORD)
    if abs(tone / INPUT_PEAK_V - 1) > 0.1:
        raise MeasurementError(f"held tone of {tone:.4g} V is not the {INPUT_PEAK_V} V input")
    return {"third_order_dbc": bin_level_dbc(record, PRODUCT_BIN, TONE_BIN)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(os.path.join(folder, "sampling.dat"), COLUMNS)
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        sys.exit(f"sampling: {error}")
