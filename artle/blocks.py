"""ARTLE block runs for the model fit."""

import math
import pathlib

import numpy as np

from artle import measure, spice

ROOT = spice.ROOT
FIXTURE = ROOT / "benches" / "fixture.spice"
TOP = ROOT / "spice" / "artle.spice"
OPTIONS = ".option gmin=1e-15 abstol=1e-15 reltol=1e-4"
DAC_OPTIONS = ".option reltol=1e-6 vntol=1e-8"
COARSE_CODES = 64
FINE_CODES = 32
INPUT_CM_V = 0.4
OUTPUT_V = 0.4

# Frequency grids
OTA_AC = (10, 1e-2, 1e7)
OUTPUT_AC = (10, 1e-2, 1e7)
BANK_AC = (10, 1e-1, 1e6)
NOISE_AC = (10, 1e-2, 1e4)

# Differential sweep of the OTA alone, in volts of vin - vout
SWEEP_V = 0.25
SWEEP_STEP_V = 0.0125

# Codes at which the OTA alone is run
SHARE_COARSE = (0, 4, 8, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 52, 56, 60, 63)
GRID_COARSE = (24, 40, 48, 56, 63)
GRID_FINE = (0, 8, 16, 24)
OUTPUT_POINTS = ("c00_f31", "c24_f31", "c48_f31", "c63_f31", "c63_f00", "c24_f00")
SWEEP_POINT = (28, 31)

# Output and common-mode levels: the sink's knee at three kept currents, the transconductance at the sweep point
KNEE_POINTS = ("c00_f00", "c28_f31", "c63_f31")
OUTPUT_SWEEP_V = (0.0, 0.5, 0.025)
COMMON_MODE_V = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7)


class BlockError(RuntimeError):
    """A block run that failed or gave no usable result."""


def sweep_rows(grid):
    per_decade, start, stop = grid
    return int(round(per_decade * math.log10(stop / start))) + 1


def deck_head(title, header, netlist, string=False):
    """Title, models, cells and options; string=True for a deck that holds the coarse string."""
    lines = [f"* {title}",
             f".include {pathlib.Path(header).resolve()}",
             f".include {pathlib.Path(netlist).resolve()}",
             f".include {FIXTURE}"]
    if string:
        lines += ["* noopiter goes straight to gmin stepping, because the first Newton step from zero can",
                  "* overflow in the coarse string's res_xhigh_po and ngspice prints that as an error",
                  OPTIONS + " noopiter"]
    else:
        lines.append(OPTIONS)
    return "\n".join(lines + [""])


def code_steps(prefix, count, code, vdd):
    """Control lines that set bench sources V<prefix>0.. to one code's levels."""
    return [f"alter V{prefix}{bit} dc={vdd * ((code >> bit) & 1):g}" for bit in range(count)]


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set numdgt=15", *lines, "quit", ".endc", ".end", ""])


