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
THD_PERIOD_TOLERANCE = 1e-3
POWER_RUNS = 4
BOLTZMANN_OVER_CHARGE = 8.617333e-5
HEADROOM_SETTINGS = ["lowest", "1hz", "50hz", "1khz", "highest"]
SETTINGS = ["1hz", "50hz", "1khz"]
SPREAD_NOMINAL = "nominal"
SPREAD_ENDS = {"vdd": {"1.7v": 1.7, "1.9v": 1.9}, "temp": {"0c": None, "70c": None}}
SPREAD_SUPPLIES = (1.7, 1.8, 1.9)
SPREAD_TEMPERATURES = (0, 10, 20, 27, 40, 50, 60, 70)
PSRR_FREQUENCIES = {"50hz": 50.0, "1khz": 1000.0}
PSRR_DC_HZ = 0.01
PSRR_FLAT_DB = 0.1
STEP_TOLERANCES = {"1pct": 0.01, "0p1pct": 0.001}
STEP_INPUT_V = 0.1
STEP_GAIN_TOLERANCE = 0.1
# Start-up: ramp ends, the time that the loop may take to settle after each, and the band
STARTUP_RAMPS = {"10us": 10e-6, "10ms": 10e-3}
STARTUP_SETTLE_S = 400e-6
STARTUP_TOLERANCE = 0.05
STARTUP_MIN_POINTS = 100
# A point on a window's edge belongs to it, though ngspice's time grid misses the edge by rounding
STARTUP_EDGE = 1e-9
STARTUP_SUPPLY_TOLERANCE = 1e-6
OTA = "xfilter.xcore.xota."
CORE = "xfilter.xcore."
# Branch, upper node, lower node and the least voltage it needs in thermal voltages. The NMOS
# output stacks (xol, xor) are left out, because the fine code pushes them into triode on purpose.
HEADROOM_BRANCHES = [
    ("tail", "vdd", OTA + "sl", 4), ("tail", "vdd", OTA + "sr", 4),
    ("input", OTA + "sl", OTA + "al", 4), ("input", OTA + "sr", OTA + "ar", 4),
    ("nmos_input_cascode", OTA + "al", OTA + "xl", 4), ("nmos_input_cascode", OTA + "ar", OTA + "xr", 4),
    ("nmos_input_bottom", OTA + "xl", None, 4), ("nmos_input_bottom", OTA + "xr", None, 4),
    ("nmos_output_cascode", OTA + "pl", OTA + "xol", 4), ("nmos_output_cascode", OTA + "pr", OTA + "xor", 4),
    ("pmos_mirror", "vdd", OTA + "qil", 4), ("pmos_mirror", "vdd", OTA + "qir", 4),
    ("pmos_mirror", "vdd", OTA + "qol", 4), ("pmos_mirror", "vdd", OTA + "qor", 4),
    ("steering", OTA + "qil", OTA + "pl", 4), ("steering", OTA + "qir", OTA + "pr", 4),
    ("steering", OTA + "qol", OTA + "kl", 4), ("steering", OTA + "qor", OTA + "kr", 4),
    ("keep_cascode", OTA + "kl", "vout", 4), ("keep_cascode", OTA + "kr", OTA + "sn", 4),
    ("sink_diode", OTA + "sx", None, 3), ("sink_output", OTA + "sxo", None, 3),
    ("sink_cascode", "vout", OTA + "sxo", 4),
    ("bias_feed", "vdd", "xfilter.xcore.vt1", 4), ("bias_feed", "vdd", "xfilter.xcore.vbn", 4),
    ("bias_replica", "xfilter.xcore.xbias.rx", None, 4),
    ("fine_string_sink", "xfilter.xcore.xfine.tap0", None, 4),
    ("coarse_outputs", "xfilter.xcore.vkeep", None, 4), ("coarse_outputs", "xfilter.xcore.vdump", None, 4),
    ("coarse_outputs", "vdd", "xfilter.xcore.vkeep", 4), ("coarse_outputs", "vdd", "xfilter.xcore.vdump", 4),
    ("fine_output", "xfilter.xcore.vt2", None, 4),
]
# Groups of branches that the crossing rows judge
HEADROOM_PARTS = {
    "core": ["tail", "input", "nmos_input_cascode", "nmos_input_bottom", "nmos_output_cascode",
             "pmos_mirror", "steering", "keep_cascode"],
    "sink": ["sink_diode", "sink_output"],
    "sink_cascode": ["sink_cascode"],
    "bias": ["bias_feed", "bias_replica"],
    "dacs": ["fine_string_sink", "coarse_outputs", "fine_output"],
}
# Port bench: the frequencies of its .ac, the two parts that it does not measure (artle2_core's
# wire on v1 and on vout, the fixture's ADC), and how far each section's sum may stand from its
# load measured in place
PORT_FREQUENCIES = {"1khz": 1e3, "10khz": 1e4}
PORT_WIRE_PF = 0.016
PORT_ADC_PF = 2.0
PORT_PLACE_TOLERANCE = 0.002
# Bank sweep: bank 1 and bank 2 fixed-unit sides in um, in the deck's order
BANK_SIDES = ((26, 24.5), (27, 25.2), (27.2, 26), (27.4, 25.7), (27.6, 25.4), (28, 26))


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


