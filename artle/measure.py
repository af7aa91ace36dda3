"""ARTLE bench measurements."""

import argparse
import math
import pathlib
import sys

import numpy as np

STEP_TOLERANCE = 1e-6
ALIGN_TOLERANCE = 1e-3
MIN_SAMPLES_PER_PERIOD = 32
MIN_CUTOFF_POINTS = 5
PASSBAND_DROOP_DB = 0.1
HALF_POWER_DB = 10.0 * math.log10(2.0)
FLAT_DECADE_DB = 0.1
DC_PHASE_DEG = 10.0
QUADRATURE_DEG = -90.0


class MeasurementError(ValueError):
    """A measurement that cannot be decided from its input."""


def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasurementError(f"{name} has NaN or inf at index {bad[0]}")
    return array


def _pair(x_name, x_values, y_name, y_values):
    x = _vector(x_name, x_values)
    y = _vector(y_name, y_values)
    if x.size != y.size:
        raise MeasurementError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    return x, y


def _response(freq, magnitude, minimum):
    freq, magnitude = _pair("frequency", freq, "magnitude", magnitude)
    if freq.size < minimum:
        raise MeasurementError(f"response has {freq.size} points, at least {minimum} are needed")
    if freq[0] <= 0:
        raise MeasurementError(f"frequency must be positive, first point is {freq[0]:g} Hz")
    steps = np.diff(freq)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasurementError(f"frequency is not strictly increasing at index {index} "
                               f"({freq[index - 1]:g} Hz then {freq[index]:g} Hz)")
    if np.any(magnitude <= 0):
        index = int(np.flatnonzero(magnitude <= 0)[0])
        raise MeasurementError(f"magnitude must be positive, index {index} is {magnitude[index]:g}")
    return freq, magnitude


def read_table(path, columns, min_rows=2, skip_header=False):
    """Read an ngspice wrdata file with exactly `columns` columns into a float array.

    wrdata writes an x column before every vector (x re im for a complex one),
    so `wrdata f.txt a b` gives 4 columns. Blank lines are ignored. With
    skip_header, the first non-blank line holds vector names (wr_vecnames) and is
    not read as data.
    """
    path = pathlib.Path(path)
    if not isinstance(columns, int) or columns < 1:
        raise MeasurementError(f"column count must be a positive integer, got {columns!r}")
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise MeasurementError(f"{path}: no such file") from error
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from error

    rows = []
    header = skip_header
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if header:
            header = False
            continue
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {columns} "
                                   f"(truncated or wrong vector list)")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: non-numeric field ({error})") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: NaN or inf value")
        rows.append(row)

    if not rows:
        raise MeasurementError(f"{path}: empty file, no data rows")
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} are needed")
    return np.array(rows, dtype=float)


def cutoff_hz(freq, magnitude):
    """Return the -3 dB frequency of a low-pass response from .ac data.

    The reference is the magnitude at the lowest frequency. The first point
    at or below reference/sqrt(2) and the point before it bracket the cutoff,
    which is interpolated linearly in log frequency and dB.
    """
    freq, magnitude = _response(freq, magnitude, MIN_CUTOFF_POINTS)
    gain = 20.0 * np.log10(magnitude)

    # Check that the sweep starts in the passband
    first_decade = freq <= 10.0 * freq[0]
    droop = gain[first_decade].max() - gain[0]
    if droop > PASSBAND_DROOP_DB:
        raise MeasurementError(f"the first point is {droop:.3f} dB below the maximum of the first "
                               f"decade, so the sweep did not start in the passband")

    # Find the first crossing
    target = gain[0] - HALF_POWER_DB
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasurementError(f"the response never falls 3 dB (lowest {gain.min() - gain[0]:.3f} dB "
                               f"at {freq[np.argmin(gain)]:g} Hz)")
    index = int(below[0])

    # Interpolate in log frequency and dB
    return float(10.0 ** log_crossing(freq, gain, index, target))


def log_crossing(freq, values, index, target):
    """Return log10 of the frequency where `values` passes `target` between points index - 1 and index."""
    log_freq = np.log10(freq)
    fraction = (values[index - 1] - target) / (values[index - 1] - values[index])
    return log_freq[index - 1] + fraction * (log_freq[index] - log_freq[index - 1])


