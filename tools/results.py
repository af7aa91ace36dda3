#!/usr/bin/env python3
"""ARTLE results table."""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from artle import results, spice  # noqa: E402

BUILD = ROOT / "build" / "results"


def simulate(config, bench, corner, cores, folder):
    started = time.time()
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(cores),
               "--out", str(folder / bench)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - started
    log = folder / f"{bench}.log"
    log.write_text(result.stdout + result.stderr)
    # Exit 1 means that a row missed, which the table shows; anything else is a failed run
    if result.returncode not in (0, 1):
        raise RuntimeError(f"signoff sim {bench} exited with {result.returncode}, see {log}")
    return seconds


def run_benches(config, corner, plan, workers, folder):
    """Run the benches of plan in a pool of `workers` cores and return {bench: wall_s}."""
    pool = results.CorePool(workers)
    seconds = {}
    failures = []

    def start(bench, cores):
        try:
            seconds[bench] = simulate(config, bench, corner, cores, folder)
            print(f"results: {bench} done in {seconds[bench]:.0f} s on {cores} cores", flush=True)
        except (RuntimeError, OSError) as error:
            failures.append(str(error))
            print(f"results: {error}", flush=True)
        finally:
            pool.give(cores)

    # Start each bench once its cores are free
    with concurrent.futures.ThreadPoolExecutor(workers) as executor:
        for bench, cores in plan:
            pool.take(cores)
            print(f"results: {bench} started on {cores} cores", flush=True)
            executor.submit(start, bench, cores)
    return seconds, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/artle.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=4, help="cores in use at once")
    parser.add_argument("--out", default="runs/typical")
    parser.add_argument("--benches", help="comma-separated benches to run (default every bench)")
    args = parser.parse_args(argv)

    # Plan the cores of each bench
    try:
        names = results.benches(args.config)
        runs = results.runs_per_bench(args.config)
        if args.benches:
            chosen = args.benches.split(",")
            if unknown := [name for name in chosen if name not in names]:
                raise results.ResultsError(f"{args.config} has no bench {', '.join(unknown)}")
            names = [name for name in names if name in chosen]
            runs = {name: runs[name] for name in names}
        plan = results.core_plan(runs, args.workers)
        labels = results.labels(args.config)
    except (results.ResultsError, spice.SimulationError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    folder = BUILD / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    # Run every bench
    started = time.time()
    seconds, failures = run_benches(args.config, args.corner, plan, args.workers, folder)
    wall = time.time() - started
    if failures:
        print(f"results: {len(failures)} of {len(names)} benches failed at {args.corner}, "
              "so no table is written", file=sys.stderr)
        return 1

    # Collect the rows
    lines = [f"{results.GENERATED} from signoff sim {args.config} at {args.corner}",
             results.CSV_HEADER]
    table = [("Row", "Value", "Unit", "Limit", "Status", "Bench")]
    sources = {}
    for name in names:
        try:
            source = sources[name] = results.core_source(folder / f"{name}.log")
            found = results.read_rows(folder / name / "spec", name, labels, source)
        except (results.ResultsError, ValueError) as error:
            print(f"results: {error}", file=sys.stderr)
            return 1
        for row in found:
            lines.append(results.csv_line(row + (name,)))
            table.append(row + (name,))
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    (out / f"results_{args.corner}.csv").write_text("\n".join(lines) + "\n")

    # Record the times beside the logs
    cores = dict(plan)
    timing = [f"{results.GENERATED}, {args.workers} cores at {args.corner}", "bench,cores,wall_s"]
    timing += [f"{name},{cores[name]},{seconds[name]:.1f}" for name in names]
    timing.append(f"all,{args.workers},{wall:.1f}")
    (folder / f"bench_times_{args.corner}.csv").write_text("\n".join(timing) + "\n")

    # Print the table
    widths = [max(len(str(row[i])) for row in table) for i in range(len(table[0]))]
    for row in table:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)))
    print(f"results: {len(names)} benches in {wall:.0f} s wall on {args.workers} cores, "
          f"{' and '.join(sorted(set(sources.values())))}, logs and times in {folder.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
