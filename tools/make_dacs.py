#!/usr/bin/env python3
"""ARTLE string DAC generator."""

import argparse
import math
import pathlib
import re
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Coarse DAC figures. The string hangs from vdd under a PMOS replica and carries a current of
# a PTAT part and a flat part, each a voltage over a res_xhigh_po of the string's width, so the
# tap pitch is a voltage times a resistor ratio. The gap between the keep half and the dump half
# carries the PTAT copy of the gap source less the string current, so the pitch and the gap
# together follow the temperature law of the coarse step (doc/design_notes.rst, "Temperature law
# of the coarse step"): 0.58 of a PTAT step, pivoted about Vgc = 64 mV.
COARSE_STEP_VOLT = 2.869e-3
COARSE_STRING_AMPERE = 49.4e-9
COARSE_GAP_OHM = 3.0e6
COARSE_FLAT_OHM = 3.6e6
COARSE_CENTER_BELOW_VDD = 1.14
COARSE_HALF_SEGMENTS = 63
COARSE_WIDTH = 1.41

# Fine DAC figures, offsets below vt1 for codes 30 down to 0. No derivation of the offsets is
# recorded, so take them as set by hand. Code 31 is vt1 itself, and the offsets space the cutoff
# in equal ratios of about 3.1 % a code along the incremental copy curve, which steepens with the
# offset, so the steps shrink from 22.4 mV to 2.9 mV. A tt sweep of vt1 - vt2 at coarse 21 and
# 50 pF puts exactly equal ratios between the same ends 0.1 to 1.6 mV above these values, and the
# code map gives fine steps of 2.4 to 3.5 % (runs/codemap/summary.txt).
FINE_OFFSETS_MV = [
    22.4, 37.0, 47.9, 56.7, 64.5, 71.8, 78.4, 84.3, 90.1, 95.5, 100.9,
    105.6, 110.3, 114.9, 119.4, 123.6, 127.6, 131.6, 135.4, 139.3, 142.9,
    146.5, 150.1, 153.4, 156.7, 159.9, 163.0, 166.0, 169.1, 172.0, 174.9,
]
FINE_STRING_AMPERE = 100e-9
FINE_WIDTH = 0.35

# Device sizes (um)
PASS_SIZE = (0.42, 0.15)
INVERTER_N_SIZE = (0.42, 0.15)
INVERTER_P_SIZE = (0.42, 0.5)
SINK_SIZE = (2, 8)
WIRE_FARAD = "20f"
COARSE_PASS_REASON = "minimum, settles 3 pF in 13 us at ss 0 C"
FINE_PASS_REASON = "minimum, vt2 has no DC load"

# res_xhigh_po model at nominal parameters
XHIGH_SHEET_OHM = 2000.0
XHIGH_HEAD_OHM_UM = 188.2
XHIGH_HEAD_TEMPCO = (-4.3e-4, -1.3e-5, 25.0)
XHIGH_SUBSTRATE = (1.2, 41.26e-3, 8.697e-3, 24.0, 39.86)

# res_xhigh_po body temperature coefficients of the kit, which ngspice does not apply
XHIGH_BODY_TEMPCO = (-1.47e-3, 2.7e-6, 25.0)

# res_high_po model at nominal parameters
HIGH_SHEET_OHM = 325.0
HIGH_HEAD_SHEET_OHM = 345.8312
HIGH_BODY_TEMPCO = (0.514e-3, 0.122e-5, 30.0)

# Size at the tt corner
SIZING_CELSIUS = 27.0
SIZING_VDD = 1.8
GRID_UM = 0.005
MIN_LENGTH_UM = 0.5

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
POLY_CAP_CELL = "sky130_fd_pr__model__parasitic__cap_p2ps"

# Netlist inputs, named in each netlist's header
COARSE_INPUTS = [
    "COARSE_STEP_VOLT", "COARSE_STRING_AMPERE", "COARSE_GAP_OHM", "COARSE_FLAT_OHM", "COARSE_CENTER_BELOW_VDD",
    "COARSE_HALF_SEGMENTS", "COARSE_WIDTH", "XHIGH_SHEET_OHM", "XHIGH_HEAD_OHM_UM", "XHIGH_HEAD_TEMPCO",
    "XHIGH_SUBSTRATE", "SIZING_CELSIUS", "SIZING_VDD", "GRID_UM", "MIN_LENGTH_UM", "PASS_SIZE",
    "INVERTER_N_SIZE", "INVERTER_P_SIZE", "WIRE_FARAD",
]
FINE_INPUTS = [
    "FINE_OFFSETS_MV", "FINE_STRING_AMPERE", "FINE_WIDTH", "HIGH_SHEET_OHM", "HIGH_HEAD_SHEET_OHM",
    "HIGH_BODY_TEMPCO", "SIZING_CELSIUS", "GRID_UM", "MIN_LENGTH_UM", "SINK_SIZE", "PASS_SIZE",
    "INVERTER_N_SIZE", "INVERTER_P_SIZE", "WIRE_FARAD",
]


