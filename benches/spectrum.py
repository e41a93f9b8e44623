"""Tone measurements on sampled records: bitstreams and sampled voltages."""
import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _record(samples, least=8):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < least:
        raise MeasurementError(f"need a 1-D record of at least {least} samples, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("record holds a value that is not finite")
    return record


def dft_amplitude(samples, cycles_per_sample, window="rect"):
    """Peak amplitude of the component at one frequency, in the record's unit.

    A rectangular window is exact for a coherent tone. The Hann window is for
    blocks that hold no whole number of cycles; its gain is divided out.
    """
    record = _record(samples)
    if not 0 < cycles_per_sample < 0.5:
        raise MeasurementError(f"frequency {cycles_per_sample} is not between 0 and half the sample rate")
    count = record.size
    if window == "rect":
        taper = np.ones(count)
    elif window == "hann":
        taper = 0.5 - 0.5 * np.cos(2 * np.pi * (np.arange(count) + 0.5) / count)
    else:
        raise MeasurementError(f"unknown window {window!r}")
    phasor = np.exp(-2j * np.pi * cycles_per_sample * np.arange(count))
    return 2 * abs(np.sum(record * taper * phasor)) / np.sum(taper)


def to_db(ratio):
    if not ratio > 0:
        raise MeasurementError(f"cannot take the level of {ratio}")
    return 20 * math.log10(ratio)


def tone_step_db(bits, cycles_per_sample, block=128):
    """Hann-windowed tone over the first block against the last block, absolute dB."""
    record = _record(bits, least=2 * block)
    first = dft_amplitude(record[:block], cycles_per_sample, "hann")
    last = dft_amplitude(record[-block:], cycles_per_sample, "hann")
    return abs(to_db(first / last))


def bin_level_dbc(samples, line_bin, tone_bin):
    """Level of one DFT bin against the tone's bin, for a coherent record."""
    record = _record(samples)
    tone = dft_amplitude(record, tone_bin / record.size)
    line = dft_amplitude(record, line_bin / record.size)
    return to_db(max(line, 1e-12) / tone)
