# ==============================================================================
# ladder.py : trim DAC slope ratios read from the ramp_gen netlist
# ==============================================================================
"""Relative ramp slopes of the 16 trim codes of ramp_gen.

The DAC is one mirror fed at iramp. Its devices are every MOS whose gate is
on iramp. At each code the logic levels of the subcircuit are settled from
its ports, every switch whose gate then has a level is on or off, and the
nodes that the on switches join are merged. A device whose drain reaches
iramp is on the diode side, one whose drain reaches dac_out is on the output
side, and the slope of the code is the output width over the diode width.
The widths add up only while every device of the mirror has one length.
"""
import os
import re
from fractions import Fraction

NETLIST = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..",
                                       "spice", "ramp_gen.spice"))
SUBCIRCUIT = "ramp_gen"
START = "iramp"
OUTPUT = "dac_out"
RAILS = {"vss": 0, "avdd": 1}
CONTROLS = {"en": 1, "en_b": 0, "rst": 0, "rst_b": 1}
TRIM_GATE = "trim_hv{bit}"
BITS = 4
CODES = 1 << BITS
MIDDLE_CODE = 8
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


class LadderError(ValueError):
    """The netlist does not hold a DAC that this reading understands."""


class Device:
    def __init__(self, name, nodes, model, values):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        try:
            self.width = number(values["w"])
            self.length = number(values["l"])
        except KeyError as missing:
            raise LadderError(f"{name}: no {missing.args[0]}") from None
        fingers = int(number(values.get("ng", "1")))
        copies = int(number(values.get("m", "1")))
        self.units = fingers * copies
        self.finger = round(self.width / fingers * 1e9)
        # whole nanometres, so that the ratios are exact fractions
        self.total_nm = round(self.width * 1e9) * copies
        self.length_nm = round(self.length * 1e9)

    @property
    def nmos(self):
        return "nmos" in self.model

    def conducts(self, level):
        """Whether a gate at this logic level turns the device on."""
        return level == (1 if self.nmos else 0)


def number(text):
    """A SPICE value such as 36.45u, as a float."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise LadderError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE[match.group(2)]


# ------------------------------------------------------------------ netlist
def read_instances(path=NETLIST, subcircuit=SUBCIRCUIT):
    """Every subcircuit instance of one subcircuit, as (name, nodes, model, values)."""
    if not os.path.isfile(path):
        raise LadderError(f"{path}: missing")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    instances = []
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside or not keyword.startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        instances.append((words[0], plain[:-1], plain[-1], values))
    if not instances:
        raise LadderError(f"{path}: no instances in subcircuit {subcircuit}")
    return instances


def read_devices(path=NETLIST, subcircuit=SUBCIRCUIT):
    """The MOS devices of one subcircuit, by instance name."""
    devices = {}
    for name, nodes, model, values in read_instances(path, subcircuit):
        if model in MOS and len(nodes) == 4:
            devices[name] = Device(name, nodes, model, values)
    if not devices:
        raise LadderError(f"{path}: no MOS devices in subcircuit {subcircuit}")
    return devices


# ------------------------------------------------------------------ switch levels
class Nodes:
    """Nodes merged by the switches that are on."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def same(self, first, second):
        return self.find(first) == self.find(second)