def gain_db(freq, magnitude, at_hz):
    """Return the gain in dB at `at_hz`, interpolated linearly in log frequency."""
    freq, magnitude = _response(freq, magnitude, 2)
    at_hz = float(at_hz)
    if not math.isfinite(at_hz) or at_hz < freq[0] or at_hz > freq[-1]:
        raise MeasurementError(f"{at_hz:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(math.log10(at_hz), np.log10(freq), 20.0 * np.log10(magnitude)))


def _dc_gain_db(freq, gain):
    """Return the gain in dB at the first point, after checking that the first decade is flat."""
    if freq[-1] < 10.0 * freq[0]:
        raise MeasurementError(f"the sweep spans {freq[0]:g} to {freq[-1]:g} Hz, less than the decade "
                               f"needed to show that its first point is at DC")
    log_freq = np.log10(freq)
    decade = np.append(gain[freq <= 10.0 * freq[0]], np.interp(log_freq[0] + 1.0, log_freq, gain))
    movement = float(np.max(np.abs(decade - gain[0])))
    if movement > FLAT_DECADE_DB:
        raise MeasurementError(f"the gain moves by {movement:.3f} dB over the first decade (limit "
                               f"{FLAT_DECADE_DB:g} dB), so {freq[0]:g} Hz is not at DC")
    return float(gain[0])


def quadrature_gain(freq, real, imag):
    """Return the gain where the phase first crosses -90 degrees, over the DC gain.

    `real` and `imag` are the parts of a complex .ac response. The DC gain is
    the gain at the first point, which must lie on a flat stretch: the gain
    over the first decade may move by at most FLAT_DECADE_DB, and the phase
    there must lie within DC_PHASE_DEG of zero. The phase is unwrapped from
    the first point and the crossing is interpolated linearly in log
    frequency; the gain there (in dB) is read from a parabola in log frequency
    through the three points nearest the crossing. A second-order low-pass
    reads its Q, and two equal real poles read 0.5.
    """
    freq, real = _pair("frequency", freq, "real part", real)
    freq, imag = _pair("frequency", freq, "imaginary part", imag)
    freq, magnitude = _response(freq, np.hypot(real, imag), MIN_CUTOFF_POINTS)
    gain = 20.0 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.arctan2(imag, real)))

    # DC gain and phase at the first point
    dc = _dc_gain_db(freq, gain)
    if abs(phase[0]) > DC_PHASE_DEG:
        raise MeasurementError(f"the phase is {phase[0]:.2f} degrees at the first point, more than "
                               f"{DC_PHASE_DEG:g} degrees from zero, so the response is not a "
                               f"non-inverting low-pass at DC")

    # Find the first crossing of -90 degrees
    beyond = np.flatnonzero(phase <= QUADRATURE_DEG)
    if beyond.size == 0:
        raise MeasurementError(f"the phase never reaches {QUADRATURE_DEG:g} degrees (least "
                               f"{phase.min():.2f} degrees up to {freq[-1]:g} Hz)")
    index = int(beyond[0])

    # Interpolate the crossing linearly in log frequency
    log_freq = np.log10(freq)
    crossing = log_crossing(freq, phase, index, QUADRATURE_DEG)

    # Gain there by a parabola through three points, since a peak bends it more than a line follows
    first = min(index - 1, freq.size - 3)
    points = slice(first, first + 3)
    curve = np.polyfit(log_freq[points] - crossing, gain[points], 2)
    return float(10.0 ** ((curve[2] - dc) / 20.0))


def peaking_db(freq, magnitude):
    """Return the largest gain over the DC gain in dB, which is 0 or positive.

    The DC gain is the gain at the first point, checked flat over the first
    decade as in quadrature_gain. A peak inside the sweep is refined by a
    parabola through the largest point and its neighbours, in dB against log
    frequency, so that a grid of 20 points a decade does not read it low.
    """
    freq, magnitude = _response(freq, magnitude, MIN_CUTOFF_POINTS)
    gain = 20.0 * np.log10(magnitude)
    dc = _dc_gain_db(freq, gain)

    # Largest point, refined by a parabola when it has neighbours
    index = int(np.argmax(gain))
    top = float(gain[index])
    if 0 < index < freq.size - 1:
        log_freq = np.log10(freq[index - 1:index + 2])
        curve = np.polyfit(log_freq - log_freq[1], gain[index - 1:index + 2], 2)
        if curve[0] < 0:
            top = max(top, float(curve[2] - curve[1] ** 2 / (4.0 * curve[0])))
    return top - dc


