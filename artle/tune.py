"""ARTLE tuning routine."""

import argparse
import itertools
import math
import pathlib
import re
import sys

from artle import model, settings, spice

ROOT = spice.ROOT
CARDS = ROOT / "runs" / "model"
BUILD = ROOT / "build" / "tune"
CROSSOVER_HZ = 500.0
LOADS = {1: "50 pF", 0: "5 pF"}
TOP_COARSE = 63
TOP_FINE = 31
BOTTOM = (1, 0, 0)
TOP = (0, TOP_COARSE, TOP_FINE)
SPAN_HZ = (1.0, 1e4)


class TuneError(ValueError):
    """A target, corner or card that the routine cannot use, or a target that it cannot reach."""


def parse_target(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TuneError(f"target {text!r} is not a cutoff in Hz") from None
    if not math.isfinite(value) or value <= 0:
        raise TuneError(f"target {text!r} is not a positive, finite cutoff in Hz")
    return value


def parse_corner(text, config=spice.LIMITS):
    known = spice.corners(config)
    if text not in known:
        raise TuneError(f"corner {text!r} is not one of {', '.join(known)}")
    return known[text]


def read_card(path):
    """The text and model name of a card written by the model bench."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TuneError(f"{path}: cannot be read ({error.strerror})") from None
    names = re.findall(r"^\.model\s+(\w+)\s+artle\s*$", text, re.MULTILINE)
    if len(names) != 1:
        raise TuneError(f"{path}: expected one '.model NAME artle' line, found {len(names)}")
    return text, names[0]


def choose_load(target):
    """The bank's select: 50 pF below the crossover, 5 pF from it up."""
    return 1 if target < CROSSOVER_HZ else 0


class Cutoffs:
    """Cutoffs of one model, each triple found once and kept.

    find(triples) returns {triple: fc_hz} for a list of triples.
    """

    def __init__(self, find):
        self.find = find
        self.known = {}

    def __call__(self, triples):
        missing = [triple for triple in dict.fromkeys(triples) if triple not in self.known]
        if missing:
            found = self.find(missing)
            if set(found) != set(missing):
                raise TuneError(f"the model gave {len(found)} cutoffs for {len(missing)} triples")
            self.known.update(found)
        return {triple: self.known[triple] for triple in triples}


def from_table(table):
    """Cutoffs read from a whole code map, {triple: fc_hz}."""
    def find(triples):
        if absent := [model.triple_name(triple) for triple in triples if triple not in table]:
            raise TuneError(f"the code map has no {', '.join(absent[:4])}")
        return {triple: table[triple] for triple in triples}
    return Cutoffs(find)


def from_model(card, name, header, folder, vdd):
    """Cutoffs simulated with the compiled model on demand, in the benches' fixture."""
    folder = pathlib.Path(folder)
    runs = itertools.count(1)

    def find(triples):
        return model.model_cutoffs(card, name, header, folder / f"run{next(runs)}", triples, vdd)
    return Cutoffs(find)


def corner_cutoffs(corner, card_path, folder):
    """Cutoffs of a card at one locked corner, with that corner's models in folder/header.spice."""
    setting = parse_corner(corner)
    card, name = read_card(card_path)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    return setting, from_model(card, name, header, folder, setting["vdd"])


def reach(cutoffs):
    """Lowest and highest cutoff: 50 pF with both codes 0, and 5 pF with both codes at the top."""
    ends = cutoffs([BOTTOM, TOP])
    return ends[BOTTOM], ends[TOP]


def middle(low, high):
    """Middle of a fine range in log frequency, the geometric mean of its ends."""
    return math.sqrt(low * high)


def choose_coarse(ranges, target):
    """Return the coarse code whose fine range holds the target nearest its middle.

    ranges is {coarse: (fine-0 cutoff, fine-31 cutoff)} on one load. A fine range holds the target
    when its fine-0 cutoff is at or below the target and its fine-31 cutoff at or above it. The
    distance to the middle is taken in log frequency, and a tie goes to the lower coarse code.
    """
    holding = [coarse for coarse, (low, high) in ranges.items() if low <= target <= high]
    if not holding:
        lowest = min((low for low, _ in ranges.values()), default=math.nan)
        highest = max((high for _, high in ranges.values()), default=math.nan)
        if not target >= lowest:
            where = f"below fine 0 of every coarse code ({lowest:.5g} Hz), the lowest cutoff"
        elif not target <= highest:
            where = f"above fine {TOP_FINE} of every coarse code ({highest:.5g} Hz), the highest cutoff"
        else:
            where = "in a gap between coarse codes"
        raise TuneError(f"{target:g} Hz is {where}")
    return min(holding, key=lambda coarse: (settings.distance(middle(*ranges[coarse]), target), coarse))


def tune(target, cutoffs):
    """Return ((select, coarse, fine), fc_hz) for a target cutoff.

    The load comes first, then the coarse code whose fine range holds the target nearest its middle
    in log frequency (see choose_coarse), then the fine code nearest the target in log frequency, a
    tie going to the higher code. The committed settings were chosen by settings.py with another
    rule, the lowest coarse code that holds the target, so the two may give different triples.
    """
    low, high = reach(cutoffs)
    if not low <= target <= high:
        raise TuneError(f"{target:g} Hz is outside the model's range, {low:.4g} Hz to {high:.5g} Hz")
    select = choose_load(target)
    ends = cutoffs([(select, coarse, fine) for coarse in range(TOP_COARSE + 1) for fine in (0, TOP_FINE)])
    ranges = {coarse: (ends[(select, coarse, 0)], ends[(select, coarse, TOP_FINE)])
              for coarse in range(TOP_COARSE + 1)}
    try:
        coarse = choose_coarse(ranges, target)
    except TuneError as error:
        raise TuneError(f"{LOADS[select]}: {error}") from None
    column = cutoffs([(select, coarse, fine) for fine in range(TOP_FINE + 1)])
    fine = settings.choose_fine({fine: fc for (_, _, fine), fc in column.items()}, target)
    return (select, coarse, fine), column[(select, coarse, fine)]


def routine_cutoffs(table):
    """The cutoffs that the routine can give: 50 pF ones below the crossover, 5 pF ones from it up."""
    return sorted(fc for (select, _, _), fc in table.items() if choose_load(fc) == select)


def largest_step(values, span=SPAN_HZ):
    """Largest ratio between adjacent cutoffs over a span, with its lower cutoff.

    The span runs from the highest cutoff at or below its start to the lowest at or above its end,
    so a target anywhere in it lies between two of the cutoffs compared.
    """
    values = sorted(values)
    start, stop = span
    if not values or values[0] > start or values[-1] < stop:
        raise TuneError(f"the cutoffs do not reach from {start:g} Hz to {stop:g} Hz")
    first = max(index for index, value in enumerate(values) if value <= start)
    last = min(index for index, value in enumerate(values) if value >= stop)
    pairs = [(values[index + 1] / values[index], values[index]) for index in range(first, last)]
    if not pairs:
        raise TuneError(f"no two cutoffs span {start:g} Hz to {stop:g} Hz")
    return max(pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the code triple for a target cutoff from the model.")
    parser.add_argument("--target", required=True, help="cutoff in Hz")
    parser.add_argument("--corner", default="tt", help="a locked corner (default tt)")
    parser.add_argument("--card", help="model card (default runs/model/artle_CORNER.lib)")
    arguments = parser.parse_args(argv)
    try:
        target = parse_target(arguments.target)
        card_path = pathlib.Path(arguments.card or CARDS / f"artle_{arguments.corner}.lib")
        corner, cutoffs = corner_cutoffs(arguments.corner, card_path, BUILD / arguments.corner)
        print(f"[tune] {card_path.name} at {arguments.corner} ({corner['temp']} C, {corner['vdd']} V), "
              f"50 pF below {CROSSOVER_HZ:g} Hz and 5 pF from there up", flush=True)
        low, high = reach(cutoffs)
        print(f"[tune] model range {low:.4g} Hz to {high:.5g} Hz", flush=True)
        (select, coarse, fine), fc = tune(target, cutoffs)
    except (TuneError, spice.SimulationError, model.ModelError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 2
    ends = cutoffs([(select, coarse, 0), (select, coarse, TOP_FINE)])
    low, high = ends[(select, coarse, 0)], ends[(select, coarse, TOP_FINE)]
    print(f"[tune] {LOADS[select]}, coarse {coarse} spans {low:.5g} to {high:.5g} Hz over its fine codes, "
          f"middle {middle(low, high):.5g} Hz", flush=True)
    print(f"target {target:g} Hz: select {select} ({LOADS[select]}), coarse {coarse}, fine {fine}, "
          f"model cutoff {fc:.5g} Hz ({100 * (fc / target - 1):+.2f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
