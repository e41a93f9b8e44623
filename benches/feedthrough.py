"""fs/4 line of the first resonator at zero input, from what benches/feedthrough.sp writes."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import MeasurementError, to_db  # noqa: E402
from waveform import phase_falls, read_wrdata  # noqa: E402

COLUMNS = ["e1", "e2", "e3", "e4", "outp", "outn"]
READ_BEFORE_FALL = 1.3e-9   # the opening switches kick the output at the E fall
FIRST_TRANSFER = 4          # first phase after reset, set B, then set A in the next
SET_SAMPLES = 16
CS1_OVER_CD1 = 0.5          # a -6 dBFS tone on CS1 against the full DAC step on CD1
NOMINAL_REFERENCE_V = 0.5 * 0.4 / 4.8


def phase_outputs(waves, vdd):
    """Differential output read just before each E fall, one value a phase from phase 0."""
    instants = phase_falls(waves, COLUMNS[:4], vdd, 3) - READ_BEFORE_FALL
    return np.interp(instants, waves["time"], waves["outp"] - waves["outn"])


def set_terms(state):
    """Growth of the fs/4 mode and the DAC tone in one set's outputs after reset.

    In a set's own samples the resonator is y[m] = -y[m-1] + x[m-1], so an input at fs/4 is a
    constant times (-1)^m and its response grows as m (-1)^m. The fit also takes the mode's own
    amplitude and every other line of period twelve, where the DAC (period four in a set) and
    the slots (period three) put theirs. Returns (growth, DAC tone), in volts a sample.
    """
    state = np.asarray(state, dtype=float)
    count = state.size
    m = np.arange(1, count + 1)
    sign = (-1.0) ** m
    columns = [sign, m * sign, np.ones(count)]
    for k in range(1, 6):
        columns += [np.cos(2 * np.pi * k * m / 12), np.sin(2 * np.pi * k * m / 12)]
    design = np.column_stack(columns)
    if count < design.shape[1] + 3:
        raise MeasurementError(f"{count} samples of a set are too few for the fit")
    solution, *_ = np.linalg.lstsq(design, state, rcond=None)
    return abs(solution[1]), math.hypot(solution[7], solution[8])


def quarter_line(outputs):
    """fs/4 line and the -6 dBFS reference, both as output volts a sample."""
    outputs = np.asarray(outputs, dtype=float)
    stop = FIRST_TRANSFER + 2 * SET_SAMPLES
    if outputs.size < stop:
        raise MeasurementError(f"{outputs.size} phases read, {stop} needed")
    growth_b, tone_b = set_terms(outputs[FIRST_TRANSFER:stop:2])
    growth_a, tone_a = set_terms(outputs[FIRST_TRANSFER + 1:stop:2])
    reference = CS1_OVER_CD1 * (tone_a + tone_b) / 2
    if abs(reference / NOMINAL_REFERENCE_V - 1) > 0.1:
        raise MeasurementError(f"DAC step gives a reference of {reference:.4g} V, not near {NOMINAL_REFERENCE_V:.4g} V")
    return math.hypot(growth_a, growth_b), reference


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(os.path.join(folder, "feedthrough.dat"), COLUMNS)
    line, reference = quarter_line(phase_outputs(waves, vdd))
    print(f"quarter_line_dbc = {to_db(max(line, 1e-12) / reference):.6g}")
    print(f"quarter_reference_mv = {1e3 * reference:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        sys.exit(f"feedthrough: {error}")
