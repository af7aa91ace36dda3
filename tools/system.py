#!/usr/bin/env python3
"""ARTLE system runs."""

import argparse
import concurrent.futures
import pathlib
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from artle import results  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
UNITS = {"_db": "dB", "_mv": "mV", "_ms": "ms", "_hz": "Hz", "_pct": "%", "_pf": "pF", "_deg": "deg"}

# Configuration, build folder and record folder of each set of runs
RUNS = {
    "system": ("benches/system.toml", "build/system", "runs/system"),
    "spread": ("benches/spread.toml", "build/spread", "runs/spread"),
    "sizing": ("benches/sizing.toml", "build/sizing", "runs/sizing"),
}

# Benches of the sign-off configuration that a set of runs records too
INHERITED = {"spread": ["spread"]}

# What each set of runs sets the filter to, where it is not the settings
CONDITIONS = {"sizing": "artle2 at coarse 63, fine 31, select 0 at every corner, OTA cores extracted from their layout"}

# Figures that every run must print, by bench
SETTINGS = ("1hz", "50hz", "1khz")
PORT_FREQUENCIES = ("1khz", "10khz")
BANK_SIDES = ("26_24p5", "27_25p2", "27p2_26", "27p4_25p7", "27p6_25p4", "28_26")
FIGURES = {
    "psrr": [f"psrr_{setting}_{point}_db" for setting in SETTINGS for point in ("dc", "50hz", "1khz")],
    "step": [name for setting in SETTINGS for name in
             (f"settle_{setting}_1pct_ms", f"settle_{setting}_0p1pct_ms", f"final_error_{setting}_mv")],
    "headroom": [f"error_{setting}_mv" for setting in ("lowest",) + SETTINGS + ("highest",)],
    "spread": [f"fc_{setting}_{condition}_hz" for setting in SETTINGS
               for condition in ("nominal", "1p7v", "1p9v", "0c", "70c")]
              + [f"dev_{setting}_{end}_pct" for setting in SETTINGS for end in ("1p7v", "1p9v", "0c", "70c")]
              + ["spread_vdd_pct", "spread_temp_pct"],
    "spread_temperature": [f"fc_1hz_{supply}v_{temperature}c_hz" for supply in ("1p7", "1p8", "1p9")
                           for temperature in (0, 10, 20, 27, 40, 50, 60, 70)],
    "ports": [f"c_{part}_{frequency}_pf"
              for part in ("out", "in2", "bank1", "bank2", "section1", "section2", "v1", "vout")
              for frequency in PORT_FREQUENCIES],
    "bank_sweep": [f"{name}_{sides}_{unit}" for sides in BANK_SIDES
                   for name, unit in (("pm1", "deg"), ("pm2", "deg"), ("fc", "hz"))],
}

ABOUT = {
    "psrr": "supply rejection 20 log10 |vdd/vout| by .ac, dc read at 1 mHz",
    "step": "vin 0.35 to 0.45 V in 1 us through 10 kohm, settling from the edge, "
            "final error vout - vin at the end of the record",
    "headroom": "vout - vin, worst over vin 0.2 to 0.6 V in 0.1 V steps, at coarse 0 fine 0 50 pF (lowest), "
                "the three settings and coarse 63 fine 31 5 pF (highest)",
    "spread": "each setting's cutoff at 1.8 V and 27 C, at 1.7 and 1.9 V (27 C) and at 0 and 70 C (1.8 V), "
              "at the corner's process and passives, and its deviation from the 1.8 V, 27 C value",
    "spread_temperature": "the 1 Hz setting's cutoff from 0 to 70 C at 1.7, 1.8 and 1.9 V, at the corner's process "
                          "and passives",
    "ports": "capacitance Im(I)/(2 pi f V) at 1 and 10 kHz of either core's output with its inputs held, core 2's "
             "input in unity feedback onto bank 2 and the ADC, each bank's fixed part; section 1 = bank 1 + output + "
             "core 2's input + 16 fF wire, section 2 = bank 2 + output + 2 pF ADC + 16 fF wire; v1 and vout, the "
             "same loads measured in place on artle2_core",
    "bank_sweep": "each core's loop margin, broken in turn, and the cascade's -3 dB from 100 Hz, for bank sides "
                  "(bank 1 on v1, bank 2 on vout, in um) 26/24.5, 27/25.2, 27.2/26, 27.4/25.7, 27.6/25.4 and 28/26",
}


class RunError(RuntimeError):
    """A run that failed or left a figure out."""


def benches(config):
    """Return the benches that a configuration itself adds, in order."""
    with open(ROOT / config, "rb") as handle:
        names = [bench["name"] for bench in tomllib.load(handle).get("bench", [])]
    if unknown := [name for name in names if name not in FIGURES or name not in ABOUT]:
        raise RunError(f"{config}: no figure list for bench {', '.join(unknown)}")
    return names


