#!/usr/bin/env python3
"""ARTLE string DAC generator."""

import argparse
import math
import pathlib
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Coarse DAC figures, as fractions of vdd where they follow the supply
COARSE_CENTER_FRACTION = 1 / 3
COARSE_SPAN_FRACTION = 0.350 / 1.8
COARSE_TAP_SEGMENTS = 122
COARSE_CASCODE_FRACTION = 1 / 6
COARSE_STRING_OHM = 1.8e6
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
POLY_CAP_CELL = "sky130_fd_pr__model__parasitic__cap_p2ps"

# Netlist inputs, named in each netlist's header
COARSE_INPUTS = [
    "COARSE_CENTER_FRACTION", "COARSE_SPAN_FRACTION", "COARSE_TAP_SEGMENTS", "COARSE_CASCODE_FRACTION",
    "COARSE_STRING_OHM", "COARSE_WIDTH", "XHIGH_SHEET_OHM", "XHIGH_HEAD_OHM_UM", "XHIGH_HEAD_TEMPCO",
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


def fet(name, drain, gate, source, body, cell, size, reason):
    width, length = size
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {body} {cell} w={width:g} l={length:g} "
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
    """Pieces from vdd down to vss as (high node, low node, length, low node volt, reason)."""
    bottom = COARSE_CENTER_FRACTION - COARSE_SPAN_FRACTION / 2
    top = COARSE_CENTER_FRACTION + COARSE_SPAN_FRACTION / 2
    if not 0 < COARSE_CASCODE_FRACTION < bottom < top < 1:
        raise ValueError("vcasp must sit in the section below the taps")

    # Tap segments on the grid
    def tap_volt(index):
        return SIZING_VDD * (bottom + COARSE_SPAN_FRACTION * index / COARSE_TAP_SEGMENTS)

    segment_ohm = COARSE_STRING_OHM * COARSE_SPAN_FRACTION / COARSE_TAP_SEGMENTS
    segment_length = length_for("xhigh", COARSE_WIDTH, segment_ohm, tap_volt(COARSE_TAP_SEGMENTS / 2))
    span_ohm = sum(resistance("xhigh", COARSE_WIDTH, segment_length, tap_volt(index))
                   for index in range(COARSE_TAP_SEGMENTS))

    # Rescale the string total to the rounded segment. Rounding moves the span by up to
    # 0.13 %, which would otherwise shift the top tap by up to 0.09 pitch.
    string_ohm = span_ohm / COARSE_SPAN_FRACTION

    # One piece per untapped section, as the kit sets no maximum length on res_xhigh_po
    def section(high, low, fraction, low_fraction, reason):
        ohm = string_ohm * fraction
        low_volt = SIZING_VDD * low_fraction
        length = length_for("xhigh", COARSE_WIDTH, ohm, low_volt)
        return high, low, length, low_volt, f"{reason}, {ohm / 1e3:.1f} kohm"

    # Assembly from the top
    pieces = [section("vdd", f"tap{COARSE_TAP_SEGMENTS}", 1 - top, top, "section above the taps")]
    for index in range(COARSE_TAP_SEGMENTS, 0, -1):
        pieces.append((f"tap{index}", f"tap{index - 1}", segment_length, tap_volt(index - 1),
                       f"one tap pitch, {segment_ohm / 1e3:.3f} kohm"))
    pieces.append(section("tap0", "vcasp", bottom - COARSE_CASCODE_FRACTION, COARSE_CASCODE_FRACTION,
                          "between tap0 and vcasp"))
    pieces.append(section("vcasp", "vss", COARSE_CASCODE_FRACTION, 0.0, "section below vcasp"))
    return pieces


def resistor_lines(prefix, kind, width, pieces):
    cell = resistor_cell(kind, width)
    return [f"X{prefix}{index} {high} {low} vss {cell} l={length:.3f} $ {reason}"
            for index, (high, low, length, _, reason) in enumerate(pieces)]


def ideal_lines(prefix, width, pieces):
    """res_xhigh_po pieces as plain resistors of the same value, with the kit's end capacitors."""
    lines = []
    for index, (high, low, length, low_volt, reason) in enumerate(pieces):
        ohm = resistance("xhigh", width, length, low_volt)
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


def coarse_netlist(ideal=False):
    bits = [f"b{i}" for i in range(6)]
    codes = 2 ** len(bits)
    if COARSE_TAP_SEGMENTS < codes - 1:
        raise ValueError(f"{COARSE_TAP_SEGMENTS} tap segments cannot serve {codes} codes")
    pieces = coarse_string()
    total = sum(resistance("xhigh", COARSE_WIDTH, length) for _, _, length, _, _ in pieces)
    print(f"coarse: {len(pieces)} pieces, string {total / 1e6:.4f} Mohm")

    if ideal:
        title = "* ARTLE coarse DAC with an ideal string, generated by tools/make_dacs.py --ideal-coarse"
        string = [
            f"* Plain resistors with the res_xhigh_po values at {SIZING_CELSIUS:g} C and the taps' nominal",
            "* voltages, so .noise sees the body's thermal noise. Valid at tt only, for the noise replica run.",
            *ideal_lines("r", COARSE_WIDTH, pieces),
        ]
    else:
        title = "* ARTLE coarse DAC, generated by tools/make_dacs.py"
        string = resistor_lines("r", "xhigh", COARSE_WIDTH, pieces)
    return [
        title,
        *input_lines(COARSE_INPUTS, "make noise-replica" if ideal else "make dacs"),
        "",
        ".subckt artle_coarse_dac vdd vss b0 b1 b2 b3 b4 b5 vkeep vdump vcasp",
        "",
        "* Bit complements",
        *inverters(bits),
        "",
        f"* Resistor string, w = {COARSE_WIDTH} um throughout for matching",
        *string,
        "",
        f"* Keep tree, code k selects tap {COARSE_TAP_SEGMENTS} - k",
        *pass_tree("keep", [f"tap{COARSE_TAP_SEGMENTS - k}" for k in range(codes)], bits, "vkeep",
                   COARSE_PASS_REASON),
        "",
        "* Dump tree, code k selects tap k",
        *pass_tree("dump", [f"tap{k}" for k in range(codes)], bits, "vdump", COARSE_PASS_REASON),
        "",
        "* Wire loads",
        f"Cwire_vkeep vkeep vss {WIRE_FARAD} $ about 200 um of met2 to the OTA mirror gates",
        f"Cwire_vdump vdump vss {WIRE_FARAD} $ about 200 um of met2 to the OTA mirror gates",
        f"Cwire_vcasp vcasp vss {WIRE_FARAD} $ about 200 um of met2 to the OTA cascode gates",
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ideal-coarse", metavar="FOLDER", type=pathlib.Path,
                        help="write only a coarse DAC whose string is plain resistors, into FOLDER")
    args = parser.parse_args()

    # Write the noise replica alone
    if args.ideal_coarse:
        write(args.ideal_coarse / "artle_coarse_dac.spice", coarse_netlist(ideal=True))
        return 0

    # Write both DACs into spice/
    write(ROOT / "spice" / "artle_coarse_dac.spice", coarse_netlist())
    write(ROOT / "spice" / "artle_fine_dac.spice", fine_netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
