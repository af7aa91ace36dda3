#!/usr/bin/env python3
"""ARTLE long records through the model."""

import argparse
import concurrent.futures
import math
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from artle import blocks, measure, model, settings, spectra, spice, tune  # noqa: E402

ROOT = spice.ROOT
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SETTINGS = (("1hz", 1.0), ("50hz", 50.0), ("1khz", 1000.0))
BUILD = ROOT / "build" / "spectra"
OUTPUT = ROOT / "runs" / "spectra"
REFERENCE = ROOT / "runs" / "thd" / "reference_tt.txt"
OPTIONS = ".option gmin=1e-15 abstol=1e-15 reltol=1e-4"

# Sine records at fc/5, the thd bench's reference amplitudes
AMPLITUDES_VPP = (0.2, 0.4, *[round(0.6 + 0.01 * step, 2) for step in range(21)], 0.85, 0.9, 1.0, 1.2, 1.6)
SETTLE_PERIODS = 4
ANALYSED_PERIODS = 64
POINTS_PER_PERIOD = 128
THD_LIMIT = 0.01

# Lock-in case: a full-wave rectified carrier at five times the setting, so the ripple sits at ten times
CARRIER_RATIO = 5.0
RECTIFIED_LOW_V = 0.2
RECTIFIED_PEAK_V = 0.4
TIME_CONSTANTS = 100
POINTS_PER_RIPPLE = 64
AVERAGED_RIPPLES = 10
SETTLE_TOLERANCE_V = 1e-3


def header_file(corner, folder):
    """The corner's models in the job's own folder, so that parallel jobs never share a file."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(spice.header(corner))
    return path


def deck(card, name, header, source, triple, vdd, steps, parameters=()):
    lines = ["* ARTLE model record", *model.model_lines(card, name, header, source, triple, vdd), OPTIONS,
             *parameters]
    return "\n".join(lines) + "\n" + blocks.control(steps)


def cutoff(card, name, header, triple, vdd, folder):
    """The model's cutoff at one triple, from .ac in the bench fixture."""
    steps = ["op", "ac dec 40 1m 1meg", "wrdata response.txt v(vout)"]
    spice.run(deck(card, name, header, f"Vsource source 0 dc {blocks.INPUT_CM_V} ac 1", triple, vdd, steps),
              folder, "response")
    table = measure.read_table(folder / "response.txt", 3, min_rows=measure.MIN_CUTOFF_POINTS)
    return measure.cutoff_hz(table[:, 0], np.hypot(table[:, 1], table[:, 2]))


def thd_job(corner, setting, triple):
    """THD against amplitude at fc/5, one record an amplitude."""
    folder = BUILD / corner / f"thd_{setting}"
    card, name = tune.read_card(tune.CARDS / f"artle_{corner}.lib")
    vdd = spice.corners()[corner]["vdd"]
    header = header_file(corner, folder)
    fc = cutoff(card, name, header, triple, vdd, folder)
    fin = fc / 5
    step = 1.0 / (POINTS_PER_PERIOD * fin)
    stop = (SETTLE_PERIODS + ANALYSED_PERIODS) / fin
    steps = []
    for index, vpp in enumerate(AMPLITUDES_VPP):
        steps += [f"alterparam amplitude={vpp / 2:.9g}", "reset", f"tran {step:.9g} {stop:.9g} 0 {step:.9g}",
                  "linearize v(vout)", f"wrdata thd_{index}.txt v(vout)", "destroy all"]
    source = f"Vsource source 0 dc {blocks.INPUT_CM_V} sin({blocks.INPUT_CM_V} {{amplitude}} {fin:.9g})"
    spice.run(deck(card, name, header, source, triple, vdd, steps, [".param amplitude=0"]), folder, "thd")
    rows = []
    for index, vpp in enumerate(AMPLITUDES_VPP):
        table = measure.read_table(folder / f"thd_{index}.txt", 2, min_rows=POINTS_PER_PERIOD)
        span = (table[-1, 0] - table[0, 0]) * fin
        if abs(span - (SETTLE_PERIODS + ANALYSED_PERIODS)) > 1e-3:
            raise measure.MeasurementError(f"{folder}/thd_{index}.txt spans {span:.4f} periods")
        rows.append((vpp, measure.thd(table[:, 0], table[:, 1], fin, ANALYSED_PERIODS)))
    return fc, fin, rows