def named_columns(name):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = folder() / name
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"{name}: cannot be read ({error})") from error
    if len(lines) < 3:
        raise measure.MeasurementError(f"{name}: {len(lines)} lines, expected a header and data")
    names = [field[2:-1] if field.startswith("v(") and field.endswith(")") else field
             for field in lines[0].split()]
    if len(set(names)) != len(names):
        raise measure.MeasurementError(f"{name}: repeated vector names in the header")
    table = measure.read_table(path, len(names), min_rows=2, skip_header=True)
    return {vector: table[:, index] for index, vector in enumerate(names)}


def thermal_voltage():
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise measure.MeasurementError("SIGNOFF_TEMP is not set")
    return BOLTZMANN_OVER_CHARGE * (float(temperature) + 273.15)


def headroom():
    thermal = thermal_voltage()
    say("thermal_voltage_mv", 1000 * thermal)
    margins = {}
    worst = None
    for setting in HEADROOM_SETTINGS:
        columns = named_columns(f"headroom_{setting}.txt")
        for node in ("vin", "vout"):
            if node not in columns:
                raise measure.MeasurementError(f"headroom_{setting}.txt has no v({node})")
        # DC tracking error, worst over the input range
        error = columns["vout"] - columns["vin"]
        say(f"error_{setting}_mv", 1000 * float(error[np.argmax(np.abs(error))]))
        for group, upper, lower, count in HEADROOM_BRANCHES:
            for node in (upper, lower):
                if node is not None and node not in columns:
                    raise measure.MeasurementError(f"headroom_{setting}.txt has no v({node})")
            voltage = columns[upper] - (columns[lower] if lower else 0.0)
            margin = voltage - count * thermal
            index = int(np.argmin(margin))
            if group not in margins or margin[index] < margins[group]:
                margins[group] = float(margin[index])
            if worst is None or margin[index] < worst[0]:
                worst = (float(margin[index]), group, upper, lower, setting, float(columns["vin"][index]))

    # Steering gates' centre below vdd, and the keep cascode gate
    centre = []
    cascode = []
    for setting in HEADROOM_SETTINGS:
        columns = named_columns(f"headroom_{setting}.txt")
        for node in ("vdd", CORE + "vkeep", CORE + "vdump", CORE + "vcasp"):
            if node not in columns:
                raise measure.MeasurementError(f"headroom_{setting}.txt has no v({node})")
        centre.extend(columns["vdd"] - (columns[CORE + "vkeep"] + columns[CORE + "vdump"]) / 2)
        cascode.extend(columns[CORE + "vcasp"])
    say("vdd_minus_vc_min_mv", 1000 * min(centre))
    say("vdd_minus_vc_max_mv", 1000 * max(centre))
    say("vcasp_min_mv", 1000 * min(cascode))
    say("vcasp_max_mv", 1000 * max(cascode))

    # Print each group's least margin, then the worst branch
    for group, margin in margins.items():
        say(f"margin_{group}_mv", 1000 * margin)
    for part, groups in HEADROOM_PARTS.items():
        say(f"least_{part}_mv", 1000 * min(margins[group] for group in groups))
    say("margin_least_mv", 1000 * worst[0])
    margin, group, upper, lower, setting, vin = worst
    print(f"least margin: {group}, v({upper}) - v({lower or '0'}), {setting} setting, vin {vin:.3f} V")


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

    # Read the periods and amplitudes that the deck ran
    settle, analysed = numbers("thd_periods.txt", 2)
    if not (settle >= 1 and analysed >= 1 and settle.is_integer() and analysed.is_integer()):
        raise measure.MeasurementError(f"thd_periods.txt: {settle:g} periods to settle and {analysed:g} "
                                       f"to analyse, but whole periods and at least one of each are needed")
    amplitudes = [float(vpp) for vpp in measure.read_table(folder() / "thd_amplitudes.txt", 1)[:, 0]]
    records = len(list(folder().glob("thd_[0-9]*.txt")))
    if records != len(amplitudes):
        raise measure.MeasurementError(f"thd_amplitudes.txt lists {len(amplitudes)} amplitudes, "
                                       f"but there are {records} records")

    # Measure each record, which must span exactly the periods listed
    distortions = []
    for index, vpp in enumerate(amplitudes):
        name = f"thd_{index}.txt"
        table = measure.read_table(folder() / name, 2, min_rows=64)
        span = (table[-1, 0] - table[0, 0]) * frequency
        if abs(span - (settle + analysed)) > THD_PERIOD_TOLERANCE:
            raise measure.MeasurementError(f"{name}: record spans {span:.4f} periods, "
                                           f"expected {settle + analysed:g}")
        distortion = measure.thd(table[:, 0], table[:, 1], frequency, int(analysed))
        distortions.append(distortion)
        say(f"thd_{vpp:.2f}vpp_pct".replace(".", "p"), 100 * distortion)
    vpp_1pct = measure.amplitude_at_thd(amplitudes, distortions, 0.01)
    say("vpp_1pct", vpp_1pct)
    noise_vrms = number("thd_noise.txt")
    if noise_vrms <= 0:
        raise measure.MeasurementError(f"integrated noise {noise_vrms:g} V is not positive")
    say("dr_db", 20 * math.log10(vpp_1pct / (2 * math.sqrt(2)) / noise_vrms))


