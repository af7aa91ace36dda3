# ARTLE OTA core layout

import argparse
import pathlib

import gdstk

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "psdm": (94, 20), "nsdm": (93, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "rpm": (86, 20), "polyres": (66, 13), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"met2": (69, 5), "met3": (70, 5)}

# Rules used below, in um
END = 0.36        # contacted diffusion at a row end
INNER = 0.5       # contacted diffusion between two gates
PLAIN = 0.3       # shared, uncontacted diffusion in a series stack
GATE_PAD = 0.4    # gate contact centre above the diffusion
SEGMENT_GAP = 1.0
TRACK = 0.6       # met2 track pitch in a channel
TRUNK = 0.9       # met3 trunk pitch
RING = 0.41       # tap ring width
PIECE_PITCH = 1.0
HEAD = 2.08       # resistor head beyond the body: 2.0 um contact slot and 0.08 um poly


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []      # (net, y, x list)
        self.rings = []       # (net, x0, y0, x1, y1)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def column(self, layer, size, space, x, y0, y1):
        """As many square cuts as fit between y0 and y1, centred on x."""
        count = int((y1 - y0 - size) / (size + space) + 1e-6) + 1
        start = snap(y0 + (y1 - y0 - count * size - (count - 1) * space) / 2)
        for index in range(count):
            y = start + index * (size + space)
            self.box(layer, x - size / 2, y, x + size / 2, y + size)

    def text(self, layer, x, y, name):
        number, datatype = TEXT[layer]
        self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=datatype))


# Drawing helpers

def mos(lay, kind, x0, y0, width, gates, regions):
    """One diffusion strip: gates are (length, net), regions are nets (None: shared, uncontacted).

    Gates take their contact above the strip and regions their met1 strap below it.
    Returns the end x and the pins as (net, x, side, y where the strap starts).
    """
    assert len(regions) == len(gates) + 1
    pins = []
    x = x0
    top = y0 + width
    for index, net in enumerate(regions):
        span = END if index in (0, len(gates)) else (INNER if net else PLAIN)
        if net:
            centre = snap(x + span / 2)
            lay.column("licon", 0.17, 0.17, centre, y0 + 0.11, top - 0.11)
            lay.box("li", centre - 0.085, y0 + 0.03, centre + 0.085, top - 0.03)
            lay.column("mcon", 0.17, 0.19, centre, y0 + 0.11, top - 0.11)
            lay.box("met1", centre - 0.15, y0 + 0.05, centre + 0.15, top - 0.05)
            pins.append((net, centre, "down", top - 0.05))
        x += span
        if index < len(gates):
            length, gate_net = gates[index]
            centre = snap(x + length / 2)
            pad = top + GATE_PAD
            lay.box("poly", x, y0 - 0.15, x + length, pad + 0.2)
            lay.square("licon", centre, pad, 0.17)
            lay.box("npc", centre - 0.185, pad - 0.185, centre + 0.185, pad + 0.185)
            lay.box("li", centre - 0.165, pad - 0.115, centre + 0.165, pad + 0.115)
            lay.square("mcon", centre, pad, 0.17)
            pins.append((gate_net, centre, "up", pad - 0.115))
            x += length
    lay.box("diff", x0, y0, x, top)
    implant = "psdm" if kind == "p" else "nsdm"
    lay.box(implant, x0 - 0.125, y0 - 0.125, x + 0.125, top + 0.125)
    return x, pins