def rectified_job(corner, setting, triple, nominal_hz):
    """The lock-in case: a full-wave rectified carrier over 100 time constants from the .op at its start."""
    folder = BUILD / corner / f"rectified_{setting}"
    card, name = tune.read_card(tune.CARDS / f"artle_{corner}.lib")
    vdd = spice.corners()[corner]["vdd"]
    header = header_file(corner, folder)
    fc = cutoff(card, name, header, triple, vdd, folder)
    carrier = CARRIER_RATIO * nominal_hz
    ripple = 2 * carrier
    periods = math.ceil(TIME_CONSTANTS / (2 * math.pi * fc) * ripple)
    step = 1.0 / (POINTS_PER_RIPPLE * ripple)
    stop = periods / ripple
    source = (f"Bsource source 0 V = {RECTIFIED_LOW_V:g} + {RECTIFIED_PEAK_V:g}*abs(sin(2*pi*{carrier:.9g}*time))")
    steps = [f"tran {step:.9g} {stop:.9g} 0 {step:.9g}", "linearize v(vin) v(vout)",
             "wrdata rectified.txt v(vin) v(vout)"]
    spice.run(deck(card, name, header, source, triple, vdd, steps), folder, "rectified")
    table = measure.read_table(folder / "rectified.txt", 4, min_rows=POINTS_PER_RIPPLE * AVERAGED_RIPPLES)
    time_axis, vin, vout = table[:, 0], table[:, 1], table[:, 3]
    final = spectra.window_mean(time_axis, vout, ripple, AVERAGED_RIPPLES)
    figures = {
        "fc_hz": fc, "ripple_hz": ripple, "time_constants": 2 * math.pi * fc * stop,
        "vin_mean_v": spectra.window_mean(time_axis, vin, ripple, AVERAGED_RIPPLES),
        "dc_err_mv": 1e3 * (final - spectra.window_mean(time_axis, vin, ripple, AVERAGED_RIPPLES)),
        "ripple_db": 20 * math.log10(spectra.line_amplitude(time_axis, vin, ripple, AVERAGED_RIPPLES)
                                     / spectra.line_amplitude(time_axis, vout, ripple, AVERAGED_RIPPLES)),
        "ripple_mvpp": 1e3 * float(np.ptp(spectra.last_periods(time_axis, vout, ripple, AVERAGED_RIPPLES))),
        "settle_s": spectra.mean_settling_time(time_axis, vout, ripple, final, SETTLE_TOLERANCE_V),
    }
    return figures


def crossing(rows):
    amplitudes, values = zip(*rows)
    try:
        return f"{measure.amplitude_at_thd(amplitudes, values, THD_LIMIT):.4f} Vpp"
    except measure.MeasurementError:
        return f"above {max(amplitudes):g} Vpp (THD {100 * values[-1]:.3g} % there)"


