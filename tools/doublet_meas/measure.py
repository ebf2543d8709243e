"""Filter and distortion figures from simulated waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


def corner_frequency(frequency, response, drop_db=3.0103):
    """Frequency where |response| first falls drop_db below its low-frequency value, by log interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 3 or frequency.size != magnitude.size:
        raise MeasureError("response needs at least three points and one magnitude per frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise MeasureError("response is not finite and positive")

    level_db = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    below = np.nonzero(level_db <= -drop_db)[0]
    if below.size == 0:
        raise MeasureError("response never falls by the drop inside the sweep")
    upper = below[0]
    if upper == 0:
        raise MeasureError("response starts below the drop")
    lower = upper - 1
    log_lower, log_upper = np.log10(frequency[lower]), np.log10(frequency[upper])
    share = (-drop_db - level_db[lower]) / (level_db[upper] - level_db[lower])
    return 10 ** (log_lower + share * (log_upper - log_lower))


def harmonic_dbc(time, signal, fundamental, harmonic=3, periods=None):
    """Level of a harmonic against the fundamental, from a coherent FFT over whole periods at the end of the record.

    The record is resampled onto a uniform grid, because ngspice's time steps are not uniform.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 16 or time.size != signal.size:
        raise MeasureError("record too short or mismatched")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    period = 1.0 / fundamental
    available = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise MeasureError(f"record holds {available} whole periods, {periods} asked")

    samples_per_period = 64
    while samples_per_period < 4 * harmonic:
        samples_per_period *= 2
    count = periods * samples_per_period
    start = time[-1] - periods * period
    grid = start + np.arange(count) * (period / samples_per_period)
    uniform = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(uniform - uniform.mean()))
    base = spectrum[periods]
    if base <= 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(max(spectrum[harmonic * periods], 1e-300) / base)


def worst(values, sense):
    """The worst of several figures: sense 'max' for an upper limit, 'min' for a lower one."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick from")
    if any(not np.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"unknown sense {sense!r}")


def settling_time(time, signal, start, tolerance, tail=0.05):
    """Time after start from which signal stays within tolerance (relative) of its final value.

    The final value is the mean over the last share tail of the record, which must itself lie inside the band.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("record too short or mismatched")
    window = time >= time[-1] - tail * (time[-1] - start)
    final = signal[window].mean()
    band = abs(final) * tolerance
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if window[last]:
        raise MeasureError("signal has not settled by the end of the record")
    return time[last + 1] - start


def crossing(time, signal, level, after, edge):
    """First time after 'after' at which signal crosses level on the given edge ('rise' or 'fall'), interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("record too short or mismatched")
    if edge == "rise":
        hits = np.nonzero((signal[:-1] < level) & (signal[1:] >= level) & (time[:-1] >= after))[0]
    elif edge == "fall":
        hits = np.nonzero((signal[:-1] > level) & (signal[1:] <= level) & (time[:-1] >= after))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    if hits.size == 0:
        raise MeasureError(f"no {edge} through {level:g} after {after:g}")
    first = hits[0]
    share = (level - signal[first]) / (signal[first + 1] - signal[first])
    return time[first] + share * (time[first + 1] - time[first])
