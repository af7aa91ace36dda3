"""ARTLE model coefficients from block runs."""

import math
import pathlib
import re

import numpy as np
from scipy.optimize import least_squares

from artle import blocks

ROOT = pathlib.Path(__file__).resolve().parent.parent
DACS = ROOT / "tools" / "make_dacs.py"
TOP = ROOT / "spice" / "artle.spice"
MODEL = ROOT / "model" / "artle.va"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Fit limits, each the largest residual that still leaves the model within its 5 % budget
DAC_RESIDUAL_V = 100e-6
TRANSCONDUCTANCE_RESIDUAL = 0.015
ROLLOFF_BAND = 6.0
FIT_EVALUATIONS = 5000
REFERENCE_LOAD_F = 7e-12
CAPACITANCE_AT_HZ = 10.0
OUTPUT_CAPACITANCE_AT_HZ = 100.0
NOISE_BAND_HZ = (1e-2, 1e3)
KNEE_BASELINE_V = 0.3
KNEE_BAND = (0.02, 0.9)
KNEE_POINTS_MIN = 3


class FitError(RuntimeError):
    """A fit that failed or left a residual above its limit."""


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def design_offsets():
    """The fine string's design offsets below vt1, in volts, for codes 0 to 31."""
    text = DACS.read_text()
    match = re.search(r"FINE_OFFSETS_MV = (\[[^\]]*\])", text)
    if not match:
        raise FitError(f"{DACS} has no FINE_OFFSETS_MV")
    offsets = [float(value) for value in re.findall(r"[-+0-9.e]+", match.group(1))]
    if len(offsets) != blocks.FINE_CODES - 1:
        raise FitError(f"FINE_OFFSETS_MV has {len(offsets)} values, expected {blocks.FINE_CODES - 1}")
    return np.array([1e-3 * value for value in reversed(offsets)] + [0.0])


