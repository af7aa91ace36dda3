#!/usr/bin/env python3
"""SKY130 gm/ID tables."""

import argparse
import math
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from artle import spice  # noqa: E402
from artle.measure import MeasurementError, read_table  # noqa: E402

CORNER = "tt"
TEMPERATURE = 27.0
WIDTH = 10.0
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
DRAIN_VOLTAGES = [0.9, 0.2]
GATE_STOP = 1.8
GATE_STEP = 0.005
CSV_STRIDE = 2
TARGETS = [25.0, 20.0, 15.0, 10.0, 5.0]
QUANTITIES = ["id", "gm", "gds", "cgg"]
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
DRAIN_STEP = 0.005
DERIVATIVE_TOLERANCE = 0.03
REBOUND_LIMIT = 0.01
THERMAL_VOLTAGE = 1.380649e-23 * (TEMPERATURE + 273.15) / 1.602176634e-19


class SweepError(RuntimeError):
    """A sweep whose output does not pass its checks."""


def instance(length):
    return "xm" + f"{length:g}".replace(".", "p")


def probe(device, length, quantity):
    return f"@m.{instance(length)}.m{DEVICES[device]}[{quantity}]"


def deck(device, drain):
    model = DEVICES[device]
    diffusion = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    geometry = f"w={WIDTH:g} ad={diffusion:g} as={diffusion:g} pd={perimeter:g} ps={perimeter:g}"
    if device == "nfet":
        sources = ["vgs g 0 0", f"vds d 0 {drain:g}"]
        pins = "d g 0 0"
    else:
        sources = ["vsup s 0 {vdd}", "vgs s g 0", f"vds s d {drain:g}"]
        pins = "d g s s"
    devices = [f"{instance(length)} {pins} {model} l={length:g} {geometry}" for length in LENGTHS]
    vectors = " ".join(probe(device, length, quantity)
                       for length in LENGTHS for quantity in QUANTITIES)
    return "\n".join([
        f"* gm/ID sweep {device} |Vds| = {drain:g} V",
        spice.header(CORNER, temp=TEMPERATURE).rstrip(),
        *sources,
        *devices,
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        f"save {vectors}",
        f"dc vgs 0 {GATE_STOP:g} {GATE_STEP:g}",
        f"wrdata sweep.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def sweep(device, drain, work):
    folder = work / f"{device}_vds{drain * 1000:.0f}mv"
    spice.run(deck(device, drain), folder, "sweep")
    points = int(round(GATE_STOP / GATE_STEP)) + 1
    columns = 2 * len(LENGTHS) * len(QUANTITIES)
    table = read_table(folder / "sweep.txt", columns, min_rows=points)
    if table.shape[0] != points:
        raise SweepError(f"{device} at {drain:g} V gave {table.shape[0]} points, expected {points}")

    # Check the sweep variable in every x column
    gate = table[:, 0]
    expected = np.arange(points) * GATE_STEP
    if np.abs(table[:, 0::2] - expected[:, None]).max() > 1e-9:
        raise SweepError(f"{device} at {drain:g} V: x columns do not follow the {GATE_STEP:g} V sweep")

    results = {}
    for position, length in enumerate(LENGTHS):
        base = 2 * len(QUANTITIES) * position
        results[length] = {quantity: np.abs(table[:, base + 2 * index + 1])
                           for index, quantity in enumerate(QUANTITIES)}
    return gate, results


def checked_sweep(device, drain, work):
    """Sweep at |Vds| and at |Vds| +- DRAIN_STEP, and check gm and gds against dID."""
    gate, results = sweep(device, drain, work)
    _, above = sweep(device, drain + DRAIN_STEP, work)
    _, below = sweep(device, drain - DRAIN_STEP, work)
    for length, values in results.items():
        label = f"{device} L = {length:g} um |Vds| = {drain:g} V"
        for quantity in ("id", "gm", "gds"):
            if np.any(values[quantity] <= 0):
                raise SweepError(f"{label}: {quantity} is zero at some point")
        if np.any(np.diff(values["id"]) <= 0):
            raise SweepError(f"{label}: ID does not rise with |Vgs|")

        # Compare operating-point values over the tabulated range
        ratio = values["gm"] / values["id"]
        inside = (ratio >= min(TARGETS)) & (ratio <= max(TARGETS))
        inside[[0, -1]] = False
        if not inside.any():
            raise SweepError(f"{label}: gm/ID never lies between {min(TARGETS):g} and {max(TARGETS):g}")
        derivatives = {
            "gm": np.gradient(values["id"], gate),
            "gds": (above[length]["id"] - below[length]["id"]) / (2 * DRAIN_STEP),
        }
        for quantity, derivative in derivatives.items():
            error = np.abs(derivative[inside] / values[quantity][inside] - 1).max()
            if error > DERIVATIVE_TOLERANCE:
                raise SweepError(f"{label}: operating-point {quantity} disagrees with the "
                                 f"numerical derivative of ID by {error:.1%}")
    return gate, results


def crossing(gate, values, length, target):
    """Interpolate the first point past the gm/ID peak where gm/ID falls to target."""
    ratio = values["gm"] / values["id"]
    peak = int(np.argmax(ratio))
    if ratio[peak] < target:
        return None
    falling = np.flatnonzero(ratio[peak:] <= target)
    if falling.size == 0:
        return None
    high = peak + int(falling[0])
    if high == peak:
        return None
    low = high - 1
    fraction = (ratio[low] - target) / (ratio[low] - ratio[high])

    def between(array, logarithmic=False):
        if logarithmic:
            return math.exp(math.log(array[low]) + fraction * math.log(array[high] / array[low]))
        return array[low] + fraction * (array[high] - array[low])

    density = values["id"] / (WIDTH / length)
    return {
        "density": between(density, logarithmic=True),
        "gate": between(gate),
        "intrinsic": between(values["gm"] / values["gds"], logarithmic=True),
        "cgg": between(values["cgg"]) / (WIDTH * length),
    }


def rebound(gate, values):
    """Return the largest rise of gm/ID past its peak as (start, stop, level, rise), if any."""
    ratio = values["gm"] / values["id"]
    peak = int(np.argmax(ratio))
    best = None
    start = None
    for index in range(peak + 1, ratio.size + 1):
        rising = index < ratio.size and ratio[index] > ratio[index - 1]
        if rising and start is None:
            start = index - 1
        elif not rising and start is not None:
            rise = ratio[index - 1] - ratio[start]
            if best is None or rise > best[3]:
                best = (gate[start], gate[index - 1], ratio[start], rise)
            start = None
    return best


def write_csv(path, sweeps):
    lines = ["# generated by tools/gmid.py from ngspice .dc sweeps, sky130A tt 27 C, W = 10 um, "
             f"every {CSV_STRIDE * GATE_STEP * 1000:g} mV",
             "device,l_um,vds_v,vgs_v,id_a,gm_id_per_v,gm_gds,density_a,cgg_f_per_um2"]
    for (device, drain), (gate, results) in sweeps.items():
        for length, values in results.items():
            for index in range(0, gate.size, CSV_STRIDE):
                lines.append(",".join([
                    device, f"{length:g}", f"{drain:g}", f"{gate[index]:.3f}",
                    f"{values['id'][index]:.5e}",
                    f"{values['gm'][index] / values['id'][index]:.5g}",
                    f"{values['gm'][index] / values['gds'][index]:.5g}",
                    f"{values['id'][index] * length / WIDTH:.5e}",
                    f"{values['cgg'][index] / (WIDTH * length) * 1e15:.5g}",
                ]))
    path.write_text("\n".join(lines) + "\n")


def cell(point, key, scale, form):
    return "-" if point is None else format(point[key] * scale, form)


def write_summary(path, sweeps):
    lines = ["# generated by tools/gmid.py from ngspice .dc sweeps, sky130A tt 27 C, W = 10 um",
             "",
             "Values are read at the first |Vgs| above the gm/ID peak where gm/ID falls to each "
             "target. Density is ID/(W/L) in uA, and n is 1/(UT * peak gm/ID) with UT = "
             f"{THERMAL_VOLTAGE * 1000:.3f} mV. A dash marks a target the device never reaches.",
             ""]
    columns = "".join(f" | {target:>4g}: {'ID/(W/L)':>9} {'|Vgs|':>6} {'gm/gds':>7}"
                      for target in TARGETS)
    for (device, drain), (gate, results) in sweeps.items():
        lines.append(f"{device} |Vds| = {drain:g} V, gm/ID targets in 1/V")
        lines.append(f"{'device':6} {'L um':>5} {'n':>5}{columns}")
        for length, values in results.items():
            slope = 1 / (THERMAL_VOLTAGE * (values["gm"] / values["id"]).max())
            row = f"{device:6} {length:>5g} {slope:>5.2f}"
            for target in TARGETS:
                point = crossing(gate, values, length, target)
                row += (f" | {'':4}  {cell(point, 'density', 1e6, '>9.4g')}"
                        f" {cell(point, 'gate', 1, '>6.3f')} {cell(point, 'intrinsic', 1, '>7.1f')}")
            lines.append(row)
        for length, values in results.items():
            rise = rebound(gate, values)
            if rise and rise[3] >= REBOUND_LIMIT:
                lines.append(f"Note that gm/ID of L = {length:g} um rises again by {rise[3]:.2f} 1/V "
                             f"near {rise[2]:.1f} 1/V between |Vgs| = {rise[0]:.3f} and "
                             f"{rise[1]:.3f} V.")
        lines.append("")

    lines.append("Gate capacitance cgg/(W*L) in fF/um2 at |Vds| = 0.9 V")
    lines.append(f"{'device':6} {'L um':>5}" + "".join(f" {f'gm/ID {target:g}':>10}" for target in TARGETS))
    for (device, drain), (gate, results) in sweeps.items():
        if drain != DRAIN_VOLTAGES[0]:
            continue
        for length, values in results.items():
            row = f"{device:6} {length:>5g}"
            for target in TARGETS:
                row += f" {cell(crossing(gate, values, length, target), 'cgg', 1e15, '>10.3f')}"
            lines.append(row)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID tables of the SKY130 1.8 V devices.")
    parser.add_argument("--work", type=pathlib.Path, default=spice.ROOT / "build" / "gmid",
                        help="folder for decks and ngspice logs")
    parser.add_argument("--out", type=pathlib.Path, default=spice.ROOT / "runs" / "gmid",
                        help="folder for the CSV and the summary")
    arguments = parser.parse_args(argv)

    sweeps = {}
    try:
        for device in DEVICES:
            for drain in DRAIN_VOLTAGES:
                start = time.monotonic()
                print(f"sweeping {device} at |Vds| = {drain:g} V and +-{DRAIN_STEP * 1000:g} mV, "
                      f"{len(LENGTHS)} lengths", flush=True)
                sweeps[device, drain] = checked_sweep(device, drain, arguments.work)
                print(f"  done in {time.monotonic() - start:.1f} s", flush=True)
    except (spice.SimulationError, MeasurementError, SweepError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the tables
    arguments.out.mkdir(parents=True, exist_ok=True)
    write_csv(arguments.out / "gmid_tt_27C.csv", sweeps)
    write_summary(arguments.out / "summary.txt", sweeps)
    for name in ("gmid_tt_27C.csv", "summary.txt"):
        path = arguments.out / name
        print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
