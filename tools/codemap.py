#!/usr/bin/env python3
"""ARTLE code map."""

import argparse
import concurrent.futures
import pathlib
import shutil
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from artle import measure, spice  # noqa: E402

ROOT = spice.ROOT
BUILD = ROOT / "build" / "codemap"
OUTPUT = ROOT / "runs" / "codemap"
CORNER = "tt"
LOADS_PF = {1: 50, 0: 5}
COARSE_CODES = range(64)
FINE_CODES = range(32)
FINE_COLUMNS = (0, 15, 31)
COARSE_COLUMNS = (0, 21, 42, 63)
RANGE_COARSE = 21
QUICK_POINTS = [(1, 0, 0), (0, 63, 31), (1, 21, 0), (1, 21, 30), (1, 21, 31), (1, 22, 31),
                (0, 21, 0), (0, 21, 30), (0, 21, 31), (0, 22, 31)]
WORKERS = 5
SWEEP_START_HZ = 1e-3
SWEEP_STOP_HZ = 1e7
SWEEP_PER_DECADE = 40
SWEEP_ROWS = 10 * SWEEP_PER_DECADE + 1
SESSION_TIMEOUT_S = 300
POINT_TIMEOUT_S = 120
POLL_S = 10
CSV_HEADER = "select,load_pf,coarse,fine,fc_hz"


class CodemapError(RuntimeError):
    """A code map point that did not simulate or measure."""


def point_name(point):
    select, coarse, fine = point
    return f"s{select}_c{coarse:02d}_f{fine:02d}"


def full_points():
    points = set()
    for select in LOADS_PF:
        for fine in FINE_COLUMNS:
            points.update((select, coarse, fine) for coarse in COARSE_CODES)
        for coarse in COARSE_COLUMNS:
            points.update((select, coarse, fine) for fine in FINE_CODES)
    return sorted(points, key=lambda point: (-point[0], point[1], point[2]))