def power():
    figures = {}
    strings = {}
    for run in range(POWER_RUNS):
        say(f"fc_{run}_hz", cutoff(f"power_ac_{run}.txt"))
        figures[f"run {run}"] = number(f"power_{run}.txt")
        strings[f"run {run}"] = number(f"power_string_{run}.txt")
    for name, value in strings.items():
        if value <= 0:
            raise measure.MeasurementError(f"{name}: coarse string current {value:g} nA is not positive")
    say("string_na", measure.worst(strings, "max")[1])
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


def psrr():
    # Measure every setting before printing, so that a failed one leaves no figures
    figures = {}
    for setting in SETTINGS:
        name = f"psrr_{setting}.txt"
        freq, magnitude = response(name)

        # Read DC at the first point, which must lie on a flat stretch
        if freq[0] > PSRR_DC_HZ:
            raise measure.MeasurementError(f"{name}: sweep starts at {freq[0]:g} Hz, above {PSRR_DC_HZ:g} Hz")
        dc = -measure.gain_db(freq, magnitude, freq[0])
        decade = -measure.gain_db(freq, magnitude, 10 * freq[0])
        if abs(dc - decade) > PSRR_FLAT_DB:
            raise measure.MeasurementError(f"{name}: rejection moves by {dc - decade:.3f} dB over the first "
                                           f"decade, so {freq[0]:g} Hz is not at DC")
        figures[f"psrr_{setting}_dc_db"] = dc
        for label, frequency in PSRR_FREQUENCIES.items():
            figures[f"psrr_{setting}_{label}_db"] = -measure.gain_db(freq, magnitude, frequency)
    for name, value in figures.items():
        say(name, value)