def values(log, tag, count):
    """Rows of `count` numbers that a deck printed after `tag`."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != count + 1:
                raise BlockError(f"'{line.strip()}' has {len(fields) - 1} values, expected {count}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError as error:
                raise BlockError(f"'{line.strip()}' is not numeric") from error
    if not rows:
        raise BlockError(f"no '{tag}' lines in the log")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BlockError(f"'{tag}' lines hold NaN or inf")
    return table


def complex_table(path, grid):
    table = measure.read_table(path, 3, min_rows=2)
    rows = sweep_rows(grid)
    if len(table) != rows:
        raise BlockError(f"{path}: {len(table)} rows, expected {rows}")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def dac_run(header, netlist, folder, name, cells, bits, probes, vdd, string):
    """One .op a code of a DAC, each code set with alter.

    Returns a row a code of the probed values.
    """
    codes = 2 ** bits
    lines = [deck_head(f"ARTLE {name.replace('_', ' ')}", header, netlist, string=string),
             DAC_OPTIONS,
             "Vsupply vdd 0 {vdd}",
             *[f"Vb{bit} b{bit} 0 0" for bit in range(bits)],
             *cells,
             ""]
    steps = []
    for code in range(codes):
        steps += code_steps("b", bits, code, vdd)
        steps += ["op", f"echo {name}_point {code} " + " ".join(f"$&{probe}" for probe in probes)]
    log = spice.run("\n".join(lines) + control(steps), folder, name)
    table = values(log, f"{name}_point", len(probes) + 1)
    if list(table[:, 0]) != list(range(codes)):
        raise BlockError(f"{name} run did not print every code once")
    return table[:, 1:]


def coarse_dac(header, netlist, folder, vdd):
    """vkeep, vdump and vcasp at every coarse code, and the supply current of the string and its bias."""
    cells = ["Xreference vdd 0 ibias artle_reference",
             "Xbias vdd 0 ibias vt1 vbn vcasp artle_bias",
             "* The fine string at code 31 loads vt1 as in the filter; the string's cascodes sit on vt1",
             "Xfine vdd 0 vdd vdd vdd vdd vdd vt1 vt2 vbn artle_fine_dac",
             "* The string and its bias draw their supply through a meter",
             "Vstring vdd string_supply 0",
             "Xstring string_supply 0 ibias vt1 vsink vsource artle_string_bias",
             "Xdac string_supply 0 b0 b1 b2 b3 b4 b5 vkeep vdump ibias vt1 vsink vsource artle_coarse_dac"]
    table = dac_run(header, netlist, folder, "coarse_dac", cells, 6,
                    ["v(vkeep)", "v(vdump)", "v(vcasp)", "i(Vstring)"], vdd, string=True)
    return {"keep_v": table[:, 0], "dump_v": table[:, 1], "casp_v": float(np.mean(table[:, 2])),
            "supply_a": float(np.mean(table[:, 3])), "vdd_v": float(vdd)}


def fine_dac(header, netlist, folder, vdd):
    """vt1 and vt2 at every fine code, with the bias block that feeds the string."""
    cells = ["Xreference vdd 0 ibias artle_reference",
             "Xbias vdd 0 ibias vt1 vbn vcasp artle_bias",
             "Xdac vdd 0 b0 b1 b2 b3 b4 vt1 vt2 vbn artle_fine_dac"]
    table = dac_run(header, netlist, folder, "fine_dac", cells, 5, ["v(vt1)", "v(vt2)", "v(ibias)"], vdd,
                    string=False)
    return {"vt1_v": table[:, 0], "vt2_v": table[:, 1], "ibias_v": float(np.mean(table[:, 2]))}


def cap_bank(header, netlist, folder):
    """Admittance of the bank at top for both selects."""
    per_decade, start, stop = BANK_AC
    lines = [deck_head("ARTLE capacitor bank alone", header, netlist),
             ".param select=0",
             "Vsupply vdd 0 {vdd}",
             "Esel csel 0 vdd 0 {select}",
             f"Vtop top 0 dc {OUTPUT_V} ac 1",
             "Xbank vdd 0 top csel artle_cap_bank",
             ""]
    steps = []
    for select in (0, 1):
        if select:
            steps += [f"alterparam select={select}", "reset"]
        steps += [f"ac dec {per_decade} {start:g} {stop:g}", f"wrdata bank_{select}.txt i(Vtop)", "destroy all"]
    spice.run("\n".join(lines) + control(steps), folder, "cap_bank")
    result = {}
    for select in (0, 1):
        freq, current = complex_table(pathlib.Path(folder) / f"bank_{select}.txt", BANK_AC)
        # i(Vtop) flows into the source's positive end, so the bank's admittance is its negative
        result[select] = (freq, -current)
    return result


DIFFERENTIAL_DRIVE = (f"Vinp inp 0 dc {INPUT_CM_V} ac 0.5",
                      f"Vinn inn 0 dc {INPUT_CM_V} ac 0.5 180",
                      f"Vout out 0 dc {OUTPUT_V}")


def ota_lines(header, netlist, title, drive=DIFFERENTIAL_DRIVE):
    """The OTA alone with its bias, the fine string that loads vt1, and bench sources on every other gate.

    drive holds the sources on inp, inn and out.
    """
    return [deck_head(title, header, netlist),
            "Vsupply vdd 0 {vdd}",
            "Xreference vdd 0 ibias artle_reference",
            "* The bias block's vcasp driver loads a net of its own; the bench source sets vcasp",
            "Xbias vdd 0 ibias vt1 vbn vcasp_driver artle_bias",
            "* Fine string at code 31, its own vt2 left on a net of its own",
            "Xfine vdd 0 vdd vdd vdd vdd vdd vt1 vt2_string vbn artle_fine_dac",
            "Vkeep vkeep 0 0",
            "Vdump vdump 0 0",
            "Vt2 vt2 0 0",
            "Vcasp vcasp 0 0",
            *drive,
            "Xota vdd 0 inp inn out ibias vkeep vdump vt1 vt2 vcasp artle_ota",
            ""]


def set_point(point, casp):
    """Control lines that move the gate sources to one point.

    alter changes the sources in place, where alterparam would need a reset that parses the
    whole netlist again. Note that each .op still starts afresh from ngspice's initial junction
    voltages, not from the last solution, and goes through gmin stepping (about 0.3 s a point).
    """
    keep, dump, t2 = point
    return [f"alter Vkeep dc={keep:.9g}", f"alter Vdump dc={dump:.9g}", f"alter Vt2 dc={t2:.9g}",
            f"alter Vcasp dc={casp:.9g}"]


def ota_transconductance(header, netlist, folder, named_points, casp):
    """Short-circuit output current over differential input at each point, output held at 0.4 V.

    named_points maps a name to ((vkeep, vdump, vt2), wide). A wide point is swept from 10 mHz to
    10 MHz for the roll-off, the others are read at 10 mHz alone.
    """
    per_decade, start, stop = OTA_AC
    steps = []
    for index, (name, (point, wide)) in enumerate(named_points.items()):
        sweep = f"ac dec {per_decade} {start:g} {stop:g}" if wide else f"ac lin 1 {start:g} {start:g}"
        steps += set_point(point, casp)
        steps += ["op", f"echo ota_point {index} $&i(Vout) $&i(Vsupply)", sweep,
                  f"wrdata ota_{name}.txt i(Vout)", "destroy all"]
    log = spice.run("\n".join(ota_lines(header, netlist, "ARTLE OTA transconductance")) + control(steps),
                    folder, "ota_transconductance")
    operating = values(log, "ota_point", 3)
    if len(operating) != len(named_points):
        raise BlockError(f"OTA run printed {len(operating)} operating points for {len(named_points)} points")
    result = {}
    for index, (name, (_, wide)) in enumerate(named_points.items()):
        path = pathlib.Path(folder) / f"ota_{name}.txt"
        if wide:
            freq, current = complex_table(path, OTA_AC)
        else:
            table = measure.read_table(path, 3, min_rows=1)
            if len(table) != 1:
                raise BlockError(f"{path}: {len(table)} rows, expected 1")
            freq, current = table[:, 0], table[:, 1] + 1j * table[:, 2]
        # i(Vout) is the current that the OTA sources into out
        result[name] = {"freq": freq, "y": current, "offset_a": operating[index, 1],
                        "supply_a": -operating[index, 2], "wide": wide}
    return result


def ota_output(header, netlist, folder, named_points, casp):
    """Admittance of out with inn tied to it and inp moving with it, at each point.

    With no differential signal the transconductance drops out, so what is left is what the loop
    hangs on vout besides the load: the output conductance, the output capacitance and the
    capacitance of the inn gate.
    """
    per_decade, start, stop = OUTPUT_AC
    lines = ota_lines(header, netlist, "ARTLE OTA output admittance",
                      (f"Vinp inp 0 dc {INPUT_CM_V} ac 1", "Vinn inn out 0", f"Vout out 0 dc {OUTPUT_V} ac 1"))
    steps = []
    for name, point in named_points.items():
        steps += set_point(point, casp)
        steps += [f"ac dec {per_decade} {start:g} {stop:g}", f"wrdata output_{name}.txt i(Vout)",
                  "destroy all"]
    spice.run("\n".join(lines) + control(steps), folder, "ota_output")
    result = {}
    for name in named_points:
        freq, current = complex_table(pathlib.Path(folder) / f"output_{name}.txt", OUTPUT_AC)
        # i(Vout) flows into the source's positive end, so the admittance is its negative
        result[name] = {"freq": freq, "out": -current}
    return result


def ota_sweep(header, netlist, folder, point, casp):
    """Output current over a DC sweep of vin - vout, output held at 0.4 V."""
    count = int(round(2 * SWEEP_V / SWEEP_STEP_V)) + 1
    # Sweep inp alone with inn held, as the loop holds vout while vin moves
    steps = set_point(point, casp) + [
        f"dc Vinp {INPUT_CM_V - SWEEP_V:g} {INPUT_CM_V + SWEEP_V:g} {SWEEP_STEP_V:g}",
        "wrdata ota_sweep.txt i(Vout)", "destroy all"]
    lines = ota_lines(header, netlist, "ARTLE OTA differential sweep")
    spice.run("\n".join(lines) + control(steps), folder, "ota_sweep")
    table = measure.read_table(pathlib.Path(folder) / "ota_sweep.txt", 2, min_rows=count)
    if len(table) != count:
        raise BlockError(f"OTA sweep gave {len(table)} points, expected {count}")
    return table[:, 0] - INPUT_CM_V, table[:, 1]


def ota_levels(header, netlist, folder, named_points, sweep_point, casp):
    """Output current against the output level at zero input, and the transconductance against the common mode.

    named_points maps a name to (vkeep, vdump, vt2) for the output sweeps. The inputs stay at
    0.4 V while out is swept, so what changes is the sink side's headroom. For the common mode,
    inp, inn and out move together, as the loop moves them below the cutoff.
    """
    start, stop, step = OUTPUT_SWEEP_V
    count = int(round((stop - start) / step)) + 1
    steps = []
    for name, point in named_points.items():
        steps += set_point(point, casp) + [f"dc Vout {start:g} {stop:g} {step:g}", f"wrdata level_{name}.txt i(Vout)",
                                           "destroy all"]
    steps += set_point(sweep_point, casp)
    for index, level in enumerate(COMMON_MODE_V):
        steps += [f"alter Vinp dc={level:g}", f"alter Vinn dc={level:g}", f"alter Vout dc={level:g}",
                  "ac lin 1 0.01 0.01", f"wrdata common_{index}.txt i(Vout)", "destroy all"]
    spice.run("\n".join(ota_lines(header, netlist, "ARTLE OTA output and common-mode levels")) + control(steps),
              folder, "ota_levels")
    sweeps = {}
    for name in named_points:
        table = measure.read_table(pathlib.Path(folder) / f"level_{name}.txt", 2, min_rows=count)
        if len(table) != count:
            raise BlockError(f"output sweep {name} gave {len(table)} points, expected {count}")
        sweeps[name] = (table[:, 0], table[:, 1])
    common = []
    for index in range(len(COMMON_MODE_V)):
        table = measure.read_table(pathlib.Path(folder) / f"common_{index}.txt", 3, min_rows=1)
        if len(table) != 1:
            raise BlockError(f"common-mode run {index} gave {len(table)} rows, expected 1")
        common.append(table[0, 1])
    return {"output": sweeps, "common_v": np.array(COMMON_MODE_V), "common_y": np.array(common)}


def filter_noise(header, netlist, folder, setting):
    """Input-referred noise density of the whole filter at one setting, wired as the noise bench."""
    coarse, fine, select = setting
    per_decade, start, stop = NOISE_AC
    lines = [deck_head("ARTLE filter noise", header, netlist, string=True),
             f".include {TOP}",
             "Vsupply vdd 0 {vdd}",
             f"Vsource source 0 dc {INPUT_CM_V} ac 1",
             "Xfixture vdd 0 source vin vout ibias artle_fixture",
             f"Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse} fine={fine} "
             f"select={select}",
             "Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle",
             ""]
    steps = ["op", f"noise v(vout) Vsource dec {per_decade} {start:g} {stop:g}", "setplot noise1",
             "wrdata filter_noise.txt inoise_spectrum", "destroy all"]
    spice.run("\n".join(lines) + control(steps), folder, "filter_noise")
    table = measure.read_table(pathlib.Path(folder) / "filter_noise.txt", 2, min_rows=2)
    if len(table) != sweep_rows(NOISE_AC):
        raise BlockError(f"noise run gave {len(table)} points, expected {sweep_rows(NOISE_AC)}")
    return table[:, 0], table[:, 1]


def ota_points(coarse, fine):
    """Named OTA points: the share at fine 31, the copy curve at coarse 0, and a grid between."""
    keep, dump, vt2 = coarse["keep_v"], coarse["dump_v"], fine["vt2_v"]
    named = {}
    for code in SHARE_COARSE:
        named[f"c{code:02d}_f31"] = ((keep[code], dump[code], vt2[31]), True)
    for code in range(FINE_CODES - 1):
        named[f"c00_f{code:02d}"] = ((keep[0], dump[0], vt2[code]), code in GRID_FINE)
    for code in GRID_COARSE:
        for fine_code in GRID_FINE:
            named[f"c{code:02d}_f{fine_code:02d}"] = ((keep[code], dump[code], vt2[fine_code]), True)
    return named


def collect_cutoff(header, netlist, folder, vdd):
    """The block runs that set the model's cutoff: both DACs, the bank and the OTA's admittances."""
    folder = pathlib.Path(folder)
    print("[blocks] coarse DAC alone, 64 codes", flush=True)
    coarse = coarse_dac(header, netlist, folder, vdd)
    print("[blocks] fine DAC with its bias, 32 codes", flush=True)
    fine = fine_dac(header, netlist, folder, vdd)
    print("[blocks] capacitor bank alone, both selects", flush=True)
    bank = cap_bank(header, netlist, folder)
    named = ota_points(coarse, fine)
    print(f"[blocks] OTA alone, transconductance at {len(named)} points", flush=True)
    transconductance = ota_transconductance(header, netlist, folder, named, coarse["casp_v"])
    output_points = {name: named[name][0] for name in OUTPUT_POINTS}
    print(f"[blocks] OTA alone, output admittance at {len(output_points)} points", flush=True)
    output = ota_output(header, netlist, folder, output_points, coarse["casp_v"])
    return {"coarse": coarse, "fine": fine, "bank": bank, "points": named,
            "transconductance": transconductance, "output": output}


def collect(header, netlist, folder, setting_50hz, vdd):
    """Every block run that the fit reads, at the corner that header sets."""
    folder = pathlib.Path(folder)
    data = collect_cutoff(header, netlist, folder, vdd)
    sweep_name = f"c{SWEEP_POINT[0]:02d}_f{SWEEP_POINT[1]:02d}"
    print(f"[blocks] OTA alone, differential sweep at {sweep_name}", flush=True)
    data["sweep"] = ota_sweep(header, netlist, folder, data["points"][sweep_name][0], data["coarse"]["casp_v"])
    print(f"[blocks] OTA alone, output sweeps at {', '.join(KNEE_POINTS)} and common-mode levels at {sweep_name}",
          flush=True)
    data["levels"] = ota_levels(header, netlist, folder, {name: data["points"][name][0] for name in KNEE_POINTS},
                                data["points"][sweep_name][0], data["coarse"]["casp_v"])
    print(f"[blocks] whole filter, noise at coarse {setting_50hz[0]}, fine {setting_50hz[1]}", flush=True)
    data["noise"] = filter_noise(header, netlist, folder, setting_50hz)
    return data
