"""ARTLE model and transistor runs over code triples."""

import pathlib

import numpy as np

from artle import blocks, measure, spice

ROOT = spice.ROOT
MODEL_SOURCE = ROOT / "model" / "artle.va"
MODEL_BINARY = ROOT / "build" / "model" / "artle.osdi"
SWEEP = (20, 1e-3, 1e7)
CODE_PINS = [f"c{bit}" for bit in range(6)] + [f"f{bit}" for bit in range(5)] + ["sel"]

# Code triples (select, coarse, fine) of the model bench: both loads, both DACs, and the top 5 pF codes
SPREAD_COARSE = (0, 9, 18, 27, 36, 45, 54, 63)
TOP_COARSE = (58, 60, 62)
FINE_ZERO_COARSE = (0, 21, 42, 63)
COLUMNS_50P = ((21, 16), (42, 16))
COLUMNS_5P = ((21, 8), (21, 16), (21, 24), (63, 8), (63, 16), (63, 24))


class ModelError(RuntimeError):
    """A model or transistor sweep that failed or gave no cutoff."""


def bench_triples():
    triples = []
    for select, columns in ((1, COLUMNS_50P), (0, COLUMNS_5P)):
        triples += [(select, coarse, 31) for coarse in SPREAD_COARSE]
        triples += [(select, coarse, 0) for coarse in FINE_ZERO_COARSE]
        triples += [(select, coarse, fine) for coarse, fine in columns]
    triples += [(0, coarse, 31) for coarse in TOP_COARSE]
    return sorted(set(triples), key=lambda triple: (-triple[0], triple[1], triple[2]))


def every_triple():
    """All 4096 triples of the code map."""
    return [(select, coarse, fine) for select in (1, 0) for coarse in range(64) for fine in range(32)]


def triple_name(triple):
    select, coarse, fine = triple
    return f"s{select}_c{coarse:02d}_f{fine:02d}"


def levels(triple, vdd):
    """Pin levels of one triple, in the order of CODE_PINS."""
    select, coarse, fine = triple
    bits = [(coarse >> bit) & 1 for bit in range(6)] + [(fine >> bit) & 1 for bit in range(5)] + [select]
    return [vdd * bit for bit in bits]


def code_sources(triple=None, vdd=0.0):
    """Code pin sources, at zero for alter, or at one triple's levels."""
    values = levels(triple, vdd) if triple else [0.0] * len(CODE_PINS)
    return [f"V{pin} {pin} 0 {value:g}" for pin, value in zip(CODE_PINS, values)]


def sweep_steps(triples, vdd, prefix):
    """Control lines that set each triple's pins with alter and write its response."""
    per_decade, start, stop = SWEEP
    steps = []
    for triple in triples:
        for pin, level in zip(CODE_PINS, levels(triple, vdd)):
            steps.append(f"alter V{pin} dc={level:g}")
        name = triple_name(triple)
        steps += [f"ac dec {per_decade} {start:g} {stop:g}", f"wrdata {prefix}_{name}.txt v(vout)",
                  f"echo {prefix}_done {name}", "destroy all"]
    return steps


def cutoffs(folder, prefix, triples):
    rows = blocks.sweep_rows(SWEEP)
    found = {}
    for triple in triples:
        path = pathlib.Path(folder) / f"{prefix}_{triple_name(triple)}.txt"
        table = measure.read_table(path, 3, min_rows=measure.MIN_CUTOFF_POINTS)
        if len(table) != rows:
            raise ModelError(f"{path}: {len(table)} rows, expected {rows}")
        found[triple] = measure.cutoff_hz(table[:, 0], np.hypot(table[:, 1], table[:, 2]))
    return found


def transistor_cutoffs(header, netlist, folder, triples, vdd):
    """Cutoff of the whole filter on transistors at each triple."""
    pins = " ".join(CODE_PINS)
    lines = [blocks.deck_head("ARTLE filter on transistors over code triples", header, netlist, string=True),
             f".include {blocks.TOP}",
             "Vsupply vdd 0 {vdd}",
             f"Vsource source 0 dc {blocks.INPUT_CM_V} ac 1",
             "Xfixture vdd 0 source vin vout ibias artle_fixture",
             *code_sources(),
             f"Xfilter vdd 0 vin vout ibias {pins} artle",
             ""]
    spice.run("\n".join(lines) + blocks.control(sweep_steps(triples, vdd, "transistors")), folder, "transistors")
    return cutoffs(folder, "transistors", triples)


def model_lines(card, name, header, source=f"Vsource source 0 dc {blocks.INPUT_CM_V} ac 1", triple=None, vdd=0.0):
    """Deck lines that load the compiled model and place it in the bench fixture.

    source is the line that drives the fixture's source node. The code pins sit at zero for
    alter, or at the levels of triple on a supply of vdd.
    """
    pins = " ".join(CODE_PINS)
    lines = [".control", f"pre_osdi {MODEL_BINARY}", ".endc", card,
             f".include {pathlib.Path(header).resolve()}",
             f".include {blocks.FIXTURE}",
              "Vsupply vdd 0 {vdd}",
              source,
              "Xfixture vdd 0 source vin vout ibias artle_fixture",
              *code_sources(triple, vdd),
              f"Nfilter vdd 0 vin vout ibias {pins} {name}",
              ""]
    return lines


def model_cutoffs(card, name, header, folder, triples, vdd):
    """Cutoff of the compiled model at each triple, with the same fixture as the transistors."""
    if not MODEL_BINARY.is_file():
        raise ModelError(f"{MODEL_BINARY} is missing, run make model")
    lines = ["* ARTLE model over code triples", *model_lines(card, name, header)]
    spice.run("\n".join(lines) + blocks.control(sweep_steps(triples, vdd, "model")), folder, "model")
    return cutoffs(folder, "model", triples)


def worst_error(model, transistors):
    """Largest relative cutoff error of the model, in percent, and its triple."""
    if set(model) != set(transistors):
        raise ModelError("model and transistor sweeps cover different triples")
    errors = {triple: 100.0 * (model[triple] / transistors[triple] - 1.0) for triple in model}
    worst = max(errors, key=lambda triple: abs(errors[triple]))
    return worst, errors[worst], errors