def temperature_factor(tempco, celsius):
    first, second, nominal = tempco
    delta = celsius - nominal
    return 1 + first * delta + second * delta * delta


def crowded_width(width, drawn_offset):
    return width + drawn_offset - 0.0672 * max(0.69 - width, 0)


def substrate_factor(low_volt):
    offset, scale, slope, plateau, shift = XHIGH_SUBSTRATE
    value = offset + scale * math.tanh(slope * (min(-2 * low_volt, plateau) + shift))
    return value / (offset + scale * math.tanh(slope * shift))


# Resistor lines as (fixed ohm, ohm per um of drawn length) at SIZING_CELSIUS. The ends do
# not scale with length, so long and short pieces in one string are sized through these.
def xhigh_line(width, low_volt):
    # The model reads its substrate term at the low end (r1) only, so a long piece takes the
    # value of its bottom node; the term is kept here for that reason. ngspice applies the
    # tempco to the two heads only, not to the voltage-dependent body.
    wcrowd = crowded_width(width, -0.056)
    head = XHIGH_HEAD_OHM_UM / (wcrowd + 1.41) * temperature_factor(XHIGH_HEAD_TEMPCO, SIZING_CELSIUS)
    per_um = XHIGH_SHEET_OHM / wcrowd * substrate_factor(low_volt)
    return 2 * head - 0.0592 * per_um, per_um


def high_line(width, low_volt):
    # One head without tempco, and a body 0.247 um longer than drawn; no voltage terms
    wcrowd = crowded_width(width, -0.001)
    head = HIGH_HEAD_SHEET_OHM / (wcrowd + 0.1558)
    per_um = HIGH_SHEET_OHM / wcrowd * temperature_factor(HIGH_BODY_TEMPCO, SIZING_CELSIUS)
    return head + 0.247 * per_um, per_um


RESISTOR_LINES = {"xhigh": xhigh_line, "high": high_line}


def resistor_cell(kind, width):
    if kind == "xhigh":
        return "sky130_fd_pr__res_xhigh_po_" + f"{width:.2f}".replace(".", "p")
    return f"sky130_fd_pr__res_high_po w={width:g}"


def resistance(kind, width, length, low_volt=0.0):
    fixed, per_um = RESISTOR_LINES[kind](width, low_volt)
    return fixed + per_um * length


def length_for(kind, width, ohm, low_volt=0.0):
    fixed, per_um = RESISTOR_LINES[kind](width, low_volt)
    length = (ohm - fixed) / per_um
    if length < MIN_LENGTH_UM:
        raise ValueError(f"{ohm:.0f} ohm needs l = {length:.3f} um, below the {MIN_LENGTH_UM} um minimum")
    return round(length / GRID_UM) * GRID_UM


def fet(name, drain, gate, source, body, cell, size, reason, multiple=1):
    width, length = size
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    count = f" m={multiple}" if multiple > 1 else ""
    return (f"X{name} {drain} {gate} {source} {body} {cell} w={width:g} l={length:g}{count} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} $ {reason}")


def inverters(bits):
    lines = []
    for bit in bits:
        lines.append(fet(f"inv_{bit}_p", f"{bit}_n", bit, "vdd", "vdd", PFET, INVERTER_P_SIZE,
                         "static bit, long to cut hot leakage"))
        lines.append(fet(f"inv_{bit}_n", f"{bit}_n", bit, "vss", "vss", NFET, INVERTER_N_SIZE,
                         "static bit, minimum"))
    return lines