def step():
    # Measure every setting before printing, so that a failed one leaves no figures
    figures = {}
    for setting in SETTINGS:
        name = f"step_{setting}.txt"
        table = measure.read_table(folder() / name, 4, min_rows=64)
        time, vin, vout = table[:, 0], table[:, 1], table[:, 3]
        edge = number(f"step_{setting}_edge.txt")
        if not time[0] < edge < time[-1]:
            raise measure.MeasurementError(f"{name}: edge at {edge:g} s lies outside the record")

        # Check the input step and the output's share of it
        rise = vin[-1] - vin[0]
        if abs(rise - STEP_INPUT_V) > 0.01 * STEP_INPUT_V:
            raise measure.MeasurementError(f"{name}: vin steps by {1000 * rise:.2f} mV, "
                                           f"expected {1000 * STEP_INPUT_V:g} mV")
        output = vout[-1] - vout[0]
        if abs(output / rise - 1) > STEP_GAIN_TOLERANCE:
            raise measure.MeasurementError(f"{name}: vout steps by {1000 * output:.2f} mV for "
                                           f"{1000 * rise:.2f} mV in")

        # Check that vout holds its .op value up to the edge
        drift = float(np.max(np.abs(vout[time <= edge] - vout[0])))
        if drift > min(STEP_TOLERANCES.values()) * abs(output):
            raise measure.MeasurementError(f"{name}: vout drifts by {1e6 * drift:.1f} uV before the edge, "
                                           f"so it did not start settled")

        # Settling times and the error left at the end
        for label, tolerance in STEP_TOLERANCES.items():
            figures[f"settle_{setting}_{label}_ms"] = 1000 * measure.settling_time(time, vout, edge, tolerance)
        figures[f"final_error_{setting}_mv"] = 1000 * (vout[-1] - vin[-1])
    for name, value in figures.items():
        say(name, value)


def supply_taps(name, expected):
    """Supply and DAC outputs after an .op at a supply of the bench's own."""
    supply, *outputs = numbers(name, 4)
    if abs(supply - expected) > 1e-6:
        raise measure.MeasurementError(f"{name}: supply {supply:g} V, expected {expected:g} V")
    for value in outputs:
        if not 0 < value < supply:
            raise measure.MeasurementError(f"{name}: tap at {value:g} V lies outside the supply, a false .op")


def spread():
    """Each setting's cutoff at the supply and temperature ends against its 1.8 V, 27 C value."""
    worst = {}
    for setting in SETTINGS:
        cutoffs = {}
        for condition in [SPREAD_NOMINAL] + [end for ends in SPREAD_ENDS.values() for end in ends]:
            supply_taps(f"spread_taps_{setting}_{condition}.txt", SPREAD_ENDS["vdd"].get(condition, 1.8))
            cutoffs[condition] = cutoff(f"spread_{setting}_{condition}.txt")
            say(f"fc_{setting}_{condition.replace('.', 'p')}_hz", cutoffs[condition])

        # Deviation of each end from the nominal cutoff
        for quantity, ends in SPREAD_ENDS.items():
            for end in ends:
                deviation = 100 * (cutoffs[end] / cutoffs[SPREAD_NOMINAL] - 1)
                say(f"dev_{setting}_{end.replace('.', 'p')}_pct", deviation)
                if abs(deviation) > worst.get(quantity, -1.0):
                    worst[quantity] = abs(deviation)
    say("spread_vdd_pct", worst["vdd"])
    say("spread_temp_pct", worst["temp"])


