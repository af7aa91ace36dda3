"""ARTLE cutoff settings."""

import math
import pathlib
import re

from artle import codemap

ROOT = codemap.ROOT
CODEMAP = codemap.MAP
SETTINGS = ROOT / "benches" / "settings.spice"
BUILD = codemap.BUILD / "settings"

# Code map, settings file and scratch folder of each design
FILES = {
    "artle": (CODEMAP, SETTINGS, BUILD),
    "artle2": (codemap.DESIGNS["artle2"].map, ROOT / "benches" / "settings_artle2.spice",
               ROOT / "build" / "settings" / "artle2"),
}

TARGETS = [("1hz", 1.0, 1), ("50hz", 50.0, 1), ("1khz", 1000.0, 0)]
TOP_FINE = max(codemap.FINE_CODES)
AGREEMENT = 1e-4


class SettingsError(ValueError):
    """A settings file that cannot be read or a target that cannot be reached."""


def distance(fc, target):
    return abs(math.log(fc / target))


def choose_coarse(column, target):
    """Return the coarse code whose fine-31 cutoff is at or above the target and closest to it.

    On a monotonic map this is the lowest such code. Ties go to the lower code.
    """
    above = [code for code in sorted(column) if column[code] >= target]
    if not above:
        highest = max(column.values(), default=float("nan"))
        raise SettingsError(f"{target:g} Hz is above the highest cutoff at fine {TOP_FINE} "
                            f"({highest:.5g} Hz)")
    return min(above, key=lambda code: column[code])


def choose_fine(column, target):
    """Walk the fine codes down from the top and return the one closest to the target.

    Distance is taken in log frequency, and a tie keeps the higher code.
    """
    if not column:
        raise SettingsError("no fine codes to choose from")
    best = None
    for code in sorted(column, reverse=True):
        if best is None or distance(column[code], target) < distance(column[best], target):
            best = code
    return best


def top_column(table, select):
    column = {coarse: fc for (code_select, coarse, fine), fc in table.items()
              if code_select == select and fine == TOP_FINE}
    if not column:
        raise SettingsError(f"code map has no fine {TOP_FINE} points for select {select}")
    return column


def reachable_coarse(table, select, target):
    """Return the coarse code for a target, or raise if its fine codes cannot reach down to it."""
    column = top_column(table, select)
    coarse = choose_coarse(column, target)
    floor = table.get((select, coarse, 0))
    if floor is None:
        raise SettingsError(f"code map has no fine 0 point at coarse {coarse}, select {select}")
    if floor > target:
        where = "the lowest cutoff" if coarse == min(column) else "a gap between coarse codes"
        raise SettingsError(f"{target:g} Hz is below fine 0 at coarse {coarse} ({floor:.5g} Hz), "
                            f"{where}")
    return coarse


def choose(table, select, target, fine_column):
    """Return (coarse, fine, fc_hz) for one target on one load.

    The coarse code is chosen first with fine at 31 from the code map, then
    `fine_column(select, coarse, target)` gives {fine: fc_hz} at that coarse
    code and the fine code is chosen from it.
    """
    coarse = reachable_coarse(table, select, target)
    column = fine_column(select, coarse, target)
    fine = choose_fine(column, target)
    return coarse, fine, column[fine]


def simulate_columns(table, requests, workers, folder=BUILD, design="artle"):
    """Simulate every fine code at each (select, coarse) of requests.

    Return a fine_column function for choose(). A simulated point that the code map also
    holds must agree with it, so a changed netlist cannot pass for the mapped one.
    """
    points = sorted({(select, coarse, fine) for select, coarse in requests
                     for fine in codemap.FINE_CODES})
    label = codemap.design_of(design).label("settings")
    found = codemap.simulate(points, folder, workers, label=label, design=design)
    for point, fc in found.items():
        mapped = table.get(point)
        if mapped is not None and abs(fc / mapped - 1) > AGREEMENT:
            raise SettingsError(f"{codemap.point_name(point)} simulates to {fc:.6g} Hz but the "
                                f"code map has {mapped:.6g} Hz")

    def fine_column(select, coarse, target):
        return {fine: found[(select, coarse, fine)] for fine in codemap.FINE_CODES}
    return fine_column


def choose_settings(table, workers, folder=BUILD, design="artle"):
    """Return {name: (select, coarse, fine, fc_hz)} for every target.

    Coarse codes come from the code map, then every fine code at those coarse codes is
    simulated and the fine codes are chosen from the simulated columns.
    """
    coarse_codes = {name: reachable_coarse(table, select, target) for name, target, select in TARGETS}
    columns = simulate_columns(table, [(select, coarse_codes[name]) for name, _, select in TARGETS],
                               workers, folder, design)
    choices = {}
    for name, target, select in TARGETS:
        coarse, fine, fc = choose(table, select, target, columns)
        choices[name] = (select, coarse, fine, fc)
    return choices


def read_settings(path=SETTINGS):
    """Return {name: (coarse, fine, select)} from a settings file written by write_settings."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SettingsError(f"{path}: cannot be read ({error})") from error
    values = dict(re.findall(r"(\w+)=(\d+)", text))
    try:
        return {name: (int(values[f"coarse_{name}"]), int(values[f"fine_{name}"]),
                       int(values[f"select_{name}"])) for name, _, _ in TARGETS}
    except KeyError as error:
        raise SettingsError(f"{path} has no {error}") from error


def write_settings(choices, path=SETTINGS, source=CODEMAP):
    try:
        shown = pathlib.Path(source).resolve().relative_to(ROOT)
    except ValueError:
        shown = source
    lines = [f"* generated by tools/settings.py from the code map {shown}"]
    for name, (select, coarse, fine, _) in choices.items():
        lines.append(f".param coarse_{name}={coarse} fine_{name}={fine} select_{name}={select}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
