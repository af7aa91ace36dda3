#!/usr/bin/env python3
"""ARTLE bench post-processing."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from artle import measure  # noqa: E402

RIPPLE_HZ = 10.0
RIPPLE_PERIODS = 10
THD_AMPLITUDES_VPP = ["0.2", "0.4", "0.6", "0.8", "1.0", "1.2", "1.6"]
THD_PERIODS = 2
POWER_RUNS = 4


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return pathlib.Path(path)


def response(name):
    table = measure.read_table(folder() / name, 2)
    return table[:, 0], table[:, 1]


def cutoff(name):
    return measure.cutoff_hz(*response(name))


def numbers(name, count):
    """Read one line of exactly `count` numbers from a file that ngspice wrote."""
    table = measure.read_table(folder() / name, count, min_rows=1)
    if len(table) != 1:
        raise measure.MeasurementError(f"{name}: {len(table)} lines, expected one")
    return [float(value) for value in table[0]]


def number(name):
    return numbers(name, 1)[0]


def say(name, value):
    print(f"{name} = {value:.6g}")


def last_periods(name, frequency, periods):
    """Time, vin and vout over the last whole periods of a two-signal transient record."""
    table = measure.read_table(folder() / name, 4, min_rows=64)
    time, vin, vout = table[:, 0], table[:, 1], table[:, 3]
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise measure.MeasurementError(f"{name}: record is shorter than {periods} periods")
    keep = time >= start - 1e-9 / frequency
    return time[keep], vin[keep], vout[keep]


def mean(time, signal):
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


def amplitude(time, signal, frequency):
    """Amplitude of one frequency over a record of whole periods."""
    phasor = np.exp(-2j * math.pi * frequency * time)
    return float(2 * abs(np.trapezoid(signal * phasor, time)) / (time[-1] - time[0]))


def taps(name):
    """DAC outputs after .op, which must lie between the rails."""
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise measure.MeasurementError("SIGNOFF_VDD is not set")
    for value in numbers(name, 4):
        if not 0 < value < float(supply):
            raise measure.MeasurementError(f"{name}: tap at {value:g} V lies outside the supply, a false .op")


def reach():
    taps("reach_taps_low.txt")
    taps("reach_taps_high.txt")
    say("fc_min_hz", cutoff("reach_low.txt"))
    say("fc_max_hz", cutoff("reach_high.txt"))


def gain():
    for setting in ("1hz", "50hz", "1khz"):
        freq, magnitude = response(f"gain_{setting}.txt")
        fc = measure.cutoff_hz(freq, magnitude)
        say(f"fc_{setting}_hz", fc)
        say(f"err_{setting}_db", measure.gain_db(freq, magnitude, fc / 100))


def offset():
    say("fc_1hz_hz", cutoff("offset_1hz.txt"))
    say("fc_1khz_hz", cutoff("offset_1khz.txt"))


def noise():
    say("fc_50hz_hz", cutoff("noise_ac.txt"))


def thd():
    say("fc_50hz_hz", cutoff("thd_ac.txt"))
    frequency = number("thd_fin.txt")
    amplitudes, distortions = [], []
    for vpp in THD_AMPLITUDES_VPP:
        table = measure.read_table(folder() / f"thd_{vpp}.txt", 2, min_rows=64)
        distortion = measure.thd(table[:, 0], table[:, 1], frequency, THD_PERIODS)
        amplitudes.append(float(vpp))
        distortions.append(distortion)
        say(f"thd_{vpp.replace('.', 'p')}vpp_pct", 100 * distortion)
    vpp_1pct = measure.amplitude_at_thd(amplitudes, distortions, 0.01)
    say("vpp_1pct", vpp_1pct)
    noise_vrms = number("thd_noise.txt")
    if noise_vrms <= 0:
        raise measure.MeasurementError(f"integrated noise {noise_vrms:g} V is not positive")
    say("dr_db", 20 * math.log10(vpp_1pct / (2 * math.sqrt(2)) / noise_vrms))


def power():
    figures = {}
    for run in range(POWER_RUNS):
        say(f"fc_{run}_hz", cutoff(f"power_ac_{run}.txt"))
        figures[f"run {run}"] = number(f"power_{run}.txt")
    for name, value in figures.items():
        if value <= 0:
            raise measure.MeasurementError(f"{name}: supply power {value:g} uW is not positive")
    say("p_uw", measure.worst(figures, "max")[1])


def function():
    say("fc_1hz_hz", cutoff("function_ac.txt"))
    time, vin, vout = last_periods("function_tran.txt", RIPPLE_HZ, RIPPLE_PERIODS)
    ripple_in = amplitude(time, vin, RIPPLE_HZ)
    ripple_out = amplitude(time, vout, RIPPLE_HZ)
    say("ripple_db", 20 * math.log10(ripple_in / ripple_out))
    say("dc_err_mv", 1000 * (mean(time, vout) - mean(time, vin)))


def rectified():
    say("fc_1hz_hz", cutoff("rectified_ac.txt"))
    time, vin, vout = last_periods("rectified_tran.txt", RIPPLE_HZ, RIPPLE_PERIODS)
    say("vin_mean_v", mean(time, vin))
    say("dc_err_mv", 1000 * (mean(time, vout) - mean(time, vin)))


def stability():
    say("fc_max_hz", cutoff("stability_ac.txt"))


BENCHES = {"reach": reach, "gain": gain, "offset": offset, "noise": noise, "thd": thd,
           "power": power, "function": function, "rectified": rectified, "stability": stability}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    print(f"post.py {argv[1]}: reading {folder()}", file=sys.stderr)
    try:
        BENCHES[argv[1]]()
    except measure.MeasurementError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
