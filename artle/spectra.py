"""ARTLE record measurements."""

import math

import numpy as np

from artle import measure

STEP_TOLERANCE = measure.STEP_TOLERANCE
ALIGN_TOLERANCE = measure.ALIGN_TOLERANCE


def samples_per_period(time, signal, frequency):
    """Check a uniform record and return its whole number of samples a period of frequency."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise measure.MeasurementError(f"record needs two equal columns of at least 2 samples, got {time.shape} "
                                       f"and {signal.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasurementError("record holds a value that is not finite")
    frequency = float(frequency)
    if not math.isfinite(frequency) or frequency <= 0:
        raise measure.MeasurementError(f"frequency must be positive, got {frequency:g}")
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.abs(np.diff(time) - step).max() > STEP_TOLERANCE * step:
        raise measure.MeasurementError("record is not uniform in time, run linearize")
    per_period = 1.0 / (frequency * step)
    samples = round(per_period)
    if samples < 2 or abs(per_period - samples) > ALIGN_TOLERANCE:
        raise measure.MeasurementError(f"{per_period:.4f} samples a period is not a whole number of at least 2")
    return samples


def last_periods(time, signal, frequency, periods):
    """The last whole periods of a uniform record, as a sample array."""
    samples = samples_per_period(time, signal, frequency)
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise measure.MeasurementError(f"periods must be a positive integer, got {periods!r}")
    length = samples * int(periods)
    if length > len(signal):
        raise measure.MeasurementError(f"record holds {len(signal)} samples, {periods} periods need {length}")
    return np.asarray(signal, dtype=float)[-length:]


def window_mean(time, signal, frequency, periods):
    """Mean over the last whole periods."""
    return float(last_periods(time, signal, frequency, periods).mean())


def line_amplitude(time, signal, frequency, periods):
    """Peak amplitude of the line at frequency over the last whole periods."""
    window = last_periods(time, signal, frequency, periods)
    spectrum = np.fft.rfft(window - window.mean())
    return float(2.0 * abs(spectrum[periods]) / window.size)


def mean_settling_time(time, signal, frequency, final, tolerance):
    """Time at which the mean over one period of frequency enters, and then stays within, tolerance of final.

    The running mean is taken at the end of each one-period window. A record whose mean is
    still outside the tolerance in its last window has not settled, and is refused.
    """
    samples = samples_per_period(time, signal, frequency)
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise measure.MeasurementError(f"tolerance must be positive, got {tolerance:g}")
    signal = np.asarray(signal, dtype=float)
    if signal.size < samples:
        raise measure.MeasurementError("record is shorter than one period")
    sums = np.cumsum(np.concatenate([[0.0], signal]))
    means = (sums[samples:] - sums[:-samples]) / samples
    ends = np.asarray(time, dtype=float)[samples - 1:]
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if outside.size and outside[-1] == means.size - 1:
        raise measure.MeasurementError(f"the one-period mean is still {abs(means[-1] - final):.3g} from its final "
                                       f"value at the end of the record, above {tolerance:g}")
    if not outside.size:
        return float(ends[0] - time[0])
    return float(ends[outside[-1] + 1] - time[0])
