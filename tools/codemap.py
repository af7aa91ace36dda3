#!/usr/bin/env python3
"""ARTLE code map."""

import argparse
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from artle import codemap, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Map the ARTLE or ARTLE2 cutoff over its codes.")
    parser.add_argument("--design", choices=list(codemap.DESIGNS), default="artle",
                        help="filter to map (default artle); artle2's files go to "
                             "runs/codemap/artle2")
    parser.add_argument("--workers", type=int, default=codemap.WORKERS,
                        help="ngspice sessions at once")
    parser.add_argument("--quick", action="store_true",
                        help=f"run {len(codemap.QUICK_POINTS)} points into build/codemap/quick, "
                             "or build/codemap/artle2/quick for artle2")
    parser.add_argument("--fine-range", metavar="CORNER",
                        help=f"map every fine code at coarse {codemap.RANGE_COARSE} for both loads "
                             "at one corner instead of the whole map at tt")
    parser.add_argument("--config", default=str(spice.LIMITS.relative_to(codemap.ROOT)),
                        help="configuration whose [[corner]] tables name the corners")
    parser.add_argument("--out", help="folder for the fine range files (default runs/codemap, "
                                      "or runs/codemap/artle2 for artle2)")
    arguments = parser.parse_args(argv)
    design = codemap.DESIGNS[arguments.design]
    config = codemap.ROOT / arguments.config
    try:
        known = spice.corners(config)
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.fine_range and arguments.fine_range not in known:
        print(f"error: corner {arguments.fine_range!r} is not in {arguments.config}, "
              f"which has {', '.join(known)}", file=sys.stderr)
        return 1
    if arguments.out and not arguments.fine_range:
        print("error: --out goes with --fine-range", file=sys.stderr)
        return 1

    # Pick the points and where they go
    corner = arguments.fine_range or codemap.CORNER
    if arguments.fine_range:
        output = codemap.ROOT / arguments.out if arguments.out else design.output
        points, stem = codemap.range_points(), f"fine_range_{corner}"
    elif arguments.quick:
        points, output, stem = codemap.QUICK_POINTS, design.build / "quick", f"codemap_{corner}"
    else:
        points, output, stem = codemap.full_points(), design.output, f"codemap_{corner}"
    start = time.monotonic()
    try:
        results = codemap.simulate(points, design.build / corner, arguments.workers, corner,
                                   label=design.label("codemap"), config=config, design=design)
    except (codemap.CodemapError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wall_s = time.monotonic() - start

    # Write the map, plot and summary
    output.mkdir(parents=True, exist_ok=True)
    codemap.write_csv(results, output / f"{stem}.csv", corner, design=design)
    text = codemap.summary(results, corner, wall_s, design)
    if arguments.fine_range:
        names = [f"{stem}.csv", f"{stem}.txt"]
        (output / f"{stem}.txt").write_text(text)
    else:
        names = [f"{stem}.csv", f"{stem}.png", "summary.txt"]
        codemap.plot(results, output / f"{stem}.png", design)
        (output / "summary.txt").write_text(text)
    for name in names:
        path = output / name
        shown = path.relative_to(codemap.ROOT) if path.is_relative_to(codemap.ROOT) else path
        print(f"wrote {shown} ({path.stat().st_size / 1024:.0f} kB)")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