def deck(points, corner=CORNER):
    select, coarse, fine = points[0]
    lines = [
        "* ARTLE code map session",
        spice.header(corner) + spice.cell_includes()
        + f".include {ROOT / 'benches' / 'fixture.spice'}",
        # Start the operating point at gmin stepping, because the direct Newton attempt at coarse 56
        # overflows a resistor body in the coarse DAC and ngspice prints an error before recovering
        ".option gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter",
        "",
        "* Supply, source and filter",
        f".param coarse={coarse} fine={fine} select={select}",
        "Vsupply vdd 0 {vdd}",
        "Vsource source 0 dc 0.4 ac 1",
        "Xfixture vdd 0 source vin vout ibias artle_fixture",
        "Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse} fine={fine} "
        "select={select}",
        "Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
    ]
    for index, point in enumerate(points):
        select, coarse, fine = point
        name = point_name(point)
        lines.append("")
        lines.append(f"* Point {name}")
        if index:
            lines += [f"alterparam coarse={coarse}", f"alterparam fine={fine}",
                      f"alterparam select={select}", "reset"]
        # Drop each plot after writing it, so a failed analysis cannot rewrite the last one
        lines += [f"ac dec {SWEEP_PER_DECADE} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}",
                  f"wrdata {name}.txt v(vout)",
                  f"echo \"point {name} done\"",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_point(path):
    table = measure.read_table(path, 3, min_rows=measure.MIN_CUTOFF_POINTS)
    if len(table) != SWEEP_ROWS:
        raise measure.MeasurementError(f"{path}: {len(table)} rows, expected {SWEEP_ROWS}")
    return measure.cutoff_hz(table[:, 0], np.hypot(table[:, 1], table[:, 2]))


def simulate(points, folder=BUILD, workers=WORKERS, corner=CORNER, label="codemap"):
    """Run the points in up to `workers` ngspice sessions and return {point: fc_hz}."""
    points = list(points)
    if not points:
        raise CodemapError("no points to simulate")
    if workers < 1:
        raise CodemapError(f"worker count must be at least 1, got {workers}")
    workers = min(workers, len(points))
    shares = [points[index::workers] for index in range(workers)]
    folders = [pathlib.Path(folder) / f"worker_{index}" for index in range(workers)]

    # Clear old output so a stale file cannot pass for a new one
    for path in folders:
        if path.exists():
            shutil.rmtree(path)
        path.mkdir(parents=True)

    # Start the sessions
    print(f"[{label}] {len(points)} points in {workers} ngspice sessions at {corner}", flush=True)
    start = time.monotonic()
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for index, (share, path) in enumerate(zip(shares, folders)):
            timeout = SESSION_TIMEOUT_S + POINT_TIMEOUT_S * len(share)
            future = pool.submit(spice.run, deck(share, corner), path, "session", timeout)
            futures[future] = index

        # Report progress until every session ends
        pending = set(futures)
        reported = -1
        while pending:
            finished, pending = concurrent.futures.wait(pending, timeout=POLL_S)
            for future in finished:
                index = futures[future]
                try:
                    future.result()
                    print(f"[{label}] worker {index} finished {len(shares[index])} points "
                          f"at {time.monotonic() - start:.0f} s", flush=True)
                except spice.SimulationError as error:
                    errors.append(f"worker {index}: {error}")
                    print(f"[{label}] worker {index} failed: {error}", flush=True)
            done = sum(len(list(path.glob("s?_c??_f??.txt"))) for path in folders)
            if done != reported:
                print(f"[{label}] {done}/{len(points)} points at {time.monotonic() - start:.0f} s",
                      flush=True)
                reported = done
    if errors:
        raise CodemapError("; ".join(errors))

    # Measure every point
    results = {}
    for share, path in zip(shares, folders):
        for point in share:
            try:
                results[point] = measure_point(path / f"{point_name(point)}.txt")
            except measure.MeasurementError as error:
                raise CodemapError(f"point {point_name(point)}: {error}") from error
    return results


def write_csv(results, path, corner):
    lines = [f"# generated by tools/codemap.py from ngspice .ac sweeps at {corner}", CSV_HEADER]
    for point in sorted(results, key=lambda point: (-point[0], point[1], point[2])):
        select, coarse, fine = point
        lines.append(f"{select},{LOADS_PF[select]},{coarse},{fine},{results[point]:.6g}")
    path.write_text("\n".join(lines) + "\n")


def steps(results, moving):
    """Return (ratio, select, fixed code, lower code) for every adjacent pair along one code."""
    found = []
    for (select, coarse, fine), value in results.items():
        if moving == "coarse":
            after = results.get((select, coarse + 1, fine))
            fixed, lower = fine, coarse
        else:
            after = results.get((select, coarse, fine + 1))
            fixed, lower = coarse, fine
        if after is not None:
            found.append((after / value, select, fixed, lower))
    return sorted(found)


def describe_step(step, moving):
    ratio, select, fixed, lower = step
    other = "fine" if moving == "coarse" else "coarse"
    return (f"{ratio:.4f} from {moving} {lower} to {lower + 1} at {other} {fixed}, "
            f"{LOADS_PF[select]} pF")


def summary(results, corner, wall_s):
    lines = [f"# generated by tools/codemap.py from ngspice .ac sweeps at {corner}",
             f"points: {len(results)}",
             f"wall time: {wall_s:.0f} s ({wall_s / len(results):.1f} s per point)"]

    # Report the fine range at the middle coarse code
    for select, load in LOADS_PF.items():
        low = results.get((select, RANGE_COARSE, 0))
        high = results.get((select, RANGE_COARSE, 31))
        if low is None or high is None:
            lines.append(f"fine range at coarse {RANGE_COARSE}, {load} pF: not mapped")
        else:
            lines.append(f"fine range at coarse {RANGE_COARSE}, {load} pF: "
                         f"fc(fine 31)/fc(fine 0) = {high / low:.4f} "
                         f"({low:.5g} Hz to {high:.5g} Hz)")

    # Report adjacent code steps
    for moving in ("coarse", "fine"):
        found = steps(results, moving)
        if not found:
            lines.append(f"{moving} steps: not mapped")
            continue
        falling = [step for step in found if step[0] <= 1.0]
        lines.append(f"largest {moving} step: {describe_step(found[-1], moving)}")
        lines.append(f"smallest {moving} step: {describe_step(found[0], moving)}")
        lines.append(f"non-monotonic {moving} steps: {len(falling)} of {len(found)}")
        lines += [f"  {describe_step(step, moving)}" for step in falling]

    # Report the tuning span
    for word, point in (("lowest", min(results, key=results.get)),
                        ("highest", max(results, key=results.get))):
        select, coarse, fine = point
        lines.append(f"{word} fc: {results[point]:.5g} Hz at coarse {coarse}, fine {fine}, "
                     f"{LOADS_PF[select]} pF")
    return "\n".join(lines) + "\n"


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6, 4), dpi=100, sharey=True)
    styles = {1: "-", 0: "--"}

    # Plot cutoff against coarse code
    for select, load in LOADS_PF.items():
        for fine in FINE_COLUMNS:
            codes = [code for code in COARSE_CODES if (select, code, fine) in results]
            if codes:
                left.plot(codes, [results[(select, code, fine)] for code in codes], styles[select],
                          label=f"{load} pF, fine {fine}", linewidth=1)

    # Plot cutoff against fine code
    for select, load in LOADS_PF.items():
        for coarse in COARSE_COLUMNS:
            codes = [code for code in FINE_CODES if (select, coarse, code) in results]
            if codes:
                right.plot(codes, [results[(select, coarse, code)] for code in codes],
                           styles[select], label=f"{load} pF, coarse {coarse}", linewidth=1)

    # Label and save
    left.set_yscale("log")
    left.set_xlabel("coarse code")
    left.set_ylabel("cutoff (Hz)")
    right.set_xlabel("fine code")
    for axis in (left, right):
        axis.grid(True, which="both", linewidth=0.3)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(fontsize=5)
    figure.suptitle(f"ARTLE cutoff codes, {CORNER}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def range_points():
    return [(select, RANGE_COARSE, fine) for select in LOADS_PF for fine in FINE_CODES]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Map the ARTLE cutoff over its codes.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice sessions at once")
    parser.add_argument("--quick", action="store_true",
                        help=f"run {len(QUICK_POINTS)} points into build/codemap/quick")
    parser.add_argument("--fine-range", metavar="CORNER", choices=sorted(spice.CORNERS),
                        help=f"map every fine code at coarse {RANGE_COARSE} for both loads at one "
                             "corner instead of the whole map at tt")
    arguments = parser.parse_args(argv)

    # Pick the points and where they go
    corner = arguments.fine_range or CORNER
    if arguments.fine_range:
        points, output, stem = range_points(), OUTPUT, f"fine_range_{corner}"
    elif arguments.quick:
        points, output, stem = QUICK_POINTS, BUILD / "quick", f"codemap_{corner}"
    else:
        points, output, stem = full_points(), OUTPUT, f"codemap_{corner}"
    start = time.monotonic()
    try:
        results = simulate(points, BUILD / corner, arguments.workers, corner)
    except (CodemapError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wall_s = time.monotonic() - start

    # Write the map, plot and summary
    output.mkdir(parents=True, exist_ok=True)
    write_csv(results, output / f"{stem}.csv", corner)
    text = summary(results, corner, wall_s)
    if arguments.fine_range:
        names = [f"{stem}.csv", f"{stem}.txt"]
        (output / f"{stem}.txt").write_text(text)
    else:
        names = [f"{stem}.csv", f"{stem}.png", "summary.txt"]
        plot(results, output / f"{stem}.png")
        (output / "summary.txt").write_text(text)
    for name in names:
        path = output / name
        print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} kB)")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
