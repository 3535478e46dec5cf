"""Waveform measurements of the whole-circuit benches."""
from pathlib import Path

import numpy as np

CODE_BITS = 14


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def load_waves(path, names):
    """Vectors of an ngspice wrdata file by name, and their time; a missing file or a
    wrong column count fails."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} holds {data.shape[1]} columns, not {2 * len(names)}")
    waves = {"time": data[:, 0]}
    for k, name in enumerate(names):
        waves[name] = data[:, 2 * k + 1]
    return waves


def crossings(time, wave, level, rising=True):
    """Interpolated times at which wave crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasureError("time and wave must be equal 1-D vectors of two points or more")
    if not np.all(np.isfinite(wave)) or not np.all(np.diff(time) >= 0):
        raise MeasureError("wave is not finite or time does not increase")
    above = wave > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, wave, level, rising=True, after=None):
    """First crossing at or after a time; MeasureError when there is none."""
    found = crossings(time, wave, level, rising)
    if after is not None:
        found = found[found >= after]
    if len(found) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    return float(found[0])


def sample(time, wave, at):
    """Value of a wave at one time, inside the record only."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at} is outside the record")
    return float(np.interp(at, time, wave))


def logic_level(value, supply):
    """1 or 0 for a level within 10 % of a rail; MeasureError otherwise."""
    if value > 0.9 * supply:
        return 1
    if value < 0.1 * supply:
        return 0
    raise MeasureError(f"level {value:.3f} V is not within 10 % of a {supply} V rail")


def decode_word(levels, supply):
    """Unsigned word from bit levels, least significant first."""
    if len(levels) != CODE_BITS:
        raise MeasureError(f"expected {CODE_BITS} bits, got {len(levels)}")
    return sum(logic_level(value, supply) << bit for bit, value in enumerate(levels))


def mean_current(time, current, start, stop):
    """Time average of a current over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} is not inside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (stop - start))