def wire_capacitance(top=TOP):
    """The top level's wire load on vout."""
    found = re.findall(r"^C\w+\s+vout\s+vss\s+(\S+)", pathlib.Path(top).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise FitError(f"{top}: expected one wire capacitor on vout, found {len(found)}")
    value = found[0].lower()
    scale = {"f": 1e-15, "p": 1e-12}.get(value[-1])
    if scale is None:
        raise FitError(f"{top}: wire capacitor {value} is not in f or p")
    return float(value[:-1]) * scale


def linear(codes, volts, name):
    slope, start = np.polyfit(codes, volts, 1)
    residual = float(np.abs(start + slope * codes - volts).max())
    if residual > DAC_RESIDUAL_V:
        raise FitError(f"{name} is {residual * 1e6:.1f} uV off a straight line, limit {DAC_RESIDUAL_V * 1e6:.0f} uV")
    return float(start), float(slope), residual


def fit_dacs(coarse, fine):
    codes = np.arange(blocks.COARSE_CODES)
    keep_top, keep_step, keep_residual = linear(codes, coarse["keep_v"], "vkeep")
    dump_bottom, dump_step, dump_residual = linear(codes, coarse["dump_v"], "vdump")
    vt1 = float(np.mean(fine["vt1_v"]))
    offsets = design_offsets()
    below = vt1 - fine["vt2_v"]
    scale = float(np.dot(offsets, below) / np.dot(offsets, offsets))
    fine_residual = float(np.abs(scale * offsets - below).max())
    if fine_residual > DAC_RESIDUAL_V:
        raise FitError(f"vt2 is {fine_residual * 1e6:.1f} uV off the scaled design offsets")
    # The string hangs from vdd, so the cards give each output's drop below vdd at code 0
    vdd = coarse["vdd_v"]
    return ({"keep_drop": vdd - keep_top, "keep_step": -keep_step, "dump_drop": vdd - dump_bottom,
             "dump_step": dump_step,
             "vt1": vt1, "fine_scale": scale},
            {"keep_residual_v": keep_residual, "dump_residual_v": dump_residual, "fine_residual_v": fine_residual})


def capacitance(freq, admittance, at_hz):
    index = int(np.argmin(np.abs(np.log(freq / at_hz))))
    return float(admittance[index].imag / (2 * math.pi * freq[index]))


def share(vgc, v0, slope, ut):
    return 1.0 / (1.0 + np.exp((2.0 * vgc - v0) / (slope * ut)))


def log_copy(below, c1, c2, c3):
    return -(c1 * below + c2 * below ** 2 + c3 * below ** 3)


def switch(value, knee, power):
    ratio = np.power(value / knee, power)
    return ratio / (1.0 + ratio)


LOW_FREQUENCY_NAMES = ("log_gm0", "share_v0", "share_slope", "copy1", "copy2", "copy3",
                       "share_squeeze", "share_knee", "share_power",
                       "copy_squeeze", "copy_knee", "copy_power", "copy_exponent")


def log_transconductance(p, vgc, below, ut):
    """ln G of the model: share, copy, and the two squeeze terms that set in at high kept share."""
    (log_gm, v0, slope, c1, c2, c3, share_squeeze, share_knee, share_power,
     copy_squeeze, copy_knee, copy_power, copy_exponent) = p
    s = share(vgc, v0, slope, ut)
    log_a = log_copy(below, c1, c2, c3)
    ratio = np.power(s / share_knee, share_power)
    return (log_gm + np.log(s) + log_a - share_squeeze * np.log1p(ratio)
            + copy_squeeze * switch(s, copy_knee, copy_power) * np.power(np.maximum(-log_a, 0.0), copy_exponent))


def log_copy_effective(p, vgc, below, ut):
    """ln of the copy factor with its squeeze, the part of ln G that the fine code moves."""
    return log_transconductance(p, vgc, below, ut) - log_transconductance(p, vgc, 0.0 * below, ut)


START = [-9.8, -0.05, 1.2, 1.0, 20.0, 30.0, 1.5, 0.006, 0.52, 0.25, 0.003, 0.56, 1.19]
LOWER = [-30, -0.3, 0.5, -50, -500, -5000, 0.0, 1e-6, 0.2, 0.0, 1e-6, 0.2, 0.5]
UPPER = [0, 0.3, 3.0, 50, 500, 5000, 5.0, 10.0, 3.0, 3.0, 10.0, 3.0, 2.5]


def point_codes(name):
    match = re.fullmatch(r"c(\d\d)_f(\d\d)", name)
    if not match:
        raise FitError(f"point name {name!r} is not cNN_fNN")
    return int(match.group(1)), int(match.group(2))


def fit_transconductance(data, dacs, ut):
    """Low-frequency transconductance over share and copy, in three stages for a safe start."""
    names = list(data["transconductance"])
    keep, dump = data["coarse"]["keep_v"], data["coarse"]["dump_v"]
    below_table = dacs["vt1"] - data["fine"]["vt2_v"]
    coarse_codes = np.array([point_codes(n)[0] for n in names])
    fine_codes = np.array([point_codes(n)[1] for n in names])
    vgc = (keep[coarse_codes] - dump[coarse_codes]) / 2
    below = below_table[fine_codes]
    measured = np.array([data["transconductance"][n]["y"][0].real for n in names])
    if np.any(measured <= 0):
        raise FitError("a low-frequency transconductance is not positive")
    log_g = np.log(measured)
    # The share squeeze puts gm0 near e^4.7 times the largest measured transconductance
    p = np.array(START, dtype=float)
    p[0] = log_g.max() + 4.7

    # Share at fine 31, where the copy terms vanish
    top = fine_codes == blocks.FINE_CODES - 1
    share_terms = [0, 1, 2, 6, 7, 8]

    def staged(indices, mask):
        def error(values):
            trial = p.copy()
            trial[indices] = values
            return log_transconductance(trial, vgc[mask], below[mask], ut) - log_g[mask]
        solution = least_squares(error, p[indices], bounds=(np.array(LOWER)[indices], np.array(UPPER)[indices]),
                                 x_scale="jac", max_nfev=FIT_EVALUATIONS)
        p[indices] = solution.x
        return solution

    staged(share_terms, top)

    # Copy curve at coarse 0, where the squeeze is smallest
    staged([3, 4, 5], coarse_codes == 0)

    # Every term on every point
    solution = staged(list(range(len(p))), np.ones(len(names), dtype=bool))
    residual = float(np.abs(solution.fun).max())
    # The residual is the test: a search that ran out of evaluations below the limit is a fit
    if solution.status < 0 or residual > TRANSCONDUCTANCE_RESIDUAL:
        raise FitError(f"transconductance fit leaves {100 * residual:.2f} % (limit "
                       f"{100 * TRANSCONDUCTANCE_RESIDUAL:.1f} %): {solution.message}")
    coefficients = dict(zip(LOW_FREQUENCY_NAMES, map(float, p)))
    coefficients["gm0"] = math.exp(coefficients.pop("log_gm0"))
    return (coefficients, {"transconductance_residual": residual, "transconductance_points": len(names)},
            dict(zip(names, zip(vgc, below, measured))))


def low_frequency_vector(coefficients):
    values = dict(coefficients)
    values["log_gm0"] = math.log(values["gm0"])
    return [values[name] for name in LOW_FREQUENCY_NAMES]


def kept_and_ratio(coefficients, vgc, below, ut):
    """Kept current relative to the top code at fine 31, and the mirrors' current ratio."""
    p = low_frequency_vector(coefficients)
    top_vgc = (coefficients["dump_drop"] - coefficients["keep_drop"]
               - (blocks.COARSE_CODES - 1) * (coefficients["keep_step"] + coefficients["dump_step"])) / 2
    log_a = log_copy_effective(p, vgc, below, ut)
    ratio = np.exp(0.5 * log_a)
    log_g = log_transconductance(p, vgc, below, ut)
    log_top = log_transconductance(p, np.array(top_vgc), np.array(0.0), ut)
    return np.exp(log_g - log_top) / ratio, ratio


def rolloff(p, kept, ratio, freq):
    """Short-circuit transconductance over its low-frequency value, as the model writes it."""
    log_nmos, log_pmos, log_keep, log_sink = p
    s = 1j * freq
    common = 1.0 / ((1 + s / 10 ** log_nmos) * (1 + s / (10 ** log_pmos * ratio)) * (1 + s / (10 ** log_keep * kept)))
    return common * (0.5 + 0.5 / (1 + s / (10 ** log_sink * kept)))


def fit_rolloff(data, coefficients, points, ut):
    cases = []
    for name, (vgc, below, measured) in points.items():
        record = data["transconductance"][name]
        if not record["wide"]:
            continue
        freq, y = record["freq"], record["y"]
        band = freq <= ROLLOFF_BAND * measured / (2 * math.pi * REFERENCE_LOAD_F)
        kept, ratio = kept_and_ratio(coefficients, np.array(vgc), np.array(below), ut)
        cases.append((freq[band], y[band] / y[0].real, float(kept), float(ratio)))

    def error(p):
        parts = []
        for freq, target, kept, ratio in cases:
            difference = np.log(rolloff(p, kept, ratio, freq) / target)
            parts += [difference.real, difference.imag]
        return np.concatenate(parts)

    solution = least_squares(error, [5.0, 5.0, 5.0, 5.0], bounds=([2, 2, 2, 2], [9, 9, 9, 9]))
    if not solution.success:
        raise FitError(f"roll-off fit failed: {solution.message}")
    log_nmos, log_pmos, log_keep, log_sink = solution.x
    return ({"pole_nmos": 10 ** log_nmos, "pole_pmos": 10 ** log_pmos, "pole_keep": 10 ** log_keep,
             "pole_sink": 10 ** log_sink},
            {"rolloff_residual": float(np.abs(solution.fun).max())})


def fit_output(data, coefficients, points, ut):
    """Output conductance against kept current, and the output capacitance."""
    kept, conductance, capacitances = [], [], []
    for name, record in data["output"].items():
        vgc, below, _ = points[name]
        kept.append(float(kept_and_ratio(coefficients, np.array(vgc), np.array(below), ut)[0]))
        conductance.append(record["out"][0].real)
        capacitances.append(capacitance(record["freq"], record["out"], OUTPUT_CAPACITANCE_AT_HZ))
    kept, conductance = np.array(kept), np.array(conductance)
    if np.any(conductance <= 0):
        raise FitError("an output conductance is not positive")
    power, log_scale = np.polyfit(np.log(kept), np.log(conductance), 1)
    return ({"gout_top": float(math.exp(log_scale)), "gout_power": float(power),
             "cout": float(np.mean(capacitances))},
            {"gout_residual": float(np.abs(log_scale + power * np.log(kept) - np.log(conductance)).max())})


def fit_offset(data, points):
    """Output current at zero input as an input offset times the transconductance plus a leakage."""
    measured = np.array([points[n][2] for n in points])
    current = np.array([data["transconductance"][n]["offset_a"] for n in points])
    matrix = np.vstack([measured, np.ones_like(measured)]).T / measured[:, None]
    (vos, leak), *_ = np.linalg.lstsq(matrix, current / measured, rcond=None)
    return {"vos": float(-vos), "ileak": float(leak)}


def pair_output(vd, pair_v, degeneration_v):
    """Normalized output x of the degenerated pair, from x = tanh((vd - degeneration_v x) / pair_v) by bisection."""
    low = -np.ones_like(vd)
    high = np.ones_like(vd)
    for _ in range(60):
        middle = 0.5 * (low + high)
        above = middle > np.tanh((vd - degeneration_v * middle) / pair_v)
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def fit_sweep(data, points, offset):
    """Pair slope and degeneration voltage from the differential sweep."""
    vd, current = data["sweep"]
    name = f"c{blocks.SWEEP_POINT[0]:02d}_f{blocks.SWEEP_POINT[1]:02d}"
    transconductance = points[name][2]
    current = current - offset["ileak"]

    def model(p):
        scale, pair_v, degeneration_v = p
        return scale * (pair_v + degeneration_v) * pair_output(vd - offset["vos"], pair_v, degeneration_v)

    peak = float(np.abs(current).max())
    solution = least_squares(lambda p: (model(p) - current) / peak, [transconductance, 0.07, 0.12],
                             bounds=([0.5 * transconductance, 0.01, 0.0], [2 * transconductance, 0.5, 1.0]),
                             x_scale="jac")
    if not solution.success:
        raise FitError(f"sweep fit failed: {solution.message}")
    scale, pair_v, degeneration_v = solution.x
    return ({"pair_v": float(pair_v), "degeneration_v": float(degeneration_v)},
            {"sweep_residual": float(np.abs(solution.fun).max()),
             "sweep_transconductance_ratio": float(scale / transconductance)})


def knee(level, current, full_scale):
    """Knee and width of the sink's deficit 1 / (1 + exp((level - knee) / width)) from an output sweep.

    The deficit is the current that the sink fails to take, over half the pair's full-scale
    current, after the straight line of the output conductance (fitted from KNEE_BASELINE_V up)
    is taken off.
    """
    level, current = np.asarray(level, dtype=float), np.asarray(current, dtype=float)
    if level.shape != current.shape or level.size < 2 or not np.all(np.isfinite(current)):
        raise FitError("output sweep is empty, uneven or not finite")
    if not full_scale > 0:
        raise FitError(f"full-scale current {full_scale:g} A is not positive")
    upper = level >= KNEE_BASELINE_V
    if upper.sum() < 2:
        raise FitError(f"output sweep holds fewer than 2 points from {KNEE_BASELINE_V:g} V up")
    slope, start = np.polyfit(level[upper], current[upper], 1)
    deficit = 2.0 * (current - start - slope * level) / full_scale
    band = (deficit > KNEE_BAND[0]) & (deficit < KNEE_BAND[1])
    if band.sum() < KNEE_POINTS_MIN:
        raise FitError(f"output sweep holds {band.sum()} points with a sink deficit between {KNEE_BAND[0]:g} and "
                       f"{KNEE_BAND[1]:g}, at least {KNEE_POINTS_MIN} are needed")
    inverse, offset = np.polyfit(level[band], np.log(1.0 / deficit[band] - 1.0), 1)
    if inverse <= 0:
        raise FitError("the sink deficit does not fall as the output rises")
    width = 1.0 / inverse
    fitted = 1.0 / (1.0 + np.exp(inverse * level[band] + offset))
    return float(-offset * width), float(width), float(np.abs(fitted - deficit[band]).max())


def fit_levels(data, coefficients, points, ut):
    """Sink knee against the kept current, and ln G against the common mode."""
    levels = data["levels"]
    kept, knees, widths, residuals = [], [], [], []
    for name, (level, current) in levels["output"].items():
        vgc, below, measured = points[name]
        full_scale = measured * (coefficients["pair_v"] + coefficients["degeneration_v"])
        place, width, residual = knee(level, current, full_scale)
        kept.append(float(kept_and_ratio(coefficients, np.array(vgc), np.array(below), ut)[0]))
        knees.append(place)
        widths.append(width)
        residuals.append(residual)
    if len(set(kept)) < 2:
        raise FitError(f"the sink knee needs output sweeps at two kept currents or more, got {len(set(kept))}")
    knee_top, knee_bottom = np.polyfit(kept, knees, 1)

    # Common mode as a quadratic in ln G about the output's reference level
    offset = levels["common_v"] - blocks.OUTPUT_V
    values = np.asarray(levels["common_y"], dtype=float)
    if np.any(values <= 0):
        raise FitError("a common-mode transconductance is not positive")
    reference = np.flatnonzero(np.isclose(offset, 0.0))
    if reference.size != 1:
        raise FitError(f"the common-mode levels must hold {blocks.OUTPUT_V:g} V once")
    log_ratio = np.log(values / values[reference[0]])
    (slope, curve), *_ = np.linalg.lstsq(np.vstack([offset, offset ** 2]).T, log_ratio, rcond=None)
    return ({"sink_knee": float(knee_bottom), "sink_knee_top": float(knee_top), "sink_width": float(np.mean(widths)),
             "common_slope": float(slope), "common_curve": float(curve)},
            {"knee_residual": max(residuals), "knee_width_spread_v": float(np.ptp(widths)),
             "common_residual": float(np.abs(slope * offset + curve * offset ** 2 - log_ratio).max())})


def fit_noise(data):
    freq, density = data["noise"]
    band = (freq >= NOISE_BAND_HZ[0]) & (freq <= NOISE_BAND_HZ[1])
    power = density[band] ** 2
    matrix = np.vstack([np.ones(band.sum()), 1.0 / freq[band]]).T / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(band.sum()), rcond=None)
    if white <= 0 or flicker <= 0:
        raise FitError(f"noise fit gave white {white:g} and flicker {flicker:g} V^2/Hz")
    fitted = np.sqrt(white + flicker / freq[band])
    return ({"noise_white": float(white), "noise_flicker": float(flicker)},
            {"noise_residual": float(np.abs(fitted / density[band] - 1).max())})


