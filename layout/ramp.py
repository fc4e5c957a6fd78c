# ==============================================================================
# ramp.py : drawn ramp core of ramp_gen
# ==============================================================================
import collections
import json
import os
import re
import subprocess
import sys
import tempfile

import gdstk

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))
from corvid_ramp import ladder  # noqa: E402

# ------------------------------------------------------------------ DAC array
DAC_ROWS = 9       # odd, so that a lone segment can take the centre

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "ramp_gen.gds")
TOP = "ramp_gen"

# ------------------------------------------------------------------ layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
PSD = (14, 0)
THICK_OX = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# ------------------------------------------------------------------ drawing rules
GRID = 0.005
GAP = 1.0            # between unit devices of a row
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.4
CHANNEL_MIN = 4.0    # keeps wells of different nets and nBuLay apart
TAP_CLEARANCE = 1.0  # gate bar to tap strip

# ------------------------------------------------------------------ devices
# Sizes, unit counts and nets come from the schematic, spice/ramp_gen.spice.
# Each finger of a device is drawn as a unit of its own, to be spread in its
# array, except in the output stage, whose fingers need no matching and are
# drawn as one device.
ONE_DEVICE = ("XM11",)
BODIES = {}


def read_schematic(path=ladder.NETLIST):
    """Layout table of the schematic: devices, capacitors and the resistor.

    A device is (type, finger width, length, units, fingers per unit, drain,
    gate, source), lengths in um; a capacitor is (name, side, top net,
    bottom net); the resistor is (name, width, length, first net, second net).
    """
    devices, capacitors, resistors = {}, [], []
    for name, nodes, model, values in ladder.read_instances(path):
        if model in ladder.MOS:
            kind = "p" if model == "sg13_hv_pmos" else "n"
            drain, gate, source, body = nodes
            BODIES[name] = body
            fingers = int(ladder.number(values.get("ng", "1")))
            if ladder.number(values.get("m", "1")) != 1:
                raise ladder.LadderError(f"{name}: m is not drawn, give fingers instead")
            width = round(ladder.number(values["w"]) / fingers * 1e6, 4)
            length = round(ladder.number(values["l"]) * 1e6, 4)
            units, per_unit = (1, fingers) if name in ONE_DEVICE else (fingers, 1)
            devices[name] = (kind, width, length, units, per_unit, drain, gate, source)
        elif model == "cap_cmim":
            side = round(ladder.number(values["w"]) * 1e6, 4)
            if round(ladder.number(values["l"]) * 1e6, 4) != side:
                raise ladder.LadderError(f"{name}: only square capacitors are drawn")
            capacitors.append((name, side, nodes[0], nodes[1]))
        elif model == "rppd":
            resistors.append((name, round(ladder.number(values["w"]) * 1e6, 4),
                              round(ladder.number(values["l"]) * 1e6, 4), nodes[0], nodes[1]))
        else:
            raise ladder.LadderError(f"{name}: model {model} is not drawn")
    if len(resistors) != 1:
        raise ladder.LadderError(f"{len(resistors)} resistors in the schematic, the layout draws one")
    return devices, sorted(capacitors, key=lambda cap: -cap[1]), resistors[0]


DEVICES, CAPACITORS, RESISTOR = read_schematic()


def units(name):
    return DEVICES[name][3]


PORTS = ["avdd", "vss", "en", "en_b", "rst", "rst_b", "vramp0", "iramp", "vbp_ota",
         "trim_hv0", "trim_hv1", "trim_hv2", "trim_hv3", "ramp"]

DUMMY = "dummy"

# trim DAC, by the schematic's names
DAC_DIODE = "XD0"
DAC_OUTPUT = "XO"


def numbered(pattern):
    """Devices whose names match `pattern`, in order of its numbered groups."""
    found = [(tuple(int(group) for group in match.groups()), name)
             for name in DEVICES for match in [re.fullmatch(pattern, name)] if match]
    return [name for key, name in sorted(found)]


SEGMENTS = numbered(r"XD([1-9]\d*)")
LINKS = numbered(r"XL(\d+)_(\d+)")
NAND_P = numbered(r"XNP(\d+)[ab]")
NAND_N = numbered(r"XNN(\d+)[ab]")

# The DAC output steps when the reset opens, and its charge must not reach
# the mirror gate that sets its current, so their tracks keep the rail between.
# Segments in the diode sit on that gate through their links, so their tracks
# stay on the gate's side.
SEPARATE = [("iramp", "dac_out")]