def ring(lay, kind, net, x0, y0, x1, y1, rungs=()):
    """Tap ring of n+ in the n-well (kind n) or p+ on the substrate (kind p), on li, with rungs."""
    implant = "nsdm" if kind == "n" else "psdm"
    half = RING / 2
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    sides += [(x0, y, x1, y + RING) for y in rungs]
    for sx0, sy0, sx1, sy1 in sides:
        lay.box("tap", sx0, sy0, sx1, sy1)
        lay.box(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        lay.box("li", sx0 + 0.09, sy0 + 0.09, sx1 - 0.09, sy1 - 0.09)
    for y in [y0 + half, y1 - half] + [y + half for y in rungs]:
        for index in range(int((x1 - x0 - 1.0) / 1.0)):
            lay.square("licon", x0 + 0.7 + index, y, 0.17)
    for x in (x0 + half, x1 - half):
        for index in range(int((y1 - y0 - 1.0) / 1.0)):
            lay.square("licon", x, y0 + 0.7 + index, 0.17)
    lay.rings.append((net, x0, y0, x1, y1))


class Row:
    """Segments side by side, centred on x = 0, diffusion bottoms at one y."""

    def __init__(self, kind, segments):
        self.kind = kind
        self.segments = segments   # (width, gates, regions)

    def length(self):
        total = 0.0
        for width, gates, regions in self.segments:
            total += sum(length for length, net in gates)
            total += 2 * END + sum(INNER if net else PLAIN for net in regions[1:-1])
        return total + SEGMENT_GAP * (len(self.segments) - 1)

    def height(self):
        return max(width for width, gates, regions in self.segments) + GATE_PAD + 0.2

    def draw(self, lay, y0):
        x = snap(-self.length() / 2)
        pins = []
        for width, gates, regions in self.segments:
            x, found = mos(lay, self.kind, x, y0, width, gates, regions)
            pins += found
            x = snap(x + SEGMENT_GAP)
        return pins


def channel_height(count):
    return 0.4 + count * TRACK + 0.2 if count else 0.4


def channel(lay, pins, y0, side):
    """Met2 tracks for the pins of one row side, one track a net, from y0 up; returns the top."""
    chosen = [pin for pin in pins if pin[2] == side]
    nets = sorted({pin[0] for pin in chosen}, key=lambda net: min(p[1] for p in chosen if p[0] == net))
    for index, net in enumerate(nets):
        y = snap(y0 + 0.4 + index * TRACK)
        xs = []
        for pin_net, x, pin_side, start in chosen:
            if pin_net != net:
                continue
            if side == "down":
                lay.box("met1", x - 0.15, y - 0.16, x + 0.15, start)
            else:
                lay.box("met1", x - 0.15, start, x + 0.15, y + 0.16)
            lay.square("via1", x, y, 0.15)
            xs.append(x)
        lay.tracks.append((net, y, xs))
    return snap(y0 + channel_height(len(nets)))


def group(lay, kind, net, rows, y, half=None):
    """Rows with a channel below and above each, in a tap ring with a rung between rows.

    The rungs keep every diffusion within the 15 um of a tap that the latch-up rules ask.
    Returns the ring's top.
    """
    half = half or max(row.length() for row in rows) / 2 + 1.0 + RING
    bottom = y
    y = snap(y + RING + 0.6)
    rungs = []
    for index, row in enumerate(rows):
        down = {name for width, gates, regions in row.segments for name in regions if name}
        row_y = snap(y + channel_height(len(down)))
        pins = row.draw(lay, row_y)
        channel(lay, pins, y, "down")
        y = channel(lay, pins, snap(row_y + row.height()), "up")
        if index < len(rows) - 1:
            rungs.append(snap(y + 0.6))
            y = snap(y + 0.6 + RING + 0.6)
    top = snap(y + 0.6 + RING)
    ring(lay, kind, net, -half, bottom, half, top, rungs)
    return top


def resistors(lay, y0, pieces, body, first, last):
    """Pieces of res_high_po 0.35 um wide, long in x and side by side in y, joined head to head.

    The bottom and top pieces are dummies with both heads on vss. The others run in series
    from first to last. Returns the pins and the top.
    """
    left = snap(-body / 2)
    right = snap(body / 2)
    outer_left = left - HEAD
    outer_right = right + HEAD
    count = pieces + 2
    ys = [snap(y0 + index * PIECE_PITCH) for index in range(count)]
    for y in ys:
        lay.box("poly", outer_left, y, outer_right, y + 0.35)
        lay.box("polyres", left, y, right, y + 0.35)
        for x0, x1 in ((outer_left + 0.08, left), (right, outer_right - 0.08)):
            lay.box("licon", x0, y + 0.08, x1, y + 0.27)
            lay.box("li", x0, y, x1, y + 0.35)
    top = ys[-1] + 0.35
    lay.box("rpm", outer_left - 0.2, y0 - 0.2, outer_right + 0.2, top + 0.2)
    lay.box("psdm", outer_left - 0.2, y0 - 0.2, outer_right + 0.2, top + 0.2)
    lay.box("npc", outer_left - 0.1, y0 - 0.1, outer_right + 0.1, top + 0.1)
    # Zigzag: right heads join pieces 1-2, 3-4, ...; left heads join 2-3, 4-5, ...
    for index in range(1, pieces):
        x0, x1 = (right, outer_right - 0.08) if index % 2 == 1 else (outer_left + 0.08, left)
        lay.box("li", x0, ys[index], x1, ys[index + 1] + 0.35)
    pins = []
    # Series ends leave by li to the left, on straps clear of the other heads
    for index, reach, net in ((1, 1.2, first), (pieces, 0.5, last)):
        x = snap(outer_left - reach)
        y = ys[index] + 0.175
        lay.box("li", x - 0.165, ys[index], outer_left + 0.08, ys[index] + 0.35)
        lay.square("mcon", x, y, 0.17)
        pins.append((net, x, "up", y - 0.115))
    # Dummies: heads tied by li lines outside the array, joined on the right, one strap to vss
    tie = snap(outer_right + 0.6)
    for index, line in ((0, ys[0] - 0.6), (count - 1, ys[-1] + 0.95)):
        y = ys[index]
        low, high = min(y, line), max(y + 0.35, line + 0.17)
        lay.box("li", outer_left + 0.08, low, outer_left + 0.5, high)
        lay.box("li", outer_right - 0.5, low, outer_right - 0.08, high)
        lay.box("li", outer_left + 0.08, line, tie + 0.165, line + 0.17)
    lay.box("li", tie - 0.165, ys[0] - 0.6, tie + 0.165, ys[-1] + 1.12)
    lay.square("mcon", tie, ys[-1] + 0.95, 0.17)
    pins.append(("vss", tie, "up", ys[-1] + 0.835))
    return pins, ys[-1] + 1.12


def trunks(lay, ports):
    """One met3 trunk a net that has more than one track or ties a ring; labels the ports.

    Returns each trunk's x and y span by net.
    """
    nets = sorted({net for net, y, xs in lay.tracks})
    placed = []
    spans = {}
    for net in sorted(nets, key=lambda net: (not any(r[0] == net for r in lay.rings), net)):
        tracks = [(y, xs) for n, y, xs in lay.tracks if n == net]
        rings = [r for r in lay.rings if r[0] == net]
        if len(tracks) == 1 and not rings:
            y, xs = tracks[0]
            lay.box("met2", min(xs) - 0.25, y - 0.16, max(xs) + 0.25, y + 0.16)
            if net in ports:
                lay.text("met2", (min(xs) + max(xs)) / 2, y, net)
            continue
        xs_all = [x for y, xs in tracks for x in xs]
        low = max([r[1] + 1.0 for r in rings], default=-1e9)
        high = min([r[3] - 1.0 for r in rings], default=1e9)
        want = min(max(sum(xs_all) / len(xs_all), low), high)
        x = None
        for step in range(4000):
            for candidate in (want + step * 0.05, want - step * 0.05):
                candidate = snap(candidate)
                if low <= candidate <= high and all(abs(candidate - other) >= TRUNK for other in placed):
                    x = candidate
                    break
            if x is not None:
                break
        assert x is not None, f"no room for the trunk of {net}"
        placed.append(x)
        ys = []
        for y, xs in tracks:
            lay.box("met2", min(xs + [x]) - 0.25, y - 0.16, max(xs + [x]) + 0.25, y + 0.16)
            lay.square("via2", x, y, 0.2)
            ys.append(y)
        # Ring ties: a via stack on the ring's top side
        for ring_net, x0, y0, x1, y1 in rings:
            y = snap(y1 - RING / 2)
            lay.square("mcon", x, y, 0.17)
            lay.square("met1", x, y, 0.32)
            lay.square("via1", x, y, 0.15)
            lay.box("met2", x - 0.16, y - 0.2, x + 0.16, y + 0.2)
            lay.square("via2", x, y, 0.2)
            ys.append(y)
        lay.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        spans[net] = (x, min(ys), max(ys))
        if net in ports:
            lay.text("met3", x, (min(ys) + max(ys)) / 2, net)
    return spans


def bypass_capacitors(lay, spans, side, centre_y, first, second):
    """Two MIM capacitors between first and second, one beside each end of the input pair.

    The left one has its top plate on first and the right one on second, so each net
    carries one bottom plate. Each net leaves on one met4 line to its met3 trunk: first
    near the capacitors' tops, second near their bottoms.
    """
    half = side / 2
    high = snap(centre_y + half - 1.0)
    low = snap(centre_y - half + 1.0)
    lines = {first: high, second: low}
    for centre_x, top_net, bottom_net in ((-52.0, first, second), (52.0, second, first)):
        inward = 1 if centre_x < 0 else -1
        inner = centre_x + inward * half
        # Plates
        lay.box("capm", centre_x - half, centre_y - half, centre_x + half, centre_y + half)
        lay.box("met3", centre_x - half - 0.3, centre_y - half - 0.3, centre_x + half + 0.3, centre_y + half + 0.3)
        lay.box("met4", centre_x - half, centre_y - half, centre_x + half, centre_y + half)
        for index in range(int((side - 1.0) / 1.0)):
            y = snap(centre_y - half + 0.7 + index)
            for column in range(3):
                lay.square("via3", inner - inward * (0.5 + 0.6 * column), y, 0.2)
        # Bottom plate tab on the inner side, toward the line of its net
        tab_y = lines[bottom_net]
        tab_x0, tab_x1 = inner + inward * 0.3, inner + inward * 2.5
        lay.box("met3", tab_x0, tab_y - 1.0, tab_x1, tab_y + 1.0)
        lay.box("met4", inner + inward * 0.8, tab_y - 0.5, tab_x1, tab_y + 0.5)
        for x in (inner + inward * 1.2, inner + inward * 1.8):
            lay.square("via3", x, tab_y, 0.2)
        # Lines to the trunks
        for net, start in ((top_net, inner), (bottom_net, tab_x1)):
            trunk_x, trunk_low, trunk_high = spans[net]
            y = lines[net]
            assert trunk_low + 0.5 < y < trunk_high - 0.5, f"the trunk of {net} misses y = {y}"
            lay.box("met4", start, y - 0.5, trunk_x + inward * 0.3, y + 0.5)
            lay.square("via3", trunk_x, y, 0.2)


# Device builders

def stack(width, length, count, gate, start, end):
    """Series stack on shared diffusion."""
    return (width, [(length, gate)] * count, [start] + [None] * (count - 1) + [end])


def steering(keep, dump, source):
    """Ten 20 um fingers of l = 3, keep and dump in the order K D D K K D D K K D."""
    order = "KDDKKDDKKD"
    gates = [(3.0, "vkeep" if kind == "K" else "vdump") for kind in order]
    regions = []
    for index in range(11):
        if index % 2:
            regions.append(source)
        else:
            before = order[index - 1] if index else order[0]
            regions.append(keep if before == "K" else dump)
    return (20.0, gates, regions)


def mirrored(segment, names=None):
    """The segment flipped left to right, its nets renamed."""
    names = names or {}
    width, gates, regions = segment
    rename = lambda net: names.get(net, net)
    return (width, [(length, rename(net)) for length, net in reversed(gates)],
            [rename(net) if net else None for net in reversed(regions)])


SIDES = {"inn": "inp", "sl": "sr", "al": "ar", "xl": "xr", "xol": "xor", "pl": "pr", "qil": "qir",
         "qol": "qor", "kl": "kr", "mbl2": "mbr2", "mol2": "mor2", "pil1": "pir1", "pil2": "pir2",
         "pol1": "por1", "pol2": "por2"}
SIDES.update({value: key for key, value in SIDES.items()})

PORTS = ["vdd", "vss", "inp", "inn", "out", "vbp", "vkeep", "vdump", "vt1", "vt2", "vcasp"]


def draw():
    lay = Layout("artle_ota")

    # Degeneration, 10 pieces of 110 um and two dummies
    pins, top = resistors(lay, 0.0, 10, 110.0, "sl", "sr")
    y = channel(lay, pins, snap(top + 0.3), "up")

    # Input pair, common centroid: left device at bottom left and top right; each end a dummy
    # with gate, source and drain on one net, which LVS drops
    left = (10.0, [(1.0, "sl")] + [(1.0, "inn")] * 7, ["sl", "sl"] + ["al", "sl"] * 3 + ["al"])
    right = (10.0, [(1.0, "sr")] + [(1.0, "inp")] * 7, ["sr", "sr"] + ["ar", "sr"] * 3 + ["ar"])
    pair = [Row("p", [left, mirrored(right)]), Row("p", [right, mirrored(left)])]
    # Tails, units interdigitated left and right
    tail_a = stack(6.0, 16.0, 3, "vbp", "vdd", "sl")
    tail_b = stack(6.0, 16.0, 3, "vbp", "vdd", "sr")
    tails = [Row("p", [tail_a, tail_b, mirrored(tail_a)]), Row("p", [tail_b, tail_a, mirrored(tail_b)])]
    well_bottom = snap(y + 2.0)
    y = group(lay, "n", "vdd", pair, snap(well_bottom + 0.5))
    y = group(lay, "n", "vdd", tails, snap(y + 1.0))
    half = max(row.length() for row in tails) / 2 + 1.0 + RING + 0.5
    lay.box("nwell", -half, well_bottom, half, y + 0.5)

    # NMOS mirrors, each half's input and output stacks cross-coupled, halves mirrored; sink mirror
    input_low = stack(2.5, 20.0, 2, "al", "vss", "mbl2")
    output_low = stack(2.5, 20.0, 2, "al", "vss", "mol2")
    input_high = stack(2.5, 20.0, 2, "al", "mbl2", "xl")
    output_high = stack(2.5, 20.0, 2, "al", "mol2", "xol")
    mirror_rows = [
        Row("n", [input_low, output_low, mirrored(output_low, SIDES), mirrored(input_low, SIDES)]),
        Row("n", [output_high, input_high, mirrored(input_high, SIDES), mirrored(output_high, SIDES)]),
    ]
    input_cascode = (4.0, [(4.0, "vt1")] * 4, ["al", "xl", "al", "xl", "al"])
    output_cascode = (4.0, [(4.0, "vt2")] * 4, ["pl", "xol", "pl", "xol", "pl"])
    cascodes = Row("n", [input_cascode, output_cascode,
                         (4.0, [(1.0, "sn")], ["sn", "sx"]), (4.0, [(4.0, "dump")], ["dump", "vss"]),
                         (4.0, [(1.0, "sn")], ["sxo", "out"]),
                         mirrored(output_cascode, SIDES), mirrored(input_cascode, SIDES)])
    sink_in_low = stack(3.2, 16.0, 2, "sn", "vss", "sbi2")
    sink_out_low = stack(3.2, 16.0, 2, "sn", "vss", "sbo2")
    sink = Row("n", [sink_in_low, sink_out_low, stack(3.2, 16.0, 2, "sn", "sxo", "sbo2"),
                     stack(3.2, 16.0, 2, "sn", "sx", "sbi2")])
    rows = mirror_rows + [cascodes, sink]
    y = group(lay, "p", "vss", rows, snap(y + 0.5 + 3.0))

    # PMOS mirrors and steering pairs in one n-well, ringed
    # PMOS mirror units of each half in the order in, out, out, in, in, out
    mirror_in = [(6.0, [(16.0, "pl")], nets) for nets in (["vdd", "pil1"], ["pil1", "pil2"], ["pil2", "qil"])]
    mirror_out = [(6.0, [(16.0, "pl")], nets) for nets in (["vdd", "pol1"], ["pol1", "pol2"], ["pol2", "qol"])]
    mirror_half = [mirror_in[0], mirror_out[0], mirror_out[1], mirror_in[1], mirror_in[2], mirror_out[2]]
    steer_in = [steering("pl", "pl", "qil"), steering("pr", "pr", "qir")]
    steer_out = [steering("kl", "dump", "qol"), steering("kr", "dump", "qor")]
    rows = [
        Row("p", mirror_half + [mirrored(segment, SIDES) for segment in reversed(mirror_half)]),
        Row("p", steer_in + [mirrored(segment) for segment in reversed(steer_in)]),
        Row("p", [(20.0, [(1.0, "vcasp")], ["out", "kl"])] + steer_out
            + [mirrored(segment) for segment in reversed(steer_out)]
            + [(20.0, [(1.0, "vcasp")], ["kr", "sn"])]),
    ]
    well_bottom = snap(y + 3.0)
    y = group(lay, "n", "vdd", rows, snap(well_bottom + 0.5))
    half = max(row.length() for row in rows) / 2 + 1.0 + RING + 0.5
    lay.box("nwell", -half, well_bottom, half, y + 0.5)

    spans = trunks(lay, PORTS)

    # Bypass capacitors across the degeneration, beside the input pair
    bypass_capacitors(lay, spans, 15.7, 33.0, "sl", "sr")
    return lay


def picture(cell, path):
    """A small PNG of the main layers, drawn with matplotlib."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    shown = [("nwell", "#d8e8d0"), ("diff", "#3c9b3c"), ("tap", "#8a6d3b"), ("poly", "#c0392b"),
             ("met1", "#2e6fd8"), ("met2", "#c86dd7"), ("met3", "#e0a020"), ("met4", "#6b6b6b"),
             ("capm", "#17a2a2")]
    figure, axes = plt.subplots(figsize=(6.4, 6.4), dpi=110)
    for layer, colour in shown:
        number, datatype = LAYERS[layer]
        polygons = [polygon.points for polygon in cell.polygons
                    if polygon.layer == number and polygon.datatype == datatype]
        alpha = 1.0 if layer == "nwell" else 0.55
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha,
                                           label=layer))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"artle_ota, {x1 - x0:.0f} x {y1 - y0:.0f} um (drawn by layout/artle_ota.py)", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draws the ARTLE OTA core.")
    parser.add_argument("--out", default="build/gds/artle_ota.gds")
    parser.add_argument("--picture", help="also write a PNG of the layout here")
    args = parser.parse_args()
    print("layout: drawing artle_ota")
    lay = draw()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(lay.cell)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    x0, y0 = lay.cell.bounding_box()[0]
    x1, y1 = lay.cell.bounding_box()[1]
    print(f"layout: {x1 - x0:.1f} x {y1 - y0:.1f} um, wrote {out}")
    if args.picture:
        picture(lay.cell, args.picture)
        print(f"layout: wrote {args.picture}")


if __name__ == "__main__":
    main()
