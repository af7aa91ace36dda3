#!/usr/bin/env python3
"""ARTLE cutoff settings."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from artle import codemap, settings, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose ARTLE codes for the target cutoffs.")
    parser.add_argument("--codemap", type=pathlib.Path, default=settings.CODEMAP)
    parser.add_argument("--output", type=pathlib.Path, default=settings.SETTINGS)
    parser.add_argument("--workers", type=int, default=codemap.WORKERS,
                        help="ngspice sessions at once")
    arguments = parser.parse_args(argv)

    # Read the map and choose the codes
    try:
        table = codemap.read_csv(arguments.codemap)
        print(f"read {len(table)} points from {arguments.codemap}")
        choices = settings.choose_settings(table, arguments.workers)
    except (settings.SettingsError, codemap.CodemapError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report each choice against its target
    for name, target, _ in settings.TARGETS:
        select, coarse, fine, fc = choices[name]
        error_percent = 100 * (fc / target - 1)
        print(f"{name}: select {select} ({codemap.LOADS_PF[select]} pF), coarse {coarse}, "
              f"fine {fine}, fc {fc:.5g} Hz ({error_percent:+.2f} % from {target:g} Hz)")

    # Write the settings file
    settings.write_settings(choices, arguments.output, arguments.codemap)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