def run(job):
    kind, corner, setting, triple, nominal = job
    start = time.monotonic()
    result = thd_job(corner, setting, triple) if kind == "thd" else rectified_job(corner, setting, triple, nominal)
    return job, result, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record THD and the rectified lock-in case through the model.")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    if not model.MODEL_BINARY.is_file():
        print(f"[spectra] {model.MODEL_BINARY} is missing, run make model", file=sys.stderr)
        return 1
    chosen = settings.read_settings()
    jobs = []
    for kind in ("thd", "rectified"):
        for corner in CORNERS:
            for setting, nominal in SETTINGS:
                coarse, fine, select = chosen[setting]
                jobs.append((kind, corner, setting, (select, coarse, fine), nominal))
    print(f"[spectra] {len(jobs)} model runs, {arguments.workers} at a time", flush=True)
    started = time.monotonic()
    results = {}
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = [pool.submit(run, job) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            try:
                job, result, seconds = future.result()
            except (spice.SimulationError, measure.MeasurementError, tune.TuneError, OSError) as error:
                print(f"[spectra] failed: {error}", file=sys.stderr)
                failed = True
                continue
            results[job[:3]] = result
            print(f"[spectra] {job[0]} {job[1]} {job[2]} done in {seconds:.0f} s", flush=True)
    if failed:
        return 1
    wall = time.monotonic() - started

    # THD records
    generated = "# generated by tools/spectra.py from the compiled model and the cards in runs/model/"
    lines = [generated, "corner,setting,fc_hz,fin_hz,vpp,thd_pct"]
    summary = [f"{generated}; settings from benches/settings.spice",
               f"THD at fin = fc/5: {SETTLE_PERIODS} periods to settle, {ANALYSED_PERIODS} analysed, "
               f"{POINTS_PER_PERIOD} points a period, {len(AMPLITUDES_VPP)} amplitudes from "
               f"{min(AMPLITUDES_VPP):g} to {max(AMPLITUDES_VPP):g} Vpp about {blocks.INPUT_CM_V:g} V"]
    for corner in CORNERS:
        for setting, _ in SETTINGS:
            fc, fin, rows = results[("thd", corner, setting)]
            lines += [f"{corner},{setting},{fc:.6g},{fin:.6g},{vpp:g},{100 * value:.6g}" for vpp, value in rows]
            values = dict(rows)
            summary.append(f"{corner} {setting}: model cutoff {fc:.5g} Hz, THD {100 * values[0.4]:.3g} % at 0.4 Vpp, "
                           f"1 % THD at {crossing(rows)}")
    (OUTPUT / "thd.csv").parent.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "thd.csv").write_text("\n".join(lines) + "\n")

    # Model against the thd bench, tt, 50 Hz setting
    transistors, transistor_point = spectra.read_thd_reference(REFERENCE)
    fc, fin, rows = results[("thd", "tt", "50hz")]
    summary.append(f"tt 50hz, model against the transistors' thd bench (runs/thd/reference_tt.txt, extracted core, "
                   f"3 periods to settle and 5 analysed): 1 % THD at {crossing(rows)} against {transistor_point:.4f} Vpp")
    for vpp, value in rows:
        if vpp in transistors:
            summary.append(f"tt 50hz {vpp:.2f} Vpp: model {100 * value:.4g} %, transistors "
                           f"{100 * transistors[vpp]:.4g} %, ratio {value / transistors[vpp]:.3g}")

    # Rectified records
    names = ("fc_hz", "ripple_hz", "time_constants", "vin_mean_v", "dc_err_mv", "ripple_db", "ripple_mvpp", "settle_s")
    lines = [generated, "corner,setting," + ",".join(names)]
    summary.append(f"Rectified carrier {RECTIFIED_LOW_V:g} V + {RECTIFIED_PEAK_V:g} V |sin| at {CARRIER_RATIO:g} times "
                   f"the setting, from the .op at 0.2 V, over at least {TIME_CONSTANTS} time constants; means over "
                   f"the last {AVERAGED_RIPPLES} ripple periods; settling of the one-ripple mean to "
                   f"{1e3 * SETTLE_TOLERANCE_V:g} mV of its final value")
    for corner in CORNERS:
        for setting, _ in SETTINGS:
            figures = results[("rectified", corner, setting)]
            lines.append(f"{corner},{setting}," + ",".join(f"{figures[name]:.6g}" for name in names))
            summary.append(f"{corner} {setting}: ripple {figures['ripple_hz']:g} Hz, {figures['time_constants']:.0f} "
                           f"time constants, DC error {figures['dc_err_mv']:+.3f} mV, ripple attenuated "
                           f"{figures['ripple_db']:.1f} dB to {figures['ripple_mvpp']:.3g} mVpp, settled to 1 mV "
                           f"in {figures['settle_s']:.4g} s")
    (OUTPUT / "rectified.csv").write_text("\n".join(lines) + "\n")
    summary.append(f"wall time {wall:.0f} s, {arguments.workers} workers")
    (OUTPUT / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary[1:]))
    print("[spectra] wrote runs/spectra/thd.csv, rectified.csv and summary.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
