"""Difference-equation run of the Porlune loop from its capacitor ratios."""
import numpy as np

RATIOS = {
    "cs1_cf1": 0.4 / 4.8,
    "cd1_cf1": 0.8 / 4.8,
    "cs2_cf2": 0.27 / 0.5,
    "cd2_cf2": 0.15 / 0.5,
}
REFERENCE_V = 0.5      # VREFP - VREFN
FULL_SCALE_V = 1.0     # differential peak

# CAPACITOR SCHEDULES OF THE FIRST RESONATOR
# Each path is (units of 0.2 pF a side, capacitors a side), and sample n uses capacitor
# n mod count. With "sets", even samples take two input capacitors in turn and one DAC capacitor
# of set A, odd samples those of set B. With "slots", three slots rotate over every sample.
UNIT_SIGMA = 0.01 / 11.55          # 1 %/sqrt(area in um2) for one 11.55 um unit
SCHEDULES = {
    "sets": {"input": (2, 4), "dac": (4, 2), "feedback": (24, 2)},
    "slots": {"input": (2, 3), "dac": (4, 3), "feedback": (24, 2)},
}


def draw_gains(rng, schedule, parts):
    """Relative differential gain of each capacitor for a number of parts.

    Each unit is its own draw. A side's capacitor is the sum of its units, and the differential
    gain is the mean of the two sides against the nominal value.
    """
    gains = {}
    for path, (units, count) in SCHEDULES[schedule].items():
        draws = 1.0 + UNIT_SIGMA * rng.standard_normal((parts, count, 2, units))
        gains[path] = draws.mean(axis=(2, 3))
    return gains


def run(inputs, ratios=RATIOS, leak=0.0, input_gains=(1.0,), dac_gains=(1.0,),
        feedback_gains=(1.0, 1.0)):
    """Bitstream (+1 or -1) for a differential input in volts, states starting at zero.

    Each resonator is y[n] = -(1 - leak) y[n-2] - (CS/CF) x[n-2] - (CD/CF) d[n-2],
    with the DAC level d = -REFERENCE_V * bit, as the switched-capacitor circuit does it.
    In the first resonator sample n takes input gain input_gains[n mod len], DAC gain
    dac_gains[n mod len] and feedback set feedback_gains[n mod 2] (set B for odd n). A gain
    array of shape (parts, period) runs every part at once and returns bits of shape
    (parts, samples).
    """
    u = np.asarray(inputs, dtype=float)
    input_gains = np.atleast_2d(np.asarray(input_gains, dtype=float))
    dac_gains = np.atleast_2d(np.asarray(dac_gains, dtype=float))
    feedback_gains = np.atleast_2d(np.asarray(feedback_gains, dtype=float))
    parts = max(input_gains.shape[0], dac_gains.shape[0], feedback_gains.shape[0])
    count = u.size
    y1 = np.zeros((count + 2, parts))
    y2 = np.zeros((count + 2, parts))
    bits = np.empty((count, parts))
    keep = 1.0 - leak
    input_period = input_gains.shape[1]
    dac_period = dac_gains.shape[1]
    for n in range(count):
        bits[n] = np.where(y2[n] > 0, 1.0, -1.0)
        dac = -REFERENCE_V * bits[n]
        feedback = feedback_gains[:, n % 2]
        charge = (input_gains[:, n % input_period] * ratios["cs1_cf1"] * u[n]
                  + dac_gains[:, n % dac_period] * ratios["cd1_cf1"] * dac)
        y1[n + 2] = -keep * y1[n] - charge / feedback
        y2[n + 2] = -keep * y2[n] - ratios["cs2_cf2"] * y1[n] - ratios["cd2_cf2"] * dac
    return bits[:, 0] if parts == 1 else bits.T


def tone(count, cycles_per_sample, amplitude_v, phase=0.0):
    return amplitude_v * np.sin(2 * np.pi * cycles_per_sample * np.arange(count) + phase)
