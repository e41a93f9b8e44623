"""Reading ngspice wrdata files and timing digital waveforms."""
import numpy as np

from spectrum import MeasurementError


def read_wrdata(path, names):
    """Columns of a wrdata file (time and value pairs) as a dict keyed by names, plus 'time'."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasurementError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                               f"expected {2 * len(names)} columns for {names}")
    waves = {"time": table[:, 0]}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    if np.any(np.diff(waves["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return waves


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), linearly interpolated."""
    if direction not in (1, -1):
        raise MeasurementError(f"direction must be +1 or -1, not {direction}")
    above = np.asarray(value) > level
    if direction == 1:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, direction, after=-np.inf):
    times = crossings(time, value, level, direction)
    times = times[times > after]
    if times.size == 0:
        edge = "rising" if direction == 1 else "falling"
        raise MeasurementError(f"no {edge} crossing of {level} after {after}")
    return times[0]


def phase_falls(waves, names, vdd, least):
    """Falls of the early phase lines in time order, checked to come once a phase in turn."""
    falls = np.sort(np.concatenate([crossings(waves["time"], waves[name], vdd / 2, -1) for name in names]))
    if falls.size < max(least, 3):
        raise MeasurementError(f"only {falls.size} early phases fall, {least} needed")
    spacing = np.diff(falls)
    if spacing.max() > 1.1 * np.median(spacing) or spacing.min() < 0.9 * np.median(spacing):
        raise MeasurementError("the early phases do not fall once a phase in turn")
    return falls


def levels_at(time, value, instants, threshold):
    """Logic level (1 or 0) of a waveform at each instant."""
    instants = np.asarray(instants)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasurementError("an instant lies outside the waveform")
    return (np.interp(instants, time, value) > threshold).astype(int)