def thd(time, signal, frequency, periods, harmonics=10):
    """Return the total harmonic distortion (a ratio) of a sine record.

    The last `periods` whole periods of `frequency` are analysed. The record
    must be uniform in time (steps equal within 1e-6 relative) and hold an
    integer number of samples per period (within 1e-3), at least 32. A record
    that is uniform but not aligned is refused rather than resampled, because
    linear resampling adds its own harmonics. Benches should therefore
    `linearize` with a step of 1/(frequency*N) and `set numdgt=15` before
    wrdata, since the default 9 printed digits round the time column by more
    than the step tolerance.
    """
    time, signal = _pair("time", time, "signal", signal)
    frequency = float(frequency)
    if not math.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"frequency must be positive, got {frequency:g}")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasurementError(f"periods must be a positive integer, got {periods!r}")
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise MeasurementError(f"harmonics must be an integer of at least 2, got {harmonics!r}")
    periods = int(periods)
    harmonics = int(harmonics)
    if time.size < 2:
        raise MeasurementError(f"record has {time.size} samples")

    # Check uniform sampling
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0:
        raise MeasurementError("time does not increase")
    deviation = np.abs(steps - step).max() / step
    if deviation > STEP_TOLERANCE:
        index = int(np.argmax(np.abs(steps - step))) + 1
        raise MeasurementError(f"time is not uniform: step at index {index} deviates by "
                               f"{deviation:.2e} relative (limit {STEP_TOLERANCE:g}), run linearize")

    # Check samples per period
    per_period = 1.0 / (frequency * step)
    samples = round(per_period)
    if abs(per_period - samples) > ALIGN_TOLERANCE:
        raise MeasurementError(f"{per_period:.6f} samples per period is not an integer, "
                               f"linearize with a step of 1/(frequency*N)")
    if samples < MIN_SAMPLES_PER_PERIOD:
        raise MeasurementError(f"{samples} samples per period, at least {MIN_SAMPLES_PER_PERIOD} "
                               f"are needed")
    length = samples * periods
    if length > time.size:
        raise MeasurementError(f"record is shorter than {periods} periods ({time.size} samples, "
                               f"{length} needed)")
    top = harmonics * periods
    if 2 * top >= length:
        raise MeasurementError(f"harmonic {harmonics} lies at or above the Nyquist frequency "
                               f"with {samples} samples per period")

    # Transform the last whole periods
    window = signal[-length:]
    spectrum = np.abs(np.fft.rfft(window - window.mean()))
    lines = spectrum[1:]
    fundamental = spectrum[periods]
    if fundamental <= 0 or int(np.argmax(lines)) + 1 != periods:
        strongest = int(np.argmax(lines)) + 1
        raise MeasurementError(f"the fundamental is not the largest line (bin {strongest} at "
                               f"{strongest * frequency / periods:g} Hz is larger)")
    distortion = spectrum[periods * np.arange(2, harmonics + 1)]
    return float(math.sqrt(float(np.sum(distortion ** 2))) / fundamental)


def amplitude_at_thd(amplitudes, thd_values, limit=0.01):
    """Return the amplitude where THD first rises through `limit`.

    Points are sorted by amplitude, and log(THD) is interpolated linearly in
    log(amplitude) between the last point below the limit and the first at or
    above it. A power law THD = k * A**n is therefore found exactly, and a
    steep onset of clipping comes out closer than by interpolating in amplitude.
    """
    amplitude, distortion = _pair("amplitudes", amplitudes, "THD values", thd_values)
    limit = float(limit)
    if not math.isfinite(limit) or limit <= 0:
        raise MeasurementError(f"THD limit must be positive, got {limit:g}")
    if amplitude.size < 2:
        raise MeasurementError(f"{amplitude.size} points, at least 2 are needed")
    if np.any(amplitude <= 0):
        index = int(np.flatnonzero(amplitude <= 0)[0])
        raise MeasurementError(f"amplitudes must be positive, index {index} is {amplitude[index]:g}")
    if np.any(distortion <= 0):
        raise MeasurementError("THD values must be positive")

    # Sort by amplitude, keeping pairs
    order = np.argsort(amplitude, kind="stable")
    amplitude = amplitude[order]
    distortion = distortion[order]
    repeated = np.flatnonzero(np.diff(amplitude) == 0)
    if repeated.size:
        raise MeasurementError(f"amplitude {amplitude[repeated[0]]:g} appears more than once")

    # Find the first crossing
    if distortion[0] >= limit:
        raise MeasurementError(f"THD is already {distortion[0]:g} at the smallest amplitude "
                               f"{amplitude[0]:g}, at or above the limit {limit:g}, so the "
                               f"crossing is undecided")
    above = np.flatnonzero(distortion >= limit)
    if above.size == 0:
        raise MeasurementError(f"THD never reaches {limit:g} (largest {distortion.max():g} up to "
                               f"amplitude {amplitude[-1]:g}), so the crossing is undecided")
    index = int(above[0])

    # Interpolate log THD in log amplitude
    low, high = math.log(distortion[index - 1]), math.log(distortion[index])
    fraction = (math.log(limit) - low) / (high - low)
    start, stop = math.log(amplitude[index - 1]), math.log(amplitude[index])
    return float(math.exp(start + fraction * (stop - start)))