def port_levels(code):
    """Levels of the rails, controls and trim bits at one code, running."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    levels = dict(RAILS)
    levels.update(CONTROLS)
    levels.update({TRIM_GATE.format(bit=bit): (code >> bit) & 1 for bit in range(BITS)})
    return levels


def settle(devices, mirror, code):
    """Levels of every driven node and the nodes joined at one code.

    A node gets the level of a port that on switches join it to, and a gate
    with a level decides its switch, until nothing changes, so static gates
    inside the subcircuit (the complements of the bits) are evaluated too.
    """
    fixed = port_levels(code)
    switches = [device for device in devices.values() if device not in mirror]
    levels = dict(fixed)
    for _ in range(len(devices) + 1):
        nodes = Nodes()
        for device in switches:
            level = levels.get(device.gate)
            if level is not None and device.conducts(level):
                nodes.join(device.drain, device.source)
        settled = dict(fixed)
        driven = {}
        for port, level in fixed.items():
            root = nodes.find(port)
            if driven.setdefault(root, (port, level))[1] != level:
                raise LadderError(f"code {code}: {driven[root][0]} and {port} are joined")
        for node in list(nodes.parent):
            root = nodes.find(node)
            if root in driven:
                settled[node] = driven[root][1]
        if settled == levels:
            return levels, nodes
        levels = settled
    raise LadderError(f"code {code}: the levels do not settle")


# ------------------------------------------------------------------ mirror
def mirror_devices(devices, start=START):
    """The devices of the mirror fed at start: every MOS with its gate there."""
    found = [device for device in devices.values() if device.gate == start]
    if not any(device.drain == start for device in found):
        raise LadderError(f"no diode at {start}")
    lengths = sorted({device.length_nm for device in found})
    if len(lengths) != 1:
        raise LadderError(f"mirror at {start} mixes lengths "
                          f"{', '.join(f'{length / 1000:g}u' for length in lengths)}")
    return found


def sides(devices, code, start=START, output=OUTPUT):
    """Devices of the mirror on the diode side and on the output side at one code.

    A device whose drain reaches neither is out of the mirror at that code,
    and one whose source is not on the mirror's rail carries nothing.
    """
    mirror = mirror_devices(devices, start)
    levels, nodes = settle(devices, mirror, code)
    if start in levels or output in levels:
        raise LadderError(f"code {code}: {start if start in levels else output} is tied "
                          "to a fixed level")
    if nodes.same(start, output):
        raise LadderError(f"code {code}: {start} and {output} are joined")
    rail = next(device.source for device in mirror if device.drain == start)
    diode, out = [], []
    for device in mirror:
        if not nodes.same(device.source, rail):
            continue
        if device.drain in levels:
            raise LadderError(f"code {code}: drain {device.drain} of {device.name} is tied "
                              "to a fixed level")
        if nodes.same(device.drain, start):
            diode.append(device)
        elif nodes.same(device.drain, output):
            out.append(device)
    undecided = [device for device in devices.values()
                 if device not in mirror and device.gate not in levels
                 and any(nodes.same(device.drain, node) or nodes.same(device.source, node)
                         for node in (start, output))]
    if undecided:
        raise LadderError(f"code {code}: {undecided[0].name} has no level on its gate "
                          f"{undecided[0].gate}")
    return diode, out


def widths(path=NETLIST, start=START, output=OUTPUT):
    """(diode width, output width) in nm at every code, code 0 first."""
    devices = read_devices(path)
    mirror = mirror_devices(devices, start)
    found = [sides(devices, code, start, output) for code in range(CODES)]

    used = {device.name for diode, out in found for device in diode + out}
    unused = [device.name for device in mirror if device.name not in used]
    if unused:
        raise LadderError(f"{', '.join(unused)}: drain reaches neither {start} nor "
                          f"{output} at any code")
    totals = []
    for code, (diode, out) in enumerate(found):
        if not diode or not out:
            raise LadderError(f"code {code}: no {'diode' if not diode else 'output'} "
                              "devices")
        totals.append((sum(device.total_nm for device in diode),
                       sum(device.total_nm for device in out)))
    gains = [Fraction(out, diode) for diode, out in totals]
    falling = [code for code in range(1, CODES) if gains[code] <= gains[code - 1]]
    if falling:
        raise LadderError(f"codes not in rising order: code {falling[0]} is not above "
                          f"code {falling[0] - 1}")
    return totals


# ------------------------------------------------------------------ ratios
def gain(code, totals):
    """Output current of one code over iramp, as an exact fraction."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    diode, out = totals[code]
    return Fraction(out, diode)


def designed_ratio(code, path=NETLIST):
    """Slope of one code relative to code 0, as an exact fraction."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    totals = widths(path)
    return gain(code, totals) / gain(0, totals)


def designed_ratios(path=NETLIST):
    """The 16 relative slopes, code 0 first."""
    totals = widths(path)
    return [float(gain(code, totals) / gain(0, totals)) for code in range(CODES)]
