"""Input sampling of the first resonator, from what benches/sampling.sp writes."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import MeasurementError, bin_level_dbc, dft_amplitude  # noqa: E402
from waveform import crossings, phase_falls, read_wrdata  # noqa: E402

PHASE = 23.3645e-9
TONE_PHASES = 74           # then the sweep
SWEEP_PHASES = 12
SWEEP_PERIOD = 4 * PHASE
SWEEP_SLOPE = 4 * 0.5 / SWEEP_PERIOD
RECORD = 64
TONE_BIN = 17
PRODUCT_BIN = RECORD // 4 - 3 * (TONE_BIN - RECORD // 4)
INPUT_PEAK_V = 0.5
SAMPLE_LEVEL = 0.9         # of vdd: the input switch starts to open, the top plate already has
TRACK_SETTLE = 4e-9        # the step from VCM to the input at the start of a track
TRACK_END = 0.5e-9         # before the E fall, where the top plate lets go
SLOTS = 3
SIDES = ("p", "n")
BOOT_NODES = ("gate", "high", "low", "pgate", "upper", "mid", "foot")
CD1_OVER_CS1 = 2.0
COLUMNS = ["e1", "e2", "e3", "e4", "inp", "inn", "dac0p", "dac0n", "dac1p", "dac1n", "dac2p", "dac2n"]
for _slot in range(SLOTS):
    COLUMNS += [f"sample{_slot}", f"sample{_slot}_b", f"late{_slot}_b", f"hold{_slot}_b"]
    for _side in SIDES:
        COLUMNS += [f"slot{_slot}{_side}_top", f"slot{_slot}{_side}_bottom"]
        COLUMNS += [f"boot{_slot}{_side}_{_node}" for _node in BOOT_NODES]


def bootstrap_devices(slot, side):
    """Terminals (drain, gate, source, bulk) of each device of one bootstrapped switch."""
    pin = "inp" if side == "p" else "inn"
    boot = f"boot{slot}{side}_"
    sample, sample_b = f"sample{slot}", f"sample{slot}_b"
    return {
        "S": (f"slot{slot}{side}_bottom", boot + "gate", pin, "vss"),
        "F": (boot + "low", boot + "gate", pin, "vss"),
        "H": (boot + "gate", boot + "pgate", boot + "high", boot + "high"),
        "C": (boot + "high", boot + "gate", "vdd", boot + "high"),
        "L": (boot + "low", f"hold{slot}_b", "vss", "vss"),
        "U": (boot + "pgate", sample, "vdd", "vdd"),
        "K": (boot + "pgate", sample, boot + "low", "vss"),
        "J": (boot + "pgate", boot + "gate", boot + "low", "vss"),
        "P": (boot + "gate", boot + "high", boot + "upper", "vss"),
        "Q": (boot + "upper", "vdd", boot + "mid", "vss"),
        "D": (boot + "mid", f"late{slot}_b", boot + "foot", "vss"),
        "Y": (boot + "foot", sample_b, "vss", "vss"),
    }


def held(waves, slot, instants):
    """Differential sample held on one slot's top plate, in volts of input.

    CS1 and CD1 share the top plate, so once the input switch lets go its charge moves both
    bottom plates, and the voltage across CS1 alone is no longer the sample. The top plate's
    charge is. The DAC plates are shorted while the slot samples, so CD1 adds to it only what
    the short has not yet settled.
    """
    values = 0
    for side, sign in (("p", 1), ("n", -1)):
        top = waves[f"slot{slot}{side}_top"]
        charge = (waves[f"slot{slot}{side}_bottom"] - top) + CD1_OVER_CS1 * (waves[f"dac{slot}{side}"] - top)
        values = values + sign * np.interp(instants, waves["time"], charge)
    return values


def sample_instants(waves, falls, vdd):
    """Where each phase's sample line starts to fall, slot n mod 3 for phase n.

    The top plate has been released by then, and what the input switch does later moves both
    plates without changing the top plate's charge.
    """
    instants = []
    for phase in range(TONE_PHASES):
        line = waves[f"sample{phase % SLOTS}"]
        edges = crossings(waves["time"], line, SAMPLE_LEVEL * vdd, -1)
        edges = edges[np.abs(edges - falls[phase]) < 2e-9]
        if edges.size != 1:
            raise MeasurementError(f"phase {phase}: {edges.size} falls of its sample line near its E fall")
        instants.append(edges[0])
    return np.array(instants)


def third_order(waves, falls, vdd):
    """Product against the tone, from the last 64 samples of the tone part."""
    instants = sample_instants(waves, falls, vdd)
    samples = np.array([held(waves, phase % SLOTS, instants[phase]) for phase in range(TONE_PHASES)])
    record = samples[-RECORD:]
    tone = dft_amplitude(record, TONE_BIN / RECORD)
    if abs(tone / INPUT_PEAK_V - 1) > 0.1:
        raise MeasurementError(f"held tone of {tone:.4g} V is not the {INPUT_PEAK_V} V input")
    return bin_level_dbc(record, PRODUCT_BIN, TONE_BIN)


def ron_times_cs1(waves, falls):
    """Largest lag across an input switch over its own slope, in the sweep, in seconds.

    The lag carries the bottom plate's parasitic besides CS1, so it reads slightly high.
    """
    time = waves["time"]
    worst, count = 0.0, 0
    for phase in range(TONE_PHASES, TONE_PHASES + SWEEP_PHASES):
        slot = phase % SLOTS
        start = falls[phase - 1] + TRACK_SETTLE
        stop = falls[phase] - TRACK_END
        window = (time > start) & (time < stop)
        for side, pin in (("p", "inp"), ("n", "inn")):
            slope = np.gradient(waves[pin], time)[window]
            steady = np.abs(np.abs(slope) / SWEEP_SLOPE - 1) < 0.1
            lag = (waves[pin] - waves[f"slot{slot}{side}_bottom"])[window][steady]
            if lag.size:
                worst = max(worst, float(np.max(lag / slope[steady])))
                count += lag.size
    if count < 100:
        raise MeasurementError(f"only {count} points of steady slope in the sweep")
    return worst


def bootstrap_stress(waves, vdd):
    """Largest gate, drain and source voltage differences, and largest to bulk, over every device."""
    levels = dict(waves)
    levels["vdd"] = np.full_like(waves["time"], vdd)
    levels["vss"] = np.zeros_like(waves["time"])
    channel, bulk = 0.0, 0.0
    for slot in range(SLOTS):
        for side in SIDES:
            for drain, gate, source, body in bootstrap_devices(slot, side).values():
                d, g, s, b = (levels[name] for name in (drain, gate, source, body))
                channel = max(channel, *(float(np.max(np.abs(x - y))) for x, y in ((g, s), (g, d), (d, s))))
                bulk = max(bulk, *(float(np.max(np.abs(x - b))) for x in (g, d, s)))
            cap = levels[f"boot{slot}{side}_high"] - levels[f"boot{slot}{side}_low"]
            channel = max(channel, float(np.max(np.abs(cap))))
    return channel, bulk


def figures(waves, vdd):
    falls = phase_falls(waves, COLUMNS[:4], vdd, RECORD)
    if falls.size < TONE_PHASES + SWEEP_PHASES:
        raise MeasurementError(f"{falls.size} phases, {TONE_PHASES + SWEEP_PHASES} needed")
    channel, bulk = bootstrap_stress(waves, vdd)
    return {
        "third_order_dbc": third_order(waves, falls, vdd),
        "ron_cs1_ps": 1e12 * ron_times_cs1(waves, falls),
        "bootstrap_max_v": channel,
        "bootstrap_bulk_max_v": bulk,
    }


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