def spread_temperature():
    """The 1 Hz setting's cutoff from 0 to 70 C at 1.7, 1.8 and 1.9 V."""
    for supply in SPREAD_SUPPLIES:
        for temperature in SPREAD_TEMPERATURES:
            condition = f"{supply:g}v_{temperature}c"
            supply_taps(f"spread_taps_{condition}.txt", supply)
            say(f"fc_1hz_{condition.replace('.', 'p')}_hz", cutoff(f"spread_{condition}.txt"))


def startup_record(label, ramp):
    """Time and loop voltage of one ramp's record, after checking that its supply ramp ends at `ramp`."""
    name = f"startup_{label}.txt"
    table = measure.read_table(folder() / name, 4)
    time, supply, loop = table[:, 0], table[:, 1], table[:, 3]
    if np.any(table[:, 2] != time):
        raise measure.MeasurementError(f"{name}: the two time columns differ")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasurementError(f"{name}: time is not strictly increasing")

    # Supply at its top from the first point at or after the ramp's end, and below it before
    top = supply[-1]
    if top <= 0:
        raise measure.MeasurementError(f"{name}: supply ends at {top:g} V")
    ended = time >= ramp * (1 - STARTUP_EDGE)
    if not ended.any():
        raise measure.MeasurementError(f"{name}: record ends at {time[-1]:g} s, before the {ramp:g} s ramp")
    at_top = np.abs(supply / top - 1) <= STARTUP_SUPPLY_TOLERANCE
    if not np.all(at_top[ended]) or np.any(at_top[~ended]):
        first = time[np.flatnonzero(at_top)[0]]
        raise measure.MeasurementError(f"{name}: supply reaches {top:g} V at {first:g} s, "
                                       f"expected at the ramp's end, {ramp:g} s")
    return name, time, loop


def startup():
    """Points of the loop current outside its band after each supply ramp and the settling time."""
    final = number("startup_final.txt")
    if not final > 0:
        raise measure.MeasurementError(f"startup_final.txt: final v(r1) is {final:g} V, so the loop "
                                       f"is dead at full supply and there is no final value to judge")

    # Judge every ramp before printing, so that a failed one leaves no figures
    figures = {}
    notes = []
    for label, ramp in STARTUP_RAMPS.items():
        name, time, loop = startup_record(label, ramp)
        outside = np.abs(loop / final - 1) > STARTUP_TOLERANCE

        # Count the points outside the band after the settling window
        judged = time >= (ramp + STARTUP_SETTLE_S) * (1 - STARTUP_EDGE)
        if judged.sum() < STARTUP_MIN_POINTS:
            raise measure.MeasurementError(f"{name}: {judged.sum()} points after {ramp + STARTUP_SETTLE_S:g} s, "
                                           f"at least {STARTUP_MIN_POINTS} are needed")
        figures[f"judged_points_{label}"] = int(judged.sum())
        figures[f"late_points_{label}"] = int(np.count_nonzero(outside & judged))

        # Settling, from the ramp's end to the point after the last one outside the band
        after = np.flatnonzero(time >= ramp * (1 - STARTUP_EDGE))
        late = after[outside[after]]
        if late.size == 0:
            figures[f"settle_{label}_us"] = 0.0
        elif late[-1] + 1 < time.size:
            figures[f"settle_{label}_us"] = 1e6 * (time[late[-1] + 1] - ramp)
        else:
            notes.append(f"{label} ramp: the loop current is outside the band at the record's end")
    say("final_mv", 1000 * final)
    for name, value in figures.items():
        say(name, value)
    say("late_points", max(figures[f"late_points_{label}"] for label in STARTUP_RAMPS))
    for note in notes:
        print(note)


def complex_response(name):
    """Frequency, real and imaginary parts of `wrdata FILE v(node)` after .ac."""
    table = measure.read_table(folder() / name, 3, min_rows=measure.MIN_CUTOFF_POINTS)
    return table[:, 0], table[:, 1], table[:, 2]