def pass_tree(prefix, leaves, bits, output, reason):
    """Binary nfet selector, first bit at the leaves, leaves indexed by code."""
    lines = []
    level = list(leaves)
    for depth, bit in enumerate(bits):
        last = depth == len(bits) - 1
        merged = []
        for index in range(len(level) // 2):
            node = output if last else f"{prefix}{depth + 1}_{index}"
            low, high = level[2 * index], level[2 * index + 1]
            lines.append(fet(f"{prefix}{depth + 1}_{index}_0", node, f"{bit}_n", low, "vss", NFET,
                             PASS_SIZE, reason))
            lines.append(fet(f"{prefix}{depth + 1}_{index}_1", node, bit, high, "vss", NFET,
                             PASS_SIZE, reason))
            merged.append(node)
        level = merged
    return lines


def coarse_string():
    """Pieces of the string and its flat resistor as (high node, low node, length, low node volt, reason)."""
    center = SIZING_VDD - COARSE_CENTER_BELOW_VDD
    half = COARSE_HALF_SEGMENTS

    # One pitch for every segment, sized at the centre level
    segment_ohm = COARSE_STEP_VOLT / COARSE_STRING_AMPERE
    segment_length = length_for("xhigh", COARSE_WIDTH, segment_ohm, center)
    pitch = f"one tap pitch, {segment_ohm / 1e3:.2f} kohm"

    # Keep half from the top down, gap, dump half down to the sinks
    pieces = []
    for index in range(half):
        low_volt = center + COARSE_STEP_VOLT * (half - index - 1)
        pieces.append((f"keep{index}", f"keep{index + 1}", segment_length, low_volt, pitch))
    gap_length = length_for("xhigh", COARSE_WIDTH, COARSE_GAP_OHM, center)
    pieces.append((f"keep{half}", f"dump{half}", gap_length, center,
                   f"gap, {COARSE_GAP_OHM / 1e6:.2f} Mohm, carries the gap source less the string current"))
    for index in range(half, 0, -1):
        low_volt = center - COARSE_STEP_VOLT * (half - index + 1)
        pieces.append((f"dump{index}", f"dump{index - 1}", segment_length, low_volt, pitch))

    # Flat part of the string current, the lvt sink's source resistor
    flat_length = length_for("xhigh", COARSE_WIDTH, COARSE_FLAT_OHM, 0.0)
    pieces.append(("flat", "vss", flat_length, 0.0,
                   f"{COARSE_FLAT_OHM / 1e6:.2f} Mohm under the lvt sink, the flat part of the string current"))
    return pieces


def resistor_lines(prefix, kind, width, pieces):
    cell = resistor_cell(kind, width)
    return [f"X{prefix}{index} {high} {low} vss {cell} l={length:.3f} $ {reason}"
            for index, (high, low, length, _, reason) in enumerate(pieces)]


def ideal_lines(prefix, width, pieces, tempco=False):
    """res_xhigh_po pieces as plain resistors of the same value, with the kit's end capacitors."""
    lines = []
    for index, (high, low, length, low_volt, reason) in enumerate(pieces):
        ohm = resistance("xhigh", width, length, low_volt)
        if tempco:
            first, second, nominal = XHIGH_BODY_TEMPCO
            lines.append(f"R{prefix}{index} {high} {low} {ohm:.7g} tc1={first:g} tc2={second:g} $ {reason}")
        else:
            lines.append(f"R{prefix}{index} {high} {low} {ohm:.7g} $ {reason}")

        # Keep the kit's poly capacitance, half at each end on the drawn width less 0.056 um
        for end, node in (("a", high), ("b", low)):
            lines.append(f"X{prefix}{index}{end} {node} vss {POLY_CAP_CELL} w={width - 0.056:g} "
                         f"l={length + 2.08:.3f} m=0.5")
    return lines


def input_lines(names, command="make dacs"):
    """Comment lines that give the generator constants a netlist was typed out from."""
    lines = [f"* Edit tools/make_dacs.py and run {command}, not this file. Generator inputs:"]
    for name in names:
        text = f"*   {name} = {globals()[name]!r}"
        lines.extend(textwrap.wrap(text, 100, subsequent_indent="*     ", break_on_hyphens=False))
    return lines


def string_devices():
    """Replica at the top, sinks at the bottom and the gap source and sink."""
    half = COARSE_HALF_SEGMENTS
    return [
        "* Replica of the mirror unit and steering device above the steering gates, so vdd - Vc follows",
        "* the PMOS thresholds: 1.14 V at 27 C and tt, today's 1.13 V at 1.7 V within 10 mV",
        fet("replica_mirror_a", "replica_a", f"keep{half}", "vdd", "vdd", PFET, (4, 16),
            "mirror unit, twice its density in the core; gate at the centre"),
        fet("replica_mirror_b", "replica_b", f"keep{half}", "replica_a", "vdd", PFET, (4, 16), "stacked"),
        fet("replica_mirror_c", "replica", f"keep{half}", "replica_b", "vdd", PFET, (4, 16), "stacked"),
        fet("replica_steering", "keep0", "keep0", "replica", "vdd", PFET, (131, 3),
            "steering device at the core's density, 0.38 nA/um"),
        "",
        "* Bottom sink: a PTAT copy of the loop's diode and a flat lvt branch, which move by 0.58 of a PTAT step",
        fet("sink_ptat", "sink_ptat_x", "vsink", "vss", "vss", NFET, (4, 8), "copy of the loop diode", multiple=2),
        fet("sink_ptat_cascode", "dump0", "vt1", "sink_ptat_x", "vss", NFET, (4, 1),
            "holds the copy's drain while dump0 follows vdd"),
        fet("sink_flat", "sink_flat_x", "vsink", "flat", "vss", NFET_LVT, (4, 8),
            "lvt against the loop's svt diode: their Vgs difference over the flat resistor is flat", multiple=2),
        fet("sink_flat_cascode", "dump0", "vt1", "sink_flat_x", "vss", NFET, (4, 1), "holds the lvt drain"),
        "",
        "* Gap source at the dump half's top and gap sink at the keep half's bottom, both twice the loop current",
        fet("gap_source", "gap_source_x", "vsource", "vdd", "vdd", PFET, (4, 16), "two loop mirror units",
            multiple=2),
        fet("gap_source_cascode", f"dump{half}", "ibias", "gap_source_x", "vdd", PFET, (8, 1),
            "as the loop's cascode", multiple=2),
        fet("gap_sink", "gap_sink_x", "vsink", "vss", "vss", NFET, (4, 8), "four loop diode units", multiple=4),
        fet("gap_sink_cascode", f"keep{half}", "vt1", "gap_sink_x", "vss", NFET, (4, 1), "holds the drain",
            multiple=2),
    ]


def coarse_netlist(plain=None):
    """The coarse DAC; plain is None for the kit string, or 'flat' or 'tempco' for plain resistors."""
    bits = [f"b{i}" for i in range(6)]
    codes = 2 ** len(bits)
    half = COARSE_HALF_SEGMENTS
    if half != codes - 1:
        raise ValueError(f"{half} segments a half cannot serve {codes} codes")
    pieces = coarse_string()
    total = sum(resistance("xhigh", COARSE_WIDTH, length, low_volt) for _, _, length, low_volt, _ in pieces)
    print(f"coarse: {len(pieces)} pieces, {total / 1e6:.4f} Mohm in all")

    if plain:
        title = f"* ARTLE coarse DAC with plain resistors, generated by tools/make_dacs.py --plain-coarse {plain}"
        string = [
            f"* Plain resistors with the res_xhigh_po values at {SIZING_CELSIUS:g} C and the nodes' nominal",
            "* voltages" + (", carrying the kit body's tc1 and tc2, which ngspice's res_xhigh_po drops."
                            if plain == "tempco" else ", with the kit's end capacitors."),
            *ideal_lines("r", COARSE_WIDTH, pieces, tempco=plain == "tempco"),
        ]
        command = f"tools/make_dacs.py --plain-coarse {plain}"
    else:
        title = "* ARTLE coarse DAC, generated by tools/make_dacs.py"
        string = resistor_lines("r", "xhigh", COARSE_WIDTH, pieces)
        command = "make dacs"
    return [
        title,
        *input_lines(COARSE_INPUTS, command),
        "",
        ".subckt artle_coarse_dac vdd vss b0 b1 b2 b3 b4 b5 vkeep vdump ibias vt1 vsink vsource",
        "",
        "* Bit complements",
        *inverters(bits),
        "",
        f"* Resistor string hung from vdd, w = {COARSE_WIDTH} um throughout for matching",
        *string,
        "",
        *string_devices(),
        "",
        "* Keep tree, code k selects keep tap k",
        *pass_tree("keep", [f"keep{k}" for k in range(codes)], bits, "vkeep", COARSE_PASS_REASON),
        "",
        "* Dump tree, code k selects dump tap k",
        *pass_tree("dump", [f"dump{k}" for k in range(codes)], bits, "vdump", COARSE_PASS_REASON),
        "",
        "* Wire loads",
        f"Cwire_vkeep vkeep vss {WIRE_FARAD} $ about 200 um of met2 to the OTA mirror gates",
        f"Cwire_vdump vdump vss {WIRE_FARAD} $ about 200 um of met2 to the OTA mirror gates",
        "",
        ".ends artle_coarse_dac",
    ]


def fine_string():
    offsets = [0.0] + FINE_OFFSETS_MV
    codes = len(offsets)
    pieces = []
    for code in range(codes - 1, 0, -1):
        high = "vt1" if code == codes - 1 else f"tap{code}"
        step = offsets[codes - code] - offsets[codes - 1 - code]
        ohm = step * 1e-3 / FINE_STRING_AMPERE
        length = length_for("high", FINE_WIDTH, ohm)
        pieces.append((high, f"tap{code - 1}", length, 0.0, f"{step:.1f} mV step, {ohm / 1e3:.1f} kohm"))
    return pieces


def fine_netlist():
    bits = [f"b{i}" for i in range(5)]
    codes = 2 ** len(bits)
    if len(FINE_OFFSETS_MV) != codes - 1:
        raise ValueError(f"need {codes - 1} offsets, got {len(FINE_OFFSETS_MV)}")
    pieces = fine_string()
    total = sum(resistance("high", FINE_WIDTH, length) for _, _, length, _, _ in pieces)
    print(f"fine: {len(pieces)} pieces, string {total / 1e6:.4f} Mohm")

    leaves = [f"tap{code}" for code in range(codes - 1)] + ["vt1"]
    return [
        "* ARTLE fine DAC, generated by tools/make_dacs.py",
        *input_lines(FINE_INPUTS),
        "",
        ".subckt artle_fine_dac vdd vss b0 b1 b2 b3 b4 vt1 vt2 vbn",
        "",
        "* Bit complements",
        *inverters(bits),
        "",
        f"* Resistor string hung below vt1, res_high_po w = {FINE_WIDTH} um",
        "* res_high_po has no voltage term, which keeps .op off a false point of tens of volts",
        *resistor_lines("r", "high", FINE_WIDTH, pieces),
        "",
        "* String current sink, copies of the bias diode",
        fet("sink0", "tap0", "vbn", "vss", "vss", NFET, SINK_SIZE, "matches the 50 nA bias diode"),
        fet("sink1", "tap0", "vbn", "vss", "vss", NFET, SINK_SIZE, "matches the 50 nA bias diode"),
        "",
        "* Tap tree, code j selects tap j",
        *pass_tree("tree", leaves, bits, "vt2", FINE_PASS_REASON),
        "",
        "* Wire load",
        f"Cwire_vt2 vt2 vss {WIRE_FARAD} $ about 200 um of met2 to the OTA cascode gates",
        "",
        ".ends artle_fine_dac",
    ]


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT) if path.is_absolute() else path}")


