# ------------------------------------------------------------------------------------------------------------
# waves.py: edge times of sampled waveforms
# ------------------------------------------------------------------------------------------------------------
# A crossing that does not happen is None, never zero; a garbled waveform raises ValueError.

import numpy as np


def _wave(time, value, label="waveform"):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError(f"{label}: needs equal 1-D time and value sequences of at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{label}: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{label}: time does not increase")
    return time, value


def crossings(time, value, level, direction=0, label="waveform"):
    """Times where value crosses level, by linear interpolation between samples.

    direction: +1 rising only, -1 falling only, 0 both. A sample exactly on the level counts once.
    """
    time, value = _wave(time, value, label)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        rising = above[i + 1]
        if direction and (direction > 0) != rising:
            continue
        t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
        found.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def first_crossing(time, value, level, direction=0, after=-np.inf, before=np.inf, label="waveform"):
    """The first crossing in (after, before], or None."""
    for moment in crossings(time, value, level, direction, label):
        if after < moment <= before:
            return moment
    return None


def last_crossing(time, value, level, direction=0, after=-np.inf, before=np.inf, label="waveform"):
    """The last crossing in (after, before], or None."""
    found = [m for m in crossings(time, value, level, direction, label) if after < m <= before]
    return found[-1] if found else None


def value_at(time, value, moment, label="waveform"):
    """The value at a moment inside the record, by linear interpolation."""
    time, value = _wave(time, value, label)
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{label}: {moment:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(moment, time, value))


def settle_time(time, value, final, band, after, before, label="waveform"):
    """The moment after which value stays within band of final up to before; None if it never does.

    The answer is the last sample time in (after, before] at which value lay outside the band (interpolated
    to the band's edge), or after itself when the value was inside all along.
    """
    time, value = _wave(time, value, label)
    window = (time > after) & (time <= before)
    if not np.any(window):
        raise ValueError(f"{label}: no sample between {after:g} and {before:g} s")
    t, v = time[window], value[window]
    outside = np.abs(v - final) > band
    if outside[-1]:
        return None
    if not np.any(outside):
        return float(after)
    i = int(np.nonzero(outside)[0][-1])
    edge = final + band if v[i] > final else final - band
    return float(t[i] + (edge - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def mean_over(time, value, start, stop, label="waveform"):
    """Time average of value over [start, stop] (trapezoids on the samples, ends interpolated)."""
    time, value = _wave(time, value, label)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"{label}: window {start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
