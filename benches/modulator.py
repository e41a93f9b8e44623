"""Figures of the whole-modulator transient, from the waveforms that benches/modulator.sp writes."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import MeasurementError, bin_level_dbc, dft_amplitude, tone_step_db, to_db  # noqa: E402
from waveform import first_crossing, levels_at, read_wrdata, crossings  # noqa: E402

SAMPLE_RATE = 42.8e6
RECORD = 512
TONE_BIN = 129                     # one bin above fs/4
INPUT_PEAK_V = 0.5                 # -6 dBFS
FULL_SCALE_V = 1.0
STROBE_DELAY = 0.6 / SAMPLE_RATE   # read dout well after it has settled
LATCH_LEAD = 1e-9                  # read the DAC latches just before the phase ends
COLUMNS = ["clock", "power_down", "valid", "dout", "odd", "bit", "bit_a", "bit_b",
           "slot0_even", "slot0_odd", "slot1_even", "slot1_odd", "slot2_even", "slot2_odd",
           "bit0", "bit1", "bit2"]
SLOTS = 3


def figures(waves, vdd):
    half = vdd / 2
    time = waves["time"]
    release = first_crossing(time, waves["power_down"], half, -1)
    valid = first_crossing(time, waves["valid"], half, 1, after=release)

    edges = np.sort(np.concatenate([crossings(time, waves["clock"], half, 1),
                                    crossings(time, waves["clock"], half, -1)]))
    edges = edges[edges > valid][:RECORD + 1]
    if edges.size < RECORD + 1:
        raise MeasurementError(f"only {edges.size} clock edges after valid, {RECORD + 1} needed")
    starts, ends = edges[:-1], edges[1:]

    bits = 2.0 * levels_at(time, waves["dout"], starts + STROBE_DELAY, half) - 1.0
    tone = TONE_BIN / RECORD
    amplitude_v = dft_amplitude(bits, tone) * FULL_SCALE_V

    decisions = levels_at(time, waves["bit"], starts + STROBE_DELAY, half)
    odd = levels_at(time, waves["odd"], starts + STROBE_DELAY, half).astype(bool)
    latch_a = levels_at(time, waves["bit_a"], ends - LATCH_LEAD, half)
    latch_b = levels_at(time, waves["bit_b"], ends - LATCH_LEAD, half)
    charged = np.where(odd, latch_a, latch_b)
    set_errors = np.count_nonzero(charged != decisions)

    # The slot that transfers in a phase sampled two phases before, so its latch holds the
    # decision read one phase before. A phase without exactly one sampling slot counts too.
    middles = (starts + ends) / 2
    enabled = np.array([np.where(odd, levels_at(time, waves[f"slot{slot}_odd"], middles, half),
                                 levels_at(time, waves[f"slot{slot}_even"], middles, half))
                        for slot in range(SLOTS)])
    order_errors = np.count_nonzero(enabled.sum(axis=0) != 1)
    transfer = (np.argmax(enabled, axis=0) + 1) % SLOTS
    slot_latches = np.array([levels_at(time, waves[f"bit{slot}"], ends - LATCH_LEAD, half)
                             for slot in range(SLOTS)])
    held = slot_latches[transfer, np.arange(RECORD)]
    slot_errors = np.count_nonzero(held[1:] != decisions[:-1])

    return {
        "tone_error_db": abs(to_db(amplitude_v / INPUT_PEAK_V)),
        "tone_dbfs": to_db(amplitude_v / FULL_SCALE_V),
        "wake_us": (valid - release) * 1e6,
        "wake_tone_step_db": tone_step_db(bits, tone),
        "dac_bit_errors": int(set_errors + slot_errors + order_errors),
        # Out-of-band noise leaks into every bin of so short a record: the ideal loop reads about
        # -42 dBc here, so this bin shows only a gross image.
        "image_dbc": bin_level_dbc(bits, RECORD // 2 - TONE_BIN, TONE_BIN),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(os.path.join(folder, "modulator.dat"), COLUMNS)
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        sys.exit(f"modulator: {error}")
