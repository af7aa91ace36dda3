#!/usr/bin/env python3
"""ARTLE cutoff settings."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from artle import codemap, settings, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose the codes for the target cutoffs.")
    parser.add_argument("--design", choices=list(settings.FILES), default="artle",
                        help="filter whose code map is read (default artle)")
    parser.add_argument("--codemap", type=pathlib.Path,
                        help="code map to read (default runs/codemap/codemap_tt.csv, "
                             "or runs/codemap/artle2/codemap_tt.csv for artle2)")
    parser.add_argument("--output", type=pathlib.Path,
                        help="settings file to write (default benches/settings.spice, "
                             "or benches/settings_artle2.spice for artle2)")
    parser.add_argument("--workers", type=int, default=codemap.WORKERS,
                        help="ngspice sessions at once")
    arguments = parser.parse_args(argv)
    design = codemap.DESIGNS[arguments.design]
    default_map, default_output, folder = settings.FILES[arguments.design]
    arguments.codemap = arguments.codemap or default_map
    arguments.output = arguments.output or default_output

    # Read the map and choose the codes
    try:
        table = codemap.read_csv(arguments.codemap)
        print(f"read {len(table)} points from {arguments.codemap}")
        choices = settings.choose_settings(table, arguments.workers, folder, arguments.design)
    except (settings.SettingsError, codemap.CodemapError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report each choice against its target
    for name, target, _ in settings.TARGETS:
        select, coarse, fine, fc = choices[name]
        error_percent = 100 * (fc / target - 1)
        print(f"{name}: select {select} ({design.loads_pf[select]} pF), coarse {coarse}, "
              f"fine {fine}, fc {fc:.5g} Hz ({error_percent:+.2f} % from {target:g} Hz)")

    # Write the settings file
    settings.write_settings(choices, arguments.output, arguments.codemap)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