def unit(figure):
    for suffix, name in UNITS.items():
        if figure.endswith(suffix):
            return name
    raise RunError(f"figure {figure} has no unit suffix of {', '.join(UNITS)}")


def simulate(kind, job):
    config, build, _ = RUNS[kind]
    corner, bench = job
    folder = ROOT / build / f"{corner}_{bench}"
    if folder.exists():
        shutil.rmtree(folder)
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(folder.relative_to(ROOT))]
    started = time.time()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        code, output = result.returncode, result.stdout + result.stderr
    except OSError as error:
        code, output = None, f"{command[0]} could not be started: {error}\n"
    seconds = time.time() - started
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(output)
    return job, command, code, seconds


def figures(kind, corner, bench):
    """Return {figure: value} of one run from its post-processing log."""
    log = ROOT / RUNS[kind][1] / f"{corner}_{bench}" / "spec" / bench / corner / "post.log"
    try:
        return results.posted_figures(log, FIGURES[bench])
    except results.ResultsError as error:
        raise RunError(f"{corner} {bench}: {error}") from None


def generated(kind):
    return f"# generated by tools/system.py (make {kind}) from signoff sim {RUNS[kind][0]}"


def records(kind, names, values, seconds, wall, workers):
    """Write the summary and the table of every figure at every corner."""
    output = ROOT / RUNS[kind][2]
    output.mkdir(parents=True, exist_ok=True)
    lines = [f"{generated(kind)} at {', '.join(CORNERS)}, {workers} runs at a time",
             CONDITIONS.get(kind, "settings from benches/settings.spice at every corner, "
                                  "OTA core extracted from its layout")]
    lines += [f"{bench}: {ABOUT[bench]}" for bench in names] + [""]
    table = [f"{generated(kind)} at {', '.join(CORNERS)}", "figure,corner,value,unit"]
    for bench in names:
        for figure in FIGURES[bench]:
            for corner in CORNERS:
                value = values[corner, bench][figure]
                lines.append(f"{bench + '.' + figure:<30} {corner:<8} {value:>12.6g} {unit(figure)}")
                table.append(f"{bench}.{figure},{corner},{value:.6g},{unit(figure)}")
        lines.append("")
    for bench in names:
        lines.append(f"{bench} run times: " + ", ".join(f"{corner} {seconds[corner, bench]:.0f} s"
                                                       for corner in CORNERS))
    lines.append(f"wall time: {wall:.0f} s for {len(seconds)} runs, {workers} at a time")
    (output / "summary.txt").write_text("\n".join(lines) + "\n")
    (output / f"{kind}.csv").write_text("\n".join(table) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the system, spread or sizing benches at every locked "
                                                 "corner and record them.")
    parser.add_argument("--runs", choices=RUNS, default="system", help="which set of benches")
    parser.add_argument("--workers", type=int, default=4, help="runs at once, one core each")
    arguments = parser.parse_args(argv)
    kind = arguments.runs
    if arguments.workers < 1:
        print(f"[{kind}] worker count must be at least 1, got {arguments.workers}", file=sys.stderr)
        return 2
    try:
        names = INHERITED.get(kind, []) + benches(RUNS[kind][0])
    except (RunError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"[{kind}] {error}", file=sys.stderr)
        return 1

    # Run every bench at every corner
    jobs = [(corner, bench) for bench in names for corner in CORNERS]
    print(f"[{kind}] {', '.join(names)} at {', '.join(CORNERS)}: {len(jobs)} runs, "
          f"{arguments.workers} at a time", flush=True)
    started = time.time()
    values, seconds, failed = {}, {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        waiting = [pool.submit(simulate, kind, job) for job in jobs]
        for done, future in enumerate(concurrent.futures.as_completed(waiting), start=1):
            (corner, bench), command, code, elapsed = future.result()
            seconds[corner, bench] = elapsed
            status = f"exit {code}"
            try:
                if code != 0:
                    raise RunError(f"{corner} {bench}: {' '.join(command)} exited with {code}, "
                                   f"see {RUNS[kind][1]}/{corner}_{bench}/signoff.log")
                values[corner, bench] = figures(kind, corner, bench)
                status += f", {len(values[corner, bench])} figures"
            except (RunError, OSError, ValueError) as error:
                failed.append(str(error))
                status += ", FAILED"
                print(f"[{kind}] {error}", file=sys.stderr, flush=True)
            print(f"[{kind}] {done}/{len(jobs)} {corner} {bench} finished in {elapsed:.0f} s, {status}",
                  flush=True)
    wall = time.time() - started

    # Record only a complete set
    if failed:
        print(f"[{kind}] {len(failed)} of {len(jobs)} runs failed, so no record is written", file=sys.stderr)
        return 1
    records(kind, names, values, seconds, wall, arguments.workers)
    output = ROOT / RUNS[kind][2]
    print((output / "summary.txt").read_text(), end="")
    print(f"[{kind}] wrote {RUNS[kind][2]}/summary.txt and {RUNS[kind][2]}/{kind}.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
