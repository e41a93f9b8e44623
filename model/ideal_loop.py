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


def run(inputs, ratios=RATIOS, leak=0.0, set_b_input=0.0, set_b_dac=0.0):
    """Bitstream (+1 or -1) for a differential input in volts, states starting at zero.

    Each resonator is y[n] = -(1 - leak) y[n-2] - (CS/CF) x[n-2] - (CD/CF) d[n-2],
    with the DAC level d = -REFERENCE_V * bit, as the switched-capacitor circuit does it.
    Set A takes the even samples and set B the odd ones. set_b_input and set_b_dac are the
    relative errors of the first resonator's set B input and DAC capacitors against set A.
    """
    u = np.asarray(inputs, dtype=float)
    count = u.size
    y1 = np.zeros(count + 2)
    y2 = np.zeros(count + 2)
    bits = np.empty(count)
    keep = 1.0 - leak
    input_gain = (1.0, 1.0 + set_b_input)
    dac_gain = (1.0, 1.0 + set_b_dac)
    for n in range(count):
        bits[n] = 1.0 if y2[n] > 0 else -1.0
        dac = -REFERENCE_V * bits[n]
        y1[n + 2] = (-keep * y1[n] - input_gain[n % 2] * ratios["cs1_cf1"] * u[n]
                     - dac_gain[n % 2] * ratios["cd1_cf1"] * dac)
        y2[n + 2] = -keep * y2[n] - ratios["cs2_cf2"] * y1[n] - ratios["cd2_cf2"] * dac
    return bits


def tone(count, cycles_per_sample, amplitude_v, phase=0.0):
    return amplitude_v * np.sin(2 * np.pi * cycles_per_sample * np.arange(count) + phase)