def plain_string_bias(tempco):
    """spice/artle_string_bias.spice with its loop resistor as a plain resistor of the same value."""
    text = (ROOT / "spice" / "artle_string_bias.spice").read_text()
    found = re.findall(r"^XR1 (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_1p41 l=(\S+) .*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("spice/artle_string_bias.spice: expected one res_xhigh_po_1p41 loop resistor XR1")
    high, low, length = found[0]
    ohm = resistance("xhigh", COARSE_WIDTH, float(length), 0.0)
    first, second, _ = XHIGH_BODY_TEMPCO
    terms = f" tc1={first:g} tc2={second:g}" if tempco else ""
    line = f"RR1 {high} {low} {ohm:.7g}{terms} $ plain copy of XR1"
    text = re.sub(r"^XR1 .*$", line, text, flags=re.MULTILINE)
    return ["* ARTLE coarse string bias with a plain loop resistor, generated by tools/make_dacs.py",
            *text.splitlines()[1:]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plain-coarse", nargs=2, metavar=("KIND", "FOLDER"),
                        help="write only the coarse DAC and string bias with plain resistors into FOLDER; "
                             "KIND is flat, or tempco for the kit body's tc1 and tc2")
    args = parser.parse_args()

    # Write the plain-resistor variants alone
    if args.plain_coarse:
        kind, folder = args.plain_coarse
        if kind not in ("flat", "tempco"):
            parser.error(f"--plain-coarse KIND is flat or tempco, not {kind}")
        folder = pathlib.Path(folder)
        write(folder / "artle_coarse_dac.spice", coarse_netlist(plain=kind))
        write(folder / "artle_string_bias.spice", plain_string_bias(kind == "tempco"))
        return 0

    # Write both DACs into spice/
    write(ROOT / "spice" / "artle_coarse_dac.spice", coarse_netlist())
    write(ROOT / "spice" / "artle_fine_dac.spice", fine_netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