def q():
    """Gain at -90 degrees over DC at each setting, peaking at the highest cutoff, and the cutoffs."""
    # Measure every run before printing, so that a failed one leaves no figures
    figures = {}
    cutoffs = {}
    for setting in SETTINGS + ["top"]:
        freq, real, imag = complex_response(f"q_{setting}.txt")
        magnitude = np.hypot(real, imag)
        if setting == "top":
            figures["peak_top_db"] = measure.peaking_db(freq, magnitude)
        else:
            figures[f"q_{setting}"] = measure.quadrature_gain(freq, real, imag)
        cutoffs[f"fc_{setting}_hz"] = measure.cutoff_hz(freq, magnitude)
    for name, value in {**figures, **cutoffs}.items():
        say(name, value)


def port_capacitance(name):
    """Capacitance in pF at each port frequency from `wrdata FILE I/V` after .ac."""
    table = measure.read_table(folder() / name, 3, min_rows=len(PORT_FREQUENCIES))
    freq = table[:, 0]
    expected = np.array(list(PORT_FREQUENCIES.values()))
    if freq.shape != expected.shape or not np.allclose(freq, expected, rtol=1e-9):
        raise measure.MeasurementError(f"{name}: frequencies {freq.tolist()}, expected {expected.tolist()}")
    return 1e12 * table[:, 2] / (2 * math.pi * freq)


def ports():
    """Each port's capacitance at the highest code, each section's sum and its check in place."""
    output = port_capacitance("ports_output.txt")
    parts = {"out": output, "in2": port_capacitance("ports_input.txt"),
             "bank1": port_capacitance("ports_bank_middle.txt"), "bank2": port_capacitance("ports_bank_output.txt")}
    parts["section1"] = parts["bank1"] + output + parts["in2"] + PORT_WIRE_PF
    parts["section2"] = parts["bank2"] + output + PORT_ADC_PF + PORT_WIRE_PF
    parts["v1"] = port_capacitance("ports_place_middle.txt")
    parts["vout"] = port_capacitance("ports_place_output.txt")

    # Each sum against the same load measured on artle2_core
    for section, node in (("section1", "v1"), ("section2", "vout")):
        for index, label in enumerate(PORT_FREQUENCIES):
            total, placed = parts[section][index], parts[node][index]
            if abs(total / placed - 1) > PORT_PLACE_TOLERANCE:
                raise measure.MeasurementError(f"{section} sums to {total:.4f} pF at {label} but {node} carries "
                                               f"{placed:.4f} pF in place, more than "
                                               f"{100 * PORT_PLACE_TOLERANCE:g} % apart")
    for name, values in parts.items():
        for index, label in enumerate(PORT_FREQUENCIES):
            say(f"c_{name}_{label}_pf", values[index])


def bank_sweep():
    """Each loop's margin and the cascade's cutoff at the highest code for each pair of bank sides."""
    # Measure every pair before printing, so that a failed one leaves no figures
    figures = {}
    for pair, sides in enumerate(BANK_SIDES, start=1):
        middle, output, margin1, margin2 = numbers(f"bank_sweep_margins_{pair}.txt", 4)
        if not np.allclose((middle, output), sides):
            raise measure.MeasurementError(f"pair {pair} ran at {middle:g} and {output:g} um, "
                                           f"expected {sides[0]:g} and {sides[1]:g}")
        label = "_".join(f"{side:g}".replace(".", "p") for side in sides)
        figures[f"pm1_{label}_deg"] = margin1
        figures[f"pm2_{label}_deg"] = margin2
        figures[f"fc_{label}_hz"] = cutoff(f"bank_sweep_{pair}.txt")
    for name, value in figures.items():
        say(name, value)


BENCHES = {"headroom": headroom, "reach": reach, "gain": gain, "offset": offset, "noise": noise, "thd": thd,
           "power": power, "function": function, "rectified": rectified, "stability": stability,
           "psrr": psrr, "step": step, "spread": spread,
           "spread_temperature": spread_temperature, "startup": startup, "q": q,
           "ports": ports, "bank_sweep": bank_sweep}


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