def fit_supply(data, coefficients, ut):
    """Supply current against the mirrors' current ratio, plus the coarse string."""
    below = coefficients["vt1"] - data["fine"]["vt2_v"]
    ratios, currents = [], []
    for code in range(blocks.FINE_CODES):
        name = f"c00_f{code:02d}"
        if name in data["transconductance"]:
            vgc = (data["coarse"]["keep_v"][0] - data["coarse"]["dump_v"][0]) / 2
            ratios.append(float(kept_and_ratio(coefficients, np.array(vgc), np.array(below[code]), ut)[1]))
            currents.append(data["transconductance"][name]["supply_a"])
    slope, start = np.polyfit(ratios, currents, 1)
    return {"isupply": float(start + data["coarse"]["supply_a"]), "isupply_ratio": float(slope)}


def fit_cutoff(data, corner_celsius):
    """The coefficients that set the model's cutoff, from the runs of blocks.collect_cutoff."""
    ut = thermal_voltage(corner_celsius)
    coefficients, report = {}, {}
    part, residual = fit_dacs(data["coarse"], data["fine"])
    coefficients.update(part)
    report.update(residual)
    part, residual, points = fit_transconductance(data, coefficients, ut)
    coefficients.update(part)
    report.update(residual)
    part, residual = fit_rolloff(data, coefficients, points, ut)
    coefficients.update(part)
    report.update(residual)
    part, residual = fit_output(data, coefficients, points, ut)
    coefficients.update(part)
    report.update(residual)
    coefficients["cbank5"] = capacitance(*data["bank"][0], CAPACITANCE_AT_HZ)
    coefficients["cbank50"] = capacitance(*data["bank"][1], CAPACITANCE_AT_HZ)
    coefficients["cwire"] = wire_capacitance()
    return coefficients, report, points