Row = collections.namedtuple("Row", "kind well slots group", defaults=(None,))


# ------------------------------------------------------------------ unit arrays
def proportional(shares, length):
    """Order of `length` places in which each name keeps up with its share."""
    placed = {name: 0 for name, count in shares}
    order = []
    for position in range(length):
        name = max((name for name, count in shares if placed[name] < count),
                   key=lambda n: dict(shares)[n] * (position + 1) / length - placed[n])
        placed[name] += 1
        order.append(name)
    return order


def dac_array(diode, output, segments, rows):
    """Grid of the DAC mirror, `rows` by an odd number of columns.

    The segments take every other column of the middle rows, with diode units
    between them, and stand in mirrored pairs about the centre cell, the first
    pair nearest to it. Code c takes out the first c segments, so the segments
    left in the diode are balanced about the centre to within one finger. A
    lone segment takes the centre. The rest of the diode and the output fill
    the outer rows in mirrored pairs, with dummies in the far corners.
    """
    counts = {diode: units(diode), output: units(output)}
    total = sum(counts.values()) + len(segments)
    width = -(-total // rows)
    width += 1 - width % 2
    centre = (width // 2, rows // 2)

    def mirror(cell):
        return (width - 1 - cell[0], rows - 1 - cell[1])

    def distance(cell):
        return (cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2

    columns = [column for column in range(width) if (column - centre[0]) % 2 == 0]
    band = -(-len(segments) // len(columns))
    band += 1 - band % 2
    if band > rows:
        raise ladder.LadderError(f"{len(segments)} segments do not fit the middle rows of a {rows} by {width} grid")
    band_rows = range(centre[1] - band // 2, centre[1] + band // 2 + 1)

    # the one device of odd count takes the centre
    remaining = dict(counts)
    remaining[DUMMY] = rows * width - total
    paired = list(segments)
    odd = [name for name, count in remaining.items() if count % 2]
    if len(segments) % 2:
        odd.append(segments[-1])
    if len(odd) != 1:
        raise ladder.LadderError(f"{', '.join(odd)} have odd unit counts, only one can take the centre")
    grid = {centre: odd[0]}
    if odd[0] in remaining:
        remaining[odd[0]] -= 1
    else:
        paired.pop()

    half = [(column, row) for row in range(rows) for column in range(width)
            if (row, column) < (mirror((column, row))[1], mirror((column, row))[0])]

    # segment pairs, nearest the centre first
    places = sorted((cell for cell in half if cell[0] in columns and cell[1] in band_rows), key=distance)
    for first, second, cell in zip(paired[0::2], paired[1::2], places):
        grid[cell] = first
        grid[mirror(cell)] = second

    # diode units between the segments, then the outer rows
    def take(cell, name):
        grid[cell] = name
        grid[mirror(cell)] = name
        remaining[name] -= 2

    for cell in half:
        if cell not in grid and cell[1] in band_rows:
            take(cell, next(name for name in (diode, output, DUMMY) if remaining[name] >= 2))
    outer = [cell for cell in half if cell not in grid]
    for cell in sorted(outer, key=distance, reverse=True)[:remaining[DUMMY] // 2]:
        take(cell, DUMMY)
    outer = [cell for cell in outer if cell not in grid]
    shares = [(diode, remaining[diode] // 2), (output, remaining[output] // 2)]
    for cell, name in zip(outer, proportional(shares, len(outer))):
        take(cell, name)
    return [[grid[(column, row)] for column in range(width)] for row in range(rows)]


def interleave(names, units):
    """ABBA pattern for two matched devices."""
    first, second = names
    pattern = []
    for index in range(units // 2):
        pattern += [first, second, second, first]
    return pattern


# ------------------------------------------------------------------ rows
def build_rows():
    """Rows from the bottom up. The trim gates and links sit below the DAC
    mirror, whose middle rows hold the segments they switch, and the OTA's
    rows are ordered so that the folding and mirror nodes join neighbouring
    rows."""
    rows = [Row("p", "avdd", NAND_P),
            Row("n", "vss", NAND_N),
            Row("n", "vss", LINKS + ["XKN3"])]

    for part in dac_array(DAC_DIODE, DAC_OUTPUT, SEGMENTS, DAC_ROWS):
        rows.append(Row("n", "vss", [DUMMY] + part + [DUMMY], "dac"))

    sinks = interleave(("XM3", "XM4"), 4)
    rows.append(Row("n", "vss", [DUMMY] + ["XM12"] * 4 + sinks[:4] + ["XMB2", "XMB5"]
                    + sinks[4:] + ["XM12"] * 5 + [DUMMY]))

    pair = interleave(("XM1", "XM2"), 4)
    rows.append(Row("p", "tail", [DUMMY] + pair + [DUMMY]))

    rows.append(Row("n", "vss", ["XKN1", "XKN2", "XKN5", "XMB4"]
                    + [DUMMY] + interleave(("XM5", "XM6"), 2) + [DUMMY]
                    + ["XSR", "XSRUN", "XSPRK"]))

    rows.append(Row("p", "avdd", ["XKP1", "XKP2", "XKP3", "XKP5", "XKP6", "XMB6"]
                    + [DUMMY] + interleave(("XM7", "XM8"), 2) + interleave(("XM9", "XM10"), 2) + [DUMMY]
                    + ["XM11"]))

    rows.append(Row("p", "avdd", [DUMMY, "XM0", "XM0", "XMB1", "XMB3", "XM0", "XM0", DUMMY]))
    check_rows(rows)
    return rows


def check_rows(rows):
    """Every device of the schematic placed once per unit, on a row whose tap is its body."""
    placed = {}
    for row in rows:
        for slot in row.slots:
            if slot == DUMMY:
                continue
            if DEVICES[slot][0] != row.kind or BODIES[slot] != row.well:
                raise ladder.LadderError(f"{slot}: on a {row.kind} row tapped to {row.well}, "
                                         f"its body is {BODIES[slot]}")
            placed[slot] = placed.get(slot, 0) + 1
    for name in DEVICES:
        if placed.get(name, 0) != units(name):
            raise ladder.LadderError(f"{name}: {placed.get(name, 0)} units placed, "
                                     f"the schematic has {units(name)}")


def dummy_like(row, index):
    """A dummy takes the size of its nearest real neighbour."""
    slots = row.slots
    for distance in range(1, len(slots)):
        for neighbour in (index - distance, index + distance):
            if 0 <= neighbour < len(slots) and slots[neighbour] != DUMMY:
                return DEVICES[slots[neighbour]]
    raise ValueError("row of dummies only")


# ------------------------------------------------------------------ kit cells
def kit_cell_name(kind, width, length, fingers):
    return f"{kind}mosHV_w{width:g}_l{length:g}_ng{fingers}".replace(".", "p")


def generate_kit_cells(requests):
    python = os.environ.get("PYTHON_EXE") or sys.executable
    with tempfile.TemporaryDirectory() as folder:
        request_file = os.path.join(folder, "cells.json")
        gds_file = os.path.join(folder, "cells.gds")
        json.dump(requests, open(request_file, "w"))
        subprocess.run([python, os.path.join(ROOT, "layout", "kit_cells.py"), request_file, gds_file],
                       check=True)
        library = gdstk.read_gds(gds_file)
    return {cell.name: cell for cell in library.cells}


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(found)


# ------------------------------------------------------------------ drawing helpers
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via(self, lower, x, y):
        """Via from metal `lower` to the metal above, with landing pads."""
        self.square(VIA[lower], x, y, 0.095)
        for level in (lower, lower + 1):
            if level == 3:
                # as high as the track, so that pads side by side leave no notch
                self.rect(METAL[3], x - 0.2, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)
            else:
                self.square(METAL[level], x, y, 0.145 if level == 1 else 0.2)

    def label(self, level, name, x, y):
        layer = METAL[level]
        self.cell.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=25))
        self.square((layer[0], 2), x, y, 0.1)


class Router:
    """Horizontal Metal3 tracks in the channel under each row, joined between
    channels by vertical Metal4 trunks near the middle of their drops."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.channels = []   # (net -> track y, net -> [x of drops])
        self.trunks = {}
        self.reserved = []   # Metal4 columns of the capacitor plates
        self.preferred = {}  # net -> x to start its trunk's search from

    def open_channel(self, nets, top):
        tracks = {net: top - index * TRACK_PITCH for index, net in enumerate(nets)}
        self.channels.append((tracks, {net: [] for net in nets}))
        return tracks

    def drop(self, net, x):
        self.channels[-1][1][net].append(x)

    def finish(self, always_trunk):
        span = {}
        reach = {}
        for tracks, drops in self.channels:
            for net in tracks:
                span.setdefault(net, []).append(tracks[net])
                reach.setdefault(net, []).extend(drops[net])
        trunk_nets = [net for net in sorted(span) if len(span[net]) > 1 or net in always_trunk]

        # longest trunks first, each on the free column nearest the middle of its drops
        taken = []
        for net in sorted(trunk_nets, key=lambda n: (min(span[n]) - max(span[n]), n)):
            xs = sorted(reach[net])
            column = round(self.preferred.get(net, xs[len(xs) // 2]) / TRUNK_PITCH)
            for step in range(1000):
                choices = [(column + step) * TRUNK_PITCH, (column - step) * TRUNK_PITCH]
                free = [x for x in choices
                        if all(abs(x - other) >= TRUNK_PITCH for other in taken)
                        and all(abs(x - other) >= 1.5 for other in self.reserved)]
                if free:
                    self.trunks[net] = free[0]
                    taken.append(free[0])
                    break

        for tracks, drops in self.channels:
            for net, y in tracks.items():
                xs = drops[net]
                if net in self.trunks:
                    xs = xs + [self.trunks[net]]
                    self.drawing.via(3, self.trunks[net], y)
                self.drawing.rect(METAL[3], min(xs) - 0.25, y - TRACK_WIDTH / 2, max(xs) + 0.25, y + TRACK_WIDTH / 2)

        for net, x in self.trunks.items():
            ys = span[net]
            self.drawing.rect(METAL[4], x - TRUNK_WIDTH / 2, min(ys) - 0.25, x + TRUNK_WIDTH / 2, max(ys) + 0.25)


# ------------------------------------------------------------------ rows of devices
def unit_terminals(spec, is_dummy, well):
    """Nets of the source and drain stripes, left to right, and of the gate.
    A dummy has every terminal on its well."""
    kind, width, length, units, fingers, drain, gate, source = spec
    if is_dummy:
        return [well] * (fingers + 1), well
    stripes = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return stripes, gate


def row_units(row):
    return [(slot, DEVICES[slot] if slot != DUMMY else dummy_like(row, index))
            for index, slot in enumerate(row.slots)]


def row_nets(row):
    """Nets of a row in order of first use, the well last."""
    nets = []
    for slot, spec in row_units(row):
        stripes, gate = unit_terminals(spec, slot == DUMMY, row.well)
        for net in stripes + [gate]:
            if net not in nets:
                nets.append(net)
    if row.well not in nets:
        nets.append(row.well)
    for first, second in SEPARATE:
        if first in nets and second in nets:
            rest = [net for net in nets if net not in (first, second, row.well)]
            nets = [first] + rest + [row.well, second]
    return nets


def row_height(row):
    return max(spec[1] for slot, spec in row_units(row))


def place_row(drawing, router, kit, row, origin_y, height):
    """Units of a row side by side, each centred on the row's middle line."""
    units = row_units(row)
    nets = row_nets(row)
    channel_top = origin_y - 1.0
    tracks = router.open_channel(nets, channel_top)

    x = 0.0
    for slot, spec in units:
        device_kind, width, length, count, fingers, drain, gate, source = spec
        cell = kit[kit_cell_name(device_kind, width, length, fingers)]
        bottom = origin_y + round((height - width) / 2 / GRID) * GRID
        drawing.cell.add(gdstk.Reference(cell, (x, bottom)))
        stripes, gate_net = unit_terminals(spec, slot == DUMMY, row.well)
        active = boxes(cell, ACTIV)
        active_right = max(box[2] for box in active)
        metal = boxes(cell, METAL[1])
        polys = boxes(cell, POLY)

        # source and drain stripes down to their tracks
        for stripe, net in zip(metal, stripes):
            centre = x + (stripe[0] + stripe[2]) / 2
            track = tracks[net]
            drawing.rect(METAL[1], x + stripe[0], track, x + stripe[2], bottom + stripe[1] + 0.1)
            drawing.via(1, centre, track)
            drawing.via(2, centre, track)
            router.drop(net, centre)

        # gate bar over the fingers, then down in the gap to its track
        bar_low = bottom + width + 0.225
        bar_high = bar_low + 0.3
        bar_mid = (bar_low + bar_high) / 2
        gate_x = x + active_right + GAP / 2
        for poly in polys:
            drawing.rect(POLY, x + poly[0], bottom + poly[3] - 0.01, x + poly[2], bar_high)
            drawing.square(CONT, x + (poly[0] + poly[2]) / 2, bar_mid, 0.08)
        drawing.rect(POLY, x + polys[0][0], bar_low, x + polys[-1][2], bar_high)
        drawing.rect(METAL[1], x + polys[0][0], bar_mid - 0.145, gate_x + 0.145, bar_mid + 0.145)
        drawing.via(1, gate_x, bar_mid)
        drawing.rect(METAL[2], gate_x - 0.1, tracks[gate_net], gate_x + 0.1, bar_mid)
        drawing.via(2, gate_x, tracks[gate_net])
        router.drop(gate_net, gate_x)

        x += active_right + GAP
    row_right = x

    # tap strip along the top, tied down at both ends
    tap_y = origin_y + height + 0.525 + TAP_CLEARANCE
    tap_left = -1.5
    tap_length = row_right + 1.5 - tap_left
    tap = kit[f"{'ntap1' if row.kind == 'p' else 'ptap1'}_{tap_length:.2f}".replace(".", "p")]
    drawing.cell.add(gdstk.Reference(tap, (tap_left + tap_length, tap_y), rotation=1.5707963267948966))
    for drop_x in (-0.6, row_right + 0.5):
        drawing.via(1, drop_x, tap_y + 0.5)
        drawing.rect(METAL[2], drop_x - 0.1, tracks[row.well], drop_x + 0.1, tap_y + 0.5)
        drawing.via(2, drop_x, tracks[row.well])
        router.drop(row.well, drop_x)

    # wells and implants
    top = tap_y + 1.0
    if row.kind == "p":
        drawing.rect(NWELL, tap_left - 1.0, origin_y - 0.9, row_right + 2.5, top + 1.0)
        drawing.rect(PSD, -0.18, origin_y - 0.4, row_right - GAP + 0.18, origin_y + height + 0.4)
        top += 1.0
    return channel_top - len(nets) * TRACK_PITCH, top, row_right


# ------------------------------------------------------------------ capacitors and resistor
def place_passives(drawing, router, kit, origin_y):
    nets = ["ramp", "inv", "comp", "stage1"]
    channel_top = origin_y - 5.0
    tracks = router.open_channel(nets, channel_top)

    x = 0.0
    for name, side, top_net, bottom_net in CAPACITORS:
        cell = kit[f"cmim_{side:g}".replace(".", "p")]
        drawing.cell.add(gdstk.Reference(cell, (x, origin_y)))

        # bottom plate: Metal5 tab, then down on Metal4
        bottom_x = x + 2.0
        drawing.rect(METAL[5], bottom_x - 0.6, origin_y - 3.2, bottom_x + 0.6, origin_y)
        for offset in (-0.25, 0.25):
            drawing.square(VIA[4], bottom_x + offset, origin_y - 2.6, 0.095)
        drawing.rect(METAL[4], bottom_x - 0.6, origin_y - 3.2, bottom_x + 0.6, origin_y - 2.1)
        drawing.rect(METAL[4], bottom_x - 0.2, tracks[bottom_net], bottom_x + 0.2, origin_y - 2.1)
        drawing.via(3, bottom_x, tracks[bottom_net])
        router.drop(bottom_net, bottom_x)
        router.reserved.append(bottom_x)

        # top plate: TopMetal1 tab past the bottom plate onto a Metal5 island
        top_x = x + side - 3.0
        drawing.rect(METAL[6], top_x - 0.82, origin_y - 3.6, top_x + 0.82, origin_y + 1.0)
        drawing.rect(METAL[5], top_x - 0.7, origin_y - 3.4, top_x + 0.7, origin_y - 1.8)
        drawing.square(VIA[5], top_x, origin_y - 2.6, 0.21)
        drawing.square(VIA[4], top_x, origin_y - 2.0, 0.095)
        drawing.rect(METAL[4], top_x - 0.2, tracks[top_net], top_x + 0.2, origin_y - 1.8)
        drawing.via(3, top_x, tracks[top_net])
        router.drop(top_net, top_x)
        router.reserved.append(top_x)
        x += side + 4.0

    # Rz lies along x, so its heads drop straight to the tracks
    name, width, length, first_net, second_net = RESISTOR
    cell = kit["rppd_z"]
    resistor_y = origin_y - 3.0
    drawing.cell.add(gdstk.Reference(cell, (x + 0.5, resistor_y), rotation=-1.5707963267948966))
    for head, net in zip(sorted(boxes(cell, METAL[1]), key=lambda box: box[1]), (first_net, second_net)):
        # rotation by -90 degrees maps (px, py) to (py, -px)
        head_x = x + 0.5 + (head[1] + head[3]) / 2
        drawing.rect(METAL[1], head_x - 0.15, tracks[net], head_x + 0.15, resistor_y - 0.1)
        drawing.via(1, head_x, tracks[net])
        drawing.via(2, head_x, tracks[net])
        router.drop(net, head_x)
    return x + length + 2.0


# ------------------------------------------------------------------ top
def main():
    rows = build_rows()

    requests = {}
    for row in rows:
        for slot, spec in row_units(row):
            kind, width, length, count, fingers = spec[:5]
            name = kit_cell_name(kind, width, length, fingers)
            requests[name] = {"name": name, "pcell": f"{kind}mosHV",
                              "params": {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": fingers}}
    for name, side, top_net, bottom_net in CAPACITORS:
        cell = f"cmim_{side:g}".replace(".", "p")
        requests[cell] = {"name": cell, "pcell": "cmim", "params": {"w": f"{side:g}u", "l": f"{side:g}u"}}
    requests["rppd_z"] = {"name": "rppd_z", "pcell": "rppd",
                          "params": {"w": f"{RESISTOR[1]:g}u", "l": f"{RESISTOR[2]:g}u"}}

    # row lengths set the tap strips, so place once on paper first
    kit = generate_kit_cells(list(requests.values()))
    widths = []
    for row in rows:
        x = 0.0
        for slot, spec in row_units(row):
            cell = kit[kit_cell_name(spec[0], spec[1], spec[2], spec[4])]
            x += max(box[2] for box in boxes(cell, ACTIV)) + GAP
        widths.append(x)
    taps = {}
    for row, width in zip(rows, widths):
        length = width + 3.0
        name = f"{'ntap1' if row.kind == 'p' else 'ptap1'}_{length:.2f}".replace(".", "p")
        taps[name] = {"name": name, "pcell": "ntap1" if row.kind == "p" else "ptap1",
                      "params": {"w": "1u", "l": f"{length:.2f}u"}}
    kit.update(generate_kit_cells(list(taps.values())))

    library = gdstk.Library(TOP)
    top = gdstk.Cell(TOP)
    drawing = Drawing(top)
    router = Router(drawing)

    # The rows of one array share their height and channel depth, so that
    # they stand at one pitch and a mirrored pair of units is mirrored on the
    # chip too.
    heights = [row_height(row) for row in rows]
    depths = [len(row_nets(row)) for row in rows]
    for group in {row.group for row in rows if row.group}:
        members = [index for index, row in enumerate(rows) if row.group == group]
        for values in (heights, depths):
            largest = max(values[index] for index in members)
            for index in members:
                values[index] = largest

    # rows bottom to top
    right = 0.0
    previous_top = None
    for row, height, depth in zip(rows, heights, depths):
        channel = 1.0 + depth * TRACK_PITCH + 1.0
        y = channel if previous_top is None else previous_top + max(CHANNEL_MIN, channel)
        channel_bottom, previous_top, row_right = place_row(drawing, router, kit, row, y, height)
        right = max(right, row_right)
        if row.group == "dac":
            end_dummy = row_right - row_right / len(row.slots) / 2 - GAP / 2

    # The DAC output's trunk stands over the end dummies of the mirror, away
    # from the trunks of the gate and the segments.
    for pair in SEPARATE:
        router.preferred[pair[1]] = end_dummy
    mos_top = previous_top

    drawing.rect(THICK_OX, -3.0, 0.0, right + 2.5, mos_top + 0.5)

    passive_y = mos_top + 5.0 + 4 * TRACK_PITCH + 1.5
    passive_right = place_passives(drawing, router, kit, passive_y)

    router.finish(set(PORTS))
    for net in PORTS:
        x = router.trunks[net]
        ys = [tracks[net] for tracks, drops in router.channels if net in tracks]
        drawing.label(4, net, x, max(ys))

    for cell in kit.values():
        library.add(cell)
    library.add(top)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"ramp_gen: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2 -> {OUTPUT}")


if __name__ == "__main__":
    main()