def worst(values, sense):
    """Return (name, value) of the worst entry of a name->value dict.

    sense "max" takes the largest value, "min" the smallest and "abs" the
    largest magnitude (returned with its sign).
    """
    keys = {"max": lambda value: value, "min": lambda value: -value, "abs": abs}
    if sense not in keys:
        raise MeasurementError(f"sense must be 'max', 'min' or 'abs', got {sense!r}")
    if not values:
        raise MeasurementError("no values to choose the worst from")
    checked = {}
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{name}: {value!r} is not a number") from error
        if not math.isfinite(number):
            raise MeasurementError(f"{name}: value is {number}")
        checked[name] = number
    name = max(checked, key=lambda item: keys[sense](checked[item]))
    return name, checked[name]


def settling_time(time, signal, start, tolerance, hold=1.0):
    """Return the time from `start` until `signal` stays within `tolerance` of its step.

    The final value is the last sample and the initial value is the signal at
    `start`, so a step of either sign is measured, and the band is `tolerance`
    times the step on either side of the final value. The crossing into the band
    for the last time is interpolated linearly. Because the last sample stands
    for the final value, the record must stay inside the band for at least
    `hold` times the settling time after that crossing, or the settling is
    refused as undecided.
    """
    time, signal = _pair("time", time, "signal", signal)
    start, tolerance, hold = float(start), float(tolerance), float(hold)
    if time.size < 3:
        raise MeasurementError(f"record has {time.size} samples, at least 3 are needed")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasurementError(f"time is not strictly increasing at index {index}")
    if not math.isfinite(start) or not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    if not math.isfinite(tolerance) or not 0 < tolerance < 1:
        raise MeasurementError(f"tolerance must lie between 0 and 1, got {tolerance:g}")
    if not math.isfinite(hold) or hold <= 0:
        raise MeasurementError(f"hold must be positive, got {hold:g}")

    # Step from the value at start to the last sample
    initial = float(np.interp(start, time, signal))
    final = float(signal[-1])
    step = final - initial
    if step == 0:
        raise MeasurementError(f"the signal does not step (it is {final:g} at start and at the end)")
    band = tolerance * abs(step)

    # Find the last sample outside the band, counting the start itself
    after = time > start
    moments = np.concatenate(([start], time[after]))
    deviation = np.concatenate(([initial], signal[after])) - final
    last = int(np.flatnonzero(np.abs(deviation) > band)[-1])

    # Interpolate the crossing onto the band edge
    edge = math.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    settled = moments[last] + fraction * (moments[last + 1] - moments[last])
    settle = float(settled - start)
    if time[-1] - settled < hold * settle:
        raise MeasurementError(f"the signal enters its {100 * tolerance:g} % band {settle:.4g} s after start "
                               f"and the record ends {time[-1] - settled:.4g} s later, less than {hold:g} "
                               f"times that, so it is not shown to settle")
    return settle


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m artle.measure",
                                     description="Measure ngspice wrdata output.")
    commands = parser.add_subparsers(dest="command", required=True)
    cutoff = commands.add_parser("cutoff", help="-3 dB frequency of `wrdata FILE v(out)` after .ac")
    cutoff.add_argument("file")
    distortion = commands.add_parser("thd", help="THD of `wrdata FILE v(out)` after linearize")
    distortion.add_argument("frequency", type=float)
    distortion.add_argument("periods", type=int)
    distortion.add_argument("files", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "cutoff":
            table = read_table(arguments.file, 3, min_rows=MIN_CUTOFF_POINTS)
            magnitude = np.hypot(table[:, 1], table[:, 2])
            print(f"fc_hz = {cutoff_hz(table[:, 0], magnitude):.6g}")
        else:
            for file in arguments.files:
                table = read_table(file, 2)
                value = thd(table[:, 0], table[:, 1], arguments.frequency, arguments.periods)
                print(f"thd = {value:.6g}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(_main())
