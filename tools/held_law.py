#!/usr/bin/env python3
"""ARTLE held coarse string diagnostics."""

import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import pathlib
import subprocess
import sys
import time
import types

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from artle import blocks, fit, results, settings, spice  # noqa: E402

# The string these runs studied ran from vdd to vss; its generator is read from that commit
STUDIED_COMMIT = "3e32df7"


def studied_generator():
    """tools/make_dacs.py as it stood at STUDIED_COMMIT, loaded as a module."""
    try:
        text = subprocess.run(["git", "show", f"{STUDIED_COMMIT}:tools/make_dacs.py"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot read tools/make_dacs.py at commit {STUDIED_COMMIT} ({error})") from error
    module = types.ModuleType("studied_make_dacs")
    module.__file__ = str(ROOT / "tools" / "make_dacs.py")
    exec(compile(text, f"{STUDIED_COMMIT}:tools/make_dacs.py", "exec"), module.__dict__)
    return module


make_dacs = studied_generator()

SHARE_CONFIG = "benches/held_share.toml"
SPREAD_CONFIG = "benches/held_spread.toml"
BUILD = ROOT / "build" / "heldlaw"
RECORDS = ROOT / "runs" / "held"
SHARE_JSON = "held_share.json"

# Conditions
TEMPERATURES = (0, 27, 70)
REFERENCE_CELSIUS = 27.0
REFERENCE_VDD = 1.8
KELVIN = 273.15
EXTRA_CODES = (0, 21, 42, 63)
SHARE_NAMES = ("share_v0", "share_slope", "share_squeeze", "share_knee", "share_power", "gm0")
HELD_NAMES = ("gm0", "share_v0", "share_slope")
HELD_MARGIN_V = 0.02

# OTA sweeps at fine 31 about the string's design common level
DENSE_VGC = (-0.100, 0.220, 0.0025)
COMMON_LEVELS = (0.40, 0.50, 0.60, 0.70, 0.75)

# Law search
LAW_FRACTIONS = np.round(np.arange(0.0, 1.501, 0.01), 2)
PIVOT_CENTRES_V = np.round(np.arange(-0.050, 0.2001, 0.001), 3)

# Spread runs
SPREAD_FIGURES = ("spread_vdd_pct", "spread_temp_pct")
SPREAD_CONDITIONS = ("nominal", "1.7v", "1.9v", "0c", "70c")
SPREAD_ENDS = ("1p7v", "1p9v", "0c", "70c")
LAWS = ("flat", "ptat", "blend", "pivot")
TAP_MATCH_V = 10e-6
SIGNOFF_TIMEOUT_S = 3600


class HeldError(RuntimeError):
    """A diagnostic run that failed or left a figure that cannot be read."""


def say(text):
    print(f"[held] {text}", flush=True)


def kelvin(celsius):
    return celsius + KELVIN


def ptat_ratio(celsius):
    return kelvin(celsius) / kelvin(REFERENCE_CELSIUS)


# Step laws

def law_vgc(law, vgc27, celsius, fraction=None, centre=None, v0=None):
    """Vgc at celsius under a step law, from the code's Vgc at the reference temperature.

    blend: the step moves by fraction of a PTAT step's move. pivot: the same about a Vgc of
    centre instead of zero. centre: a PTAT step about half of share_v0(T), v0 mapping celsius to it.
    """
    ratio = ptat_ratio(celsius)
    if law == "flat":
        return vgc27
    if law == "ptat":
        return vgc27 * ratio
    if law in ("blend", "pivot"):
        if fraction is None or (law == "pivot" and centre is None):
            raise HeldError(f"a {law} law needs its PTAT fraction{' and centre' if law == 'pivot' else ''}")
        pivot = centre if law == "pivot" else 0.0
        return pivot + (vgc27 - pivot) * (1 + fraction * (ratio - 1))
    if law == "centre":
        if v0 is None:
            raise HeldError("a moving centre needs share_v0 against temperature")
        return v0[celsius] / 2 + (vgc27 - v0[REFERENCE_CELSIUS] / 2) * ratio
    raise HeldError(f"unknown law {law!r}")


def pivot_offset(fraction, centre, celsius):
    """The Vgc offset that turns a blend step into a pivot about centre."""
    return -fraction * centre * (ptat_ratio(celsius) - 1)


def worst(errors):
    """The entry of largest magnitude, as (key, value)."""
    if not errors:
        raise HeldError("no errors to judge")
    key = max(errors, key=lambda item: abs(errors[item]))
    return key, errors[key]


# Measured share

class Curve:
    """Transconductance against Vgc from a dense sweep at one temperature, falling with Vgc.

    The share is G over G at the sweep's lowest Vgc, where the whole current is kept.
    """

    def __init__(self, vgc, conductance):
        vgc = np.asarray(vgc, dtype=float)
        conductance = np.asarray(conductance, dtype=float)
        if vgc.ndim != 1 or vgc.shape != conductance.shape or vgc.size < 3:
            raise HeldError("a sweep needs at least three points of Vgc and G of equal length")
        if not np.all(np.isfinite(conductance)) or np.any(conductance <= 0):
            raise HeldError("a sweep holds a transconductance that is not positive")
        if np.any(np.diff(vgc) <= 0):
            raise HeldError("a sweep's Vgc does not rise")
        self.vgc = vgc
        self.log_g = np.log(conductance)
        if np.any(np.diff(self.log_g) >= 0):
            index = int(np.flatnonzero(np.diff(self.log_g) >= 0)[0])
            raise HeldError(f"G does not fall with Vgc at {1e3 * vgc[index]:.1f} mV")
        self.full = float(conductance[0])

    def at(self, vgc):
        vgc = np.asarray(vgc, dtype=float)
        if np.any(vgc < self.vgc[0]) or np.any(vgc > self.vgc[-1]):
            raise HeldError(f"Vgc of {1e3 * np.min(vgc):.1f} to {1e3 * np.max(vgc):.1f} mV leaves the sweep")
        return np.exp(np.interp(vgc, self.vgc, self.log_g))

    def share(self, vgc):
        return self.at(vgc) / self.full

    def hold(self, share):
        """The Vgc that gives this share, or None outside the sweep."""
        value = math.log(share * self.full)
        if not self.log_g[-1] <= value <= self.log_g[0]:
            return None
        return float(np.interp(value, self.log_g[::-1], self.vgc[::-1]))


def share_errors(curves, vgc27, law, **terms):
    """Measured share (%) at each code and end temperature under a law, against the code's 27 C share."""
    codes = list(vgc27)
    values = np.array([vgc27[code] for code in codes])
    target = curves[REFERENCE_CELSIUS].share(values)
    errors = {}
    for celsius, curve in curves.items():
        if celsius == REFERENCE_CELSIUS:
            continue
        shares = curve.share(law_vgc(law, values, celsius, **terms))
        for code, value in zip(codes, 100 * (shares / target - 1)):
            errors[(code, celsius)] = float(value)
    return errors


def best_law(curves, vgc27, law, fractions=LAW_FRACTIONS, centres=PIVOT_CENTRES_V):
    """The terms of a blend or pivot with the smallest worst share error, by a grid search.

    Terms whose steps leave a sweep are skipped.
    """
    if law == "blend":
        grid = [{"fraction": float(fraction)} for fraction in fractions]
    elif law == "pivot":
        grid = [{"fraction": float(fraction), "centre": float(centre)} for fraction in fractions for centre in centres]
    else:
        raise HeldError(f"no terms to search for a {law} law")
    best = None
    for terms in grid:
        try:
            value = abs(worst(share_errors(curves, vgc27, law, **terms))[1])
        except HeldError:
            continue
        if best is None or value < best[1]:
            best = (terms, value)
    if best is None:
        raise HeldError(f"every {law} law of the search leaves a sweep")
    return best


# Model fit terms

def share_factor(coefficients, vgc, celsius):
    """The fitted share with its squeeze, ln G less ln gm0 at the top fine code."""
    p = fit.low_frequency_vector(coefficients)
    vgc = np.asarray(vgc, dtype=float)
    log_g = fit.log_transconductance(p, vgc, np.zeros_like(vgc), fit.thermal_voltage(celsius))
    return np.exp(log_g - math.log(coefficients["gm0"]))


def held_squeeze_fit(vgc, conductance, celsius, reference):
    """gm0, share_v0 and share_slope from a sweep at fine 31, the squeeze terms held at reference's.

    Returns the coefficients and the worst error of the fit in ln G.
    """
    vgc = np.asarray(vgc, dtype=float)
    log_g = np.log(np.asarray(conductance, dtype=float))
    ut = fit.thermal_voltage(celsius)
    base = dict(reference)

    def error(values):
        trial = dict(base, gm0=math.exp(values[0]), share_v0=values[1], share_slope=values[2])
        p = fit.low_frequency_vector(trial)
        return fit.log_transconductance(p, vgc, np.zeros_like(vgc), ut) - log_g

    start = [math.log(reference["gm0"]), reference["share_v0"], reference["share_slope"]]
    solution = least_squares(error, start, bounds=([-30, -0.3, 0.5], [0, 0.3, 3.0]), x_scale="jac",
                             max_nfev=fit.FIT_EVALUATIONS)
    if solution.status < 0:
        raise HeldError(f"held-squeeze fit at {celsius:g} C failed: {solution.message}")
    log_gm0, v0, slope = solution.x
    return dict(base, gm0=math.exp(log_gm0), share_v0=float(v0), share_slope=float(slope)), \
        float(np.abs(solution.fun).max())


# Share bench, run by signoff at one temperature

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise HeldError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def dense_points(vt2, common):
    start, stop, step = DENSE_VGC
    count = int(round((stop - start) / step)) + 1
    grid = start + step * np.arange(count)
    points = {f"d{index:03d}": ((common + vgc, common - vgc, vt2), False) for index, vgc in enumerate(grid)}
    return grid, points


def common_points(vgc_codes, codes, vt2):
    points = {}
    for code in codes:
        for index, level in enumerate(COMMON_LEVELS):
            vgc = vgc_codes[code]
            points[f"m{code:02d}_{index}"] = ((level + vgc, level - vgc, vt2), False)
    return points


def share_bench():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    celsius, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    say(f"{env['SIGNOFF_CORNER']} at {celsius:g} C, {vdd:g} V: the model bench's cutoff runs and fit")

    # Model bench runs and fit
    data = blocks.collect_cutoff(header, netlist, folder / "blocks", vdd)
    coefficients, report, _ = fit.fit_cutoff(data, celsius)
    for name in SHARE_NAMES:
        print(f"{name} = {coefficients[name]:.6g}", flush=True)
    print(f"transconductance_residual_pct = {100 * report['transconductance_residual']:.4g}", flush=True)

    # Dense sweep and common levels at fine 31
    keep, dump = data["coarse"]["keep_v"], data["coarse"]["dump_v"]
    vgc_codes = (keep - dump) / 2
    common = vdd * make_dacs.COARSE_CENTER_FRACTION
    vt2 = float(data["fine"]["vt2_v"][blocks.FINE_CODES - 1])
    grid, dense = dense_points(vt2, common)
    codes = sorted(code for code, _, _ in settings.read_settings().values())
    mixed = common_points(vgc_codes, codes, vt2)
    say(f"OTA alone, {len(dense)} points of Vgc at {common:.3f} V common level and {len(mixed)} common levels")
    found = blocks.ota_transconductance(header, netlist, folder / "sweeps", {**dense, **mixed},
                                        data["coarse"]["casp_v"])
    conductance = [float(found[name]["y"][0].real) for name in dense]
    # A sweep that does not fall with Vgc fails here rather than in the law analysis
    Curve(grid, conductance)

    # Record for the law analysis
    record = {"celsius": celsius, "vdd": vdd, "coefficients": coefficients, "residuals": report,
              "vgc_codes": [float(value) for value in vgc_codes],
              "common_design_v": common, "common_dac_v": float(np.mean((keep + dump) / 2)),
              "dense": {"vgc": [float(value) for value in grid], "g": conductance},
              "common_levels": list(COMMON_LEVELS),
              "common": {str(code): [float(found[f"m{code:02d}_{index}"]["y"][0].real)
                                     for index in range(len(COMMON_LEVELS))] for code in codes}}
    (folder / SHARE_JSON).write_text(json.dumps(record, indent=1))
    print(f"dense_points = {len(dense)}", flush=True)
    return 0


# signoff runs

def signoff_sim(config, bench, out, at=None, defines=(), workers=1, log=None):
    """One signoff sim at tt, its output kept in log; fails on a non-zero exit."""
    command = ["signoff", "sim", config, bench, "--corner", "tt", "-j", str(workers), "--out", str(out)]
    if at:
        command += ["--at", at]
    for define in defines:
        command += ["-D", define]
    say(" ".join(command))
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise HeldError(f"{' '.join(command)} ran past {SIGNOFF_TIMEOUT_S} s") from error
    seconds = time.monotonic() - start
    text = result.stdout + result.stderr
    if log:
        pathlib.Path(log).write_text(text)
    if result.returncode != 0:
        raise HeldError(f"{' '.join(command)} failed (exit {result.returncode}):\n{text[-2000:]}")
    return text, seconds, " ".join(command).replace(str(ROOT) + "/", "")


# Share analysis

def share_runs(workers, reuse=False):
    out = BUILD / "share"
    at = "temp=" + ",".join(str(celsius) for celsius in TEMPERATURES)
    run_file = BUILD / "share_run.json"
    if reuse:
        say(f"share runs reused from {out.relative_to(ROOT)}")
        try:
            run = json.loads(run_file.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise HeldError(f"{run_file}: no finished share runs to reuse ({error})") from error
    else:
        say(f"share runs at tt, {', '.join(f'{celsius} C' for celsius in TEMPERATURES)}, {workers} workers")
        run_file.unlink(missing_ok=True)
        _, seconds, command = signoff_sim(SHARE_CONFIG, "held_share", out, at=at, workers=workers,
                                          log=BUILD / "share.log")
        say(f"share runs took {seconds:.0f} s")
        run = {"seconds": seconds, "command": command, "workers": workers}
        run_file.write_text(json.dumps(run))
    records = {}
    for celsius in TEMPERATURES:
        path = out / "spec" / "held_share" / f"tt_temp_{float(celsius)}" / SHARE_JSON
        try:
            records[celsius] = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise HeldError(f"{path}: cannot be read ({error})") from error
        if abs(records[celsius]["celsius"] - celsius) > 1e-9:
            raise HeldError(f"{path} holds a run at {records[celsius]['celsius']} C, expected {celsius} C")
    return records, run


def code_header(codes, ends, width=11):
    return "".join(f"{f'{code} {celsius:g} C':>{width}}" for code in codes for celsius in ends)


def dense_window(record, span):
    """The dense sweep's Vgc and G inside a span of Vgc."""
    grid = np.array(record["dense"]["vgc"])
    inside = (grid >= span[0]) & (grid <= span[1])
    return grid[inside], np.array(record["dense"]["g"])[inside]


def term_rows(terms, names):
    """Rows of fitted terms by temperature, then share_slope times UT."""
    rows = [f"{name:<34}" + "".join(f"{terms[celsius][name]:>14.6g}" for celsius in terms) for name in names]
    rows.append(f"{'slope * UT (mV)':<34}" + "".join(
        f"{1e3 * terms[celsius]['share_slope'] * fit.thermal_voltage(celsius):>14.4f}" for celsius in terms))
    return rows


def law_table(records):
    """Every figure of the share record, as lines and a summary."""
    free = {float(celsius): record["coefficients"] for celsius, record in records.items()}
    curves = {float(celsius): Curve(record["dense"]["vgc"], record["dense"]["g"]) for celsius, record in records.items()}
    reference = records[int(REFERENCE_CELSIUS)]
    named = {code: name for name, (code, _, _) in settings.read_settings().items()}
    codes = sorted(set(named) | set(EXTRA_CODES))
    every = {code: value for code, value in enumerate(reference["vgc_codes"])}
    ends = [celsius for celsius in free if celsius != REFERENCE_CELSIUS]
    heading = f"{'term':<34}" + "".join(f"{f'{celsius:g} C':>14}" for celsius in free)
    lines = []

    # Free fits
    lines += ["Share terms at tt, 1.8 V, from the model bench's cutoff runs and fit (OTA core extracted)", "", heading]
    lines += term_rows(free, SHARE_NAMES)
    lines.append(f"{'fit residual, worst (%)':<34}" + "".join(
        f"{100 * records[int(celsius)]['residuals']['transconductance_residual']:>14.3f}" for celsius in free))
    span = (min(every.values()) - HELD_MARGIN_V, max(every.values()) + HELD_MARGIN_V)
    row = f"{'dense sweep against this fit (%)':<34}"
    for celsius in free:
        grid, measured = dense_window(records[int(celsius)], span)
        model = free[celsius]["gm0"] * share_factor(free[celsius], grid, celsius)
        error = 100 * (model / measured - 1)
        row += f"{error[np.argmax(np.abs(error))]:>+14.2f}"
    lines.append(row)
    lines.append(f"{'coarse DAC common level (V)':<34}" + "".join(
        f"{records[int(celsius)]['common_dac_v']:>14.5f}" for celsius in free))
    lines += ["", "The free fits trade gm0 against the squeeze terms from one temperature to the next, so",
              "share_v0 is also read from a second fit of each dense sweep with share_squeeze, share_knee and",
              f"share_power held at their {REFERENCE_CELSIUS:g} C values, over Vgc {1e3 * span[0]:.0f} to "
              f"{1e3 * span[1]:.0f} mV (the codes' span and {1e3 * HELD_MARGIN_V:.0f} mV).", ""]

    # Fits with the squeeze held
    fits, residuals = {}, {}
    for celsius in free:
        grid, measured = dense_window(records[int(celsius)], span)
        fits[celsius], residuals[celsius] = held_squeeze_fit(grid, measured, celsius, free[REFERENCE_CELSIUS])
    lines.append(heading.replace("term      ", "squeeze held"))
    lines += term_rows(fits, HELD_NAMES)
    lines.append(f"{'fit residual, worst (%)':<34}" + "".join(
        f"{100 * (math.exp(residuals[celsius]) - 1):>14.3f}" for celsius in fits))
    lines.append("")
    v0 = {celsius: fits[celsius]["share_v0"] for celsius in fits}

    # Measured share
    start, stop, step = DENSE_VGC
    lines += [f"Measured share: G at fine 31 from a sweep of Vgc over {1e3 * start:.0f} to {1e3 * stop:.0f} mV in "
              f"{1e3 * step:.1f} mV steps at a common level of {reference['common_design_v']:.2f} V,",
              f"over G at {1e3 * start:.0f} mV, where the whole current is kept.", "",
              f"{'G at ' + f'{1e3 * start:.0f} mV (uS)':<34}" + "".join(f"{1e6 * curves[celsius].full:>14.4f}"
                                                                     for celsius in curves), ""]

    # Hold table
    lines += ["Vgc (mV) that holds each code's 27 C measured share, against the flat and PTAT steps", "",
              f"{'code':<12}{'27 C':>9}" + "".join(f"{f'{celsius:g} C ' + label:>12}" for celsius in ends
                                                   for label in ("held", "flat", "PTAT"))
              + "".join(f"{f'PTAT part {celsius:g} C':>17}" for celsius in ends)]
    for code in codes:
        row = f"{f'{code} {named.get(code, str())}'.strip():<12}{1e3 * every[code]:>9.2f}"
        target = float(curves[REFERENCE_CELSIUS].share(every[code]))
        parts = []
        for celsius in ends:
            held = curves[celsius].hold(target)
            ptat = law_vgc("ptat", every[code], celsius)
            row += f"{(f'{1e3 * held:.2f}' if held is not None else 'outside'):>12}"
            row += f"{1e3 * every[code]:>12.2f}{1e3 * ptat:>12.2f}"
            moved = ptat - every[code]
            parts.append(f"{(held - every[code]) / moved:.2f}" if held is not None and abs(moved) > 1e-4 else "")
        lines.append(row + "".join(f"{part:>17}" for part in parts))
    lines += ["", "PTAT part: the held Vgc's move from 27 C over the PTAT step's move, 0 flat and 1 PTAT; left",
              "blank where the PTAT step moves less than 0.1 mV.", ""]

    # Laws
    blend, _ = best_law(curves, every, "blend")
    pivot, _ = best_law(curves, every, "pivot")
    laws = {"flat": {}, "ptat": {}, "blend": blend, "pivot": pivot, "centre": {"v0": v0}}
    pitch = (every[0] - every[len(every) - 1]) / (len(every) - 1)
    centre_code = (every[0] - pivot["centre"]) / pitch
    lines += ["Measured share (%) under each step law, against the code's 27 C share; worst over all 64 codes",
              f"blend: {blend['fraction']:.2f} of a PTAT step's move, the fraction with the smallest worst error",
              f"pivot: {pivot['fraction']:.2f} of a PTAT step's move about Vgc = {1e3 * pivot['centre']:.0f} mV "
              f"(near code {centre_code:.1f}) instead of 0, both searched together",
              "centre: a PTAT step about share_v0(T) / 2 of the fit with the squeeze held", "",
              f"{'law':<8}" + code_header(codes, ends) + f"{'worst':>9}{'at':>9}"]
    summary = {}
    for name, terms in laws.items():
        errors = share_errors(curves, every, name, **terms)
        (code, celsius), value = worst(errors)
        summary[name] = value
        lines.append(f"{name:<8}" + "".join(f"{errors[(code_, end)]:>+11.1f}" for code_ in codes for end in ends)
                     + f"{value:>+9.1f}{f'{code} {celsius:g} C':>9}")
    lines += ["", "The pivot is a blend step plus a Vgc offset of "
              + " and ".join(f"{1e3 * pivot_offset(pivot['fraction'], pivot['centre'], celsius):+.2f} mV at "
                             f"{celsius:g} C" for celsius in ends) + ".", ""]

    # Transconductance with the full current
    lines += ["G (%) under each law against 27 C at the same code: the share above times the drift of G at "
              f"{1e3 * start:.0f} mV", "", f"{'law':<8}" + code_header(codes, ends)]
    for name, terms in laws.items():
        row = f"{name:<8}"
        for code in codes:
            for celsius in ends:
                held = law_vgc(name, every[code], celsius, **terms)
                row += f"{100 * (float(curves[celsius].at(held)) / float(curves[REFERENCE_CELSIUS].at(every[code])) - 1):>+11.1f}"
        lines.append(row)
    lines.append("")

    # Common level
    levels = reference["common_levels"]
    lines += ["G (%) against the common level of vkeep and vdump, against 0.60 V, with the code's Vgc held", "",
              f"{'code':<8}{'C':>5}" + "".join(f"{f'{level:.2f} V':>10}" for level in levels)]
    for code in sorted(int(key) for key in reference["common"]):
        for celsius in free:
            values = np.array(records[int(celsius)]["common"][str(code)])
            base = values[levels.index(0.60)]
            lines.append(f"{code:<8}{celsius:>5g}" + "".join(f"{100 * (value / base - 1):>+10.2f}" for value in values))
    lines.append("")
    return lines, {"blend": blend, "pivot": pivot, "worst": summary, "v0": v0}


def write_record(path, first, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([first, *lines]) + "\n")
    say(f"wrote {path.relative_to(ROOT)}")


def law(workers, reuse=False):
    records, run = share_runs(workers, reuse)
    lines, summary = law_table(records)
    for line in lines:
        print(line)
    header = (f"# generated by tools/held_law.py law from {run['command']} (benches/held_share.toml, "
              f"diagnostic outside CI), {run['seconds']:.0f} s on {run['workers']} cores")
    write_record(RECORDS / "share_tt.txt", header, lines)
    (BUILD / "law.json").write_text(json.dumps({"blend": summary["blend"], "pivot": summary["pivot"],
                                                "worst": summary["worst"]}, indent=1))
    return summary


# Coarse DAC with a held string

def dac_operating_point(folder, netlist, name, echo):
    """Run .op of a coarse DAC alone at code 0, tt, 27 C and 1.8 V, echoing its taps 0, 61 and 122."""
    deck = [f"* ARTLE coarse DAC {name.replace('_', ' ')}",
            spice.header("tt", temp=REFERENCE_CELSIUS, vdd=REFERENCE_VDD),
            f".include {netlist}",
            ".option gmin=1e-15 abstol=1e-15 reltol=1e-6 vntol=1e-8 noopiter",
            "Vsupply vdd 0 {vdd}",
            *[f"Vb{bit} b{bit} 0 0" for bit in range(6)],
            "Xdac vdd 0 b0 b1 b2 b3 b4 b5 vkeep vdump vcasp artle_coarse_dac",
            ".control", "set num_threads=1", "set numdgt=15", "op",
            f"echo {echo} {' '.join(f'$&v(xdac.tap{index})' for index in (0, 61, 122))}",
            "quit", ".endc", ".end", ""]
    return spice.run("\n".join(deck), folder, name)


def string_current(folder):
    """Today's string current at tt, 27 C and 1.8 V, with its tap voltages."""
    log = dac_operating_point(folder, ROOT / "spice" / "artle_coarse_dac.spice", "string_current",
                              "held_string $&i(Vsupply)")
    table = blocks.values(log, "held_string", 4)
    current = -float(table[0, 0])
    if not 0.5e-6 < current < 2e-6:
        raise HeldError(f"today's string draws {current:g} A, not a 1 uA-class current")
    return current, table[0, 1:]


SINK = "Bsink tap0 vss I = {current:.9g} * (1 + {fraction:.4f} * ((temper + 273.15) / {reference:.6f} - 1))"


def pivot_expression(fraction, centre):
    """The pivot's Vgc offset as a line in temper, in volts."""
    slope = -fraction * centre / kelvin(REFERENCE_CELSIUS)
    return f"({slope:.9g} * (temper - {REFERENCE_CELSIUS:g}))"


def held_netlist(law_name, current, fraction=None, centre=None):
    """Today's coarse DAC with the string hung from vdd, its bottom fed by an ideal sink."""
    pieces = make_dacs.coarse_string()
    if pieces[-1][1] != "vss" or pieces[-2][1] != "vcasp":
        raise HeldError("tools/make_dacs.py no longer ends the coarse string with the vcasp sections")
    if law_name in ("blend", "pivot") and fraction is None or law_name == "pivot" and centre is None:
        raise HeldError(f"a {law_name} feed needs its fraction{' and centre' if law_name == 'pivot' else ''}")
    fraction = {"flat": 0.0, "ptat": 1.0}.get(law_name, fraction)
    if fraction is None:
        raise HeldError(f"no feed for a {law_name} law")
    held = pieces[:-2]
    bits = [f"b{i}" for i in range(6)]
    codes = 2 ** len(bits)
    taps = make_dacs.COARSE_TAP_SEGMENTS
    if law_name == "flat":
        sink = f"Isink tap0 vss {current:.9g}"
    else:
        sink = SINK.format(current=current, fraction=fraction, reference=kelvin(REFERENCE_CELSIUS))
    keep, dump = ("keep_tree", "dump_tree") if law_name == "pivot" else ("vkeep", "vdump")
    lines = [
        f"* ARTLE coarse DAC, held string with an ideal {law_name} feed, generated by tools/held_law.py",
        "* Diagnostic only: the string hangs from vdd and an ideal sink feeds its bottom, and vcasp comes",
        "* from an ideal vdd / 6 source. Not a design netlist.",
        "",
        ".subckt artle_coarse_dac vdd vss b0 b1 b2 b3 b4 b5 vkeep vdump vcasp",
        "",
        "* Bit complements",
        *make_dacs.inverters(bits),
        "",
        f"* Resistor string from vdd to tap0, w = {make_dacs.COARSE_WIDTH} um",
        *make_dacs.resistor_lines("r", "xhigh", make_dacs.COARSE_WIDTH, held),
        "",
        f"* Ideal string sink, {current * 1e9:.3f} nA at 27 C, {fraction:.2f} of its move PTAT",
        sink,
        "",
        "* Ideal cascode bias",
        f"Ecasp vcasp vss vdd vss {make_dacs.COARSE_CASCODE_FRACTION:.9g}",
        "",
        f"* Keep tree, code k selects tap {taps} - k",
        *make_dacs.pass_tree("keep", [f"tap{taps - k}" for k in range(codes)], bits, keep,
                             make_dacs.COARSE_PASS_REASON),
        "",
        "* Dump tree, code k selects tap k",
        *make_dacs.pass_tree("dump", [f"tap{k}" for k in range(codes)], bits, dump, make_dacs.COARSE_PASS_REASON),
        "",
    ]
    if law_name == "pivot":
        offset = pivot_expression(fraction, centre)
        lines += [f"* Ideal Vgc offset that pivots the step about {1e3 * centre:.1f} mV, half on each output so the",
                  "* common level stays",
                  f"Bkeep vkeep keep_tree V = {offset}",
                  f"Bdump dump_tree vdump V = {offset}",
                  ""]
    lines += [
        "* Wire loads",
        f"Cwire_vkeep vkeep vss {make_dacs.WIRE_FARAD}",
        f"Cwire_vdump vdump vss {make_dacs.WIRE_FARAD}",
        f"Cwire_vcasp vcasp vss {make_dacs.WIRE_FARAD}",
        "",
        ".ends artle_coarse_dac",
    ]
    return lines


def check_taps(folder, netlist, expected):
    """The held string's taps at 27 C and 1.8 V against today's."""
    log = dac_operating_point(folder, netlist, "held_taps", "held_taps")
    found = blocks.values(log, "held_taps", 3)[0]
    difference = float(np.abs(found - expected).max())
    if difference > TAP_MATCH_V:
        raise HeldError(f"held taps sit {1e6 * difference:.1f} uV from today's at 27 C, limit "
                        f"{1e6 * TAP_MATCH_V:.0f} uV")
    return difference


def tap_summary(folder):
    """Vgc, common level, vcasp and supply of each setting's code at each spread condition, from the bench's taps."""
    rows = {}
    for setting in settings.read_settings():
        rows[setting] = {}
        for condition in SPREAD_CONDITIONS:
            path = folder / f"spread_taps_{setting}_{condition}.txt"
            try:
                fields = path.read_text().split()
                supply, keep, dump, casp = (float(field) for field in fields)
            except (OSError, ValueError) as error:
                raise HeldError(f"{path}: cannot be read as four numbers ({error})") from error
            rows[setting][condition] = [(keep - dump) / 2, (keep + dump) / 2, casp, supply]
    return rows


def digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def spread_run(law_name, netlist, terms):
    out = BUILD / f"spread_{law_name}"
    result_file = BUILD / f"spread_{law_name}.json"
    result_file.unlink(missing_ok=True)
    _, seconds, command = signoff_sim(SPREAD_CONFIG, "spread", out, defines=[f"coarse={netlist.relative_to(ROOT)}"],
                                      log=BUILD / f"spread_{law_name}.log")
    folder = out / "spec" / "spread" / "tt"
    names = list(SPREAD_FIGURES) + [f"dev_{setting}_{end}_pct" for setting in settings.read_settings()
                                    for end in SPREAD_ENDS]
    names += [f"fc_{setting}_{condition.replace('.', 'p')}_hz" for setting in settings.read_settings()
              for condition in SPREAD_CONDITIONS]
    result = {"law": law_name, "figures": results.posted_figures(folder / "post.log", names),
              "taps": tap_summary(folder), "seconds": seconds, "command": command,
              "netlist": str(netlist.relative_to(ROOT)), "digest": digest(netlist), "terms": terms}
    result_file.write_text(json.dumps(result, indent=1))
    return result


def spread(workers, laws):
    current, taps = string_current(BUILD / "string")
    say(f"today's string at tt, 27 C, 1.8 V: {current * 1e9:.3f} nA, tap0 {taps[0]:.6f} V, tap122 {taps[2]:.6f} V")
    (BUILD / "string.json").write_text(json.dumps({"current": current, "taps": [float(value) for value in taps]}))
    summary = {}
    if any(law_name in ("blend", "pivot") for law_name in laws):
        try:
            summary = json.loads((BUILD / "law.json").read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise HeldError(f"a blend or pivot run needs the law step's build/heldlaw/law.json ({error})") from error
    netlists = {}
    for law_name in laws:
        terms = summary.get(law_name, {})
        path = BUILD / law_name / "artle_coarse_dac.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(held_netlist(law_name, current, terms.get("fraction"), terms.get("centre"))) + "\n")
        difference = check_taps(BUILD / law_name, path, taps)
        say(f"{law_name}: wrote {path.relative_to(ROOT)}, taps within {1e6 * difference:.2f} uV of today's at 27 C")
        netlists[law_name] = (path, terms)

    say(f"spread runs for {', '.join(laws)} at tt, {workers} at a time, one core each")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {law_name: pool.submit(spread_run, law_name, path, terms)
                for law_name, (path, terms) in netlists.items()}
        for law_name, job in jobs.items():
            result = job.result()
            say(f"{law_name}: spread_vdd_pct {result['figures']['spread_vdd_pct']:.1f}, "
                f"spread_temp_pct {result['figures']['spread_temp_pct']:.1f}, {result['seconds']:.0f} s")
    spread_record()


def spread_record():
    """The record of every finished spread run whose netlist is still the one it ran."""
    try:
        string = json.loads((BUILD / "string.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise HeldError(f"no string current from a spread step ({error})") from error
    current, taps = string["current"], string["taps"]
    lines = [f"Today's string current at tt, 27 C, 1.8 V: {current * 1e9:.3f} nA "
             f"(tap0 {taps[0]:.5f} V, tap61 {taps[1]:.5f} V, tap122 {taps[2]:.5f} V).",
             "Each run's string sink equals it at 27 C, and vcasp comes from an ideal vdd / 6 source.", ""]
    results = []
    for law_name in LAWS:
        result_file = BUILD / f"spread_{law_name}.json"
        if not result_file.exists():
            continue
        result = json.loads(result_file.read_text())
        if digest(ROOT / result["netlist"]) != result["digest"]:
            raise HeldError(f"{result['netlist']} changed after its spread run; run it again")
        results.append(result)
    if not results:
        raise HeldError("no finished spread runs")
    for result in results:
        law_name, terms = result["law"], result["terms"]
        fraction, centre = terms.get("fraction", 0.0), terms.get("centre", 0.0)
        feed = {"flat": "a flat current", "ptat": "a PTAT current",
                "blend": f"a current that moves by {fraction:.2f} of a PTAT current's move",
                "pivot": f"a current that moves by {fraction:.2f} of a PTAT current's move, with an ideal Vgc "
                         f"offset that pivots the step about {1e3 * centre:.0f} mV"}[law_name]
        lines += [f"Run {law_name}: string sink {feed}, netlist {result['netlist']}",
                  f"  {result['command']}, {result['seconds']:.0f} s on one core", ""]
        lines += [f"  {name} = {result['figures'][name]:.4g}" for name in SPREAD_FIGURES]
        lines += ["", "  Cutoff deviation (%) from 1.8 V, 27 C",
                  f"  {'setting':<10}" + "".join(f"{end:>10}" for end in SPREAD_ENDS) + f"{'fc nominal':>16}"]
        for setting in settings.read_settings():
            lines.append(f"  {setting:<10}" + "".join(
                f"{result['figures'][f'dev_{setting}_{end}_pct']:>+10.1f}" for end in SPREAD_ENDS)
                + f"{result['figures'][f'fc_{setting}_nominal_hz']:>13.5g} Hz")
        lines += ["", "  Vgc (mV) and common level (V) of each setting's code, from the bench's taps",
                  f"  {'setting':<10}" + "".join(f"{condition:>18}" for condition in SPREAD_CONDITIONS)]
        for setting in settings.read_settings():
            lines.append(f"  {setting:<10}" + "".join(
                f"{1e3 * result['taps'][setting][condition][0]:>9.3f}{result['taps'][setting][condition][1]:>9.4f}"
                for condition in SPREAD_CONDITIONS))
        lines.append("")
    header = (f"# generated by tools/held_law.py spread from signoff sim {SPREAD_CONFIG} spread --corner tt "
              "(diagnostic with ideal feeds, outside CI)")
    write_record(RECORDS / "spread_tt.txt", header, lines)


def studied_tree():
    """Fail unless the project's netlists still hold the string that ran from vdd to vss."""
    if "vkeep vdump vcasp artle_coarse_dac" not in (ROOT / "spice" / "artle.spice").read_text():
        raise HeldError("the coarse string now hangs from vdd, so the benches no longer take the netlists that "
                        f"these diagnostics build; run them in a worktree at commit {STUDIED_COMMIT} "
                        "(runs/held/README.md)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ARTLE held coarse string diagnostics at tt.")
    parser.add_argument("step", choices=["share", "law", "spread", "run"],
                        help="share: the bench that signoff runs at one temperature; law: share runs at 0, 27 and "
                             "70 C and the law table; spread: the spread bench with held strings; run: law, then "
                             "spread")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--laws", default="flat,ptat", help="spread runs, from flat, ptat, blend and pivot")
    parser.add_argument("--reuse", action="store_true", help="read the last finished share runs, run none")
    arguments = parser.parse_args(argv)
    if arguments.step == "share":
        studied_tree()
        return share_bench()
    if arguments.workers < 1:
        raise HeldError("--workers must be at least 1")
    laws = [name for name in arguments.laws.split(",") if name]
    if not laws or len(laws) > 3 or any(name not in LAWS for name in laws):
        raise HeldError(f"--laws takes one to three of flat, ptat, blend and pivot, got {arguments.laws!r}")
    studied_tree()
    BUILD.mkdir(parents=True, exist_ok=True)
    if arguments.step in ("law", "run"):
        law(arguments.workers, arguments.reuse)
    if arguments.step in ("spread", "run"):
        spread(arguments.workers, laws)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"[held] failed: {failure}", file=sys.stderr)
        sys.exit(1)