def fit(data, corner_celsius, vdd):
    """Every model coefficient from one corner's block runs, and the fit's residuals."""
    ut = thermal_voltage(corner_celsius)
    coefficients, report, points = fit_cutoff(data, corner_celsius)
    coefficients.update(fit_offset(data, points))
    part, residual = fit_sweep(data, points, coefficients)
    coefficients.update(part)
    report.update(residual)
    part, residual = fit_levels(data, coefficients, points, ut)
    coefficients.update(part)
    report.update(residual)
    part, residual = fit_noise(data)
    coefficients.update(part)
    report.update(residual)
    coefficients.update(fit_supply(data, coefficients, ut))
    coefficients["vsg_ref"] = float(vdd - data["fine"]["ibias_v"])
    return coefficients, report


def model_parameters(source=MODEL):
    """Names of the parameters that the Verilog-A model declares."""
    return set(re.findall(r"^\s*parameter real (\w+)", pathlib.Path(source).read_text(), re.MULTILINE))


def model_card(coefficients, name):
    """A .model line for the compiled model, one parameter a continuation line.

    ngspice ignores a parameter that the model lacks with only a warning, so a coefficient
    that the model does not declare is refused here.
    """
    if unknown := sorted(set(coefficients) - model_parameters()):
        raise FitError(f"the model declares no parameter {', '.join(unknown)}")
    lines = [f".model {name} artle"]
    for key in sorted(coefficients):
        lines.append(f"+ {key}={coefficients[key]:.9g}")
    return "\n".join(lines) + "\n"
