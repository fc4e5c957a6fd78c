# ==============================================================================
# ladder.py : trim DAC slope ratios read from the ramp_gen netlist
# ==============================================================================
"""Relative ramp slopes of the 16 trim codes of ramp_gen.

The DAC is a cascade of current mirrors starting at iramp. Each mirror has a
diode, perhaps under a stacked cascode diode, base outputs tied to the next
node (through cascodes) and outputs that a trim switch adds. A bit may also
take units out of the diode. The slope of a code is the product over the
mirrors of

    (base units + units the bits add) / (diode units - units the bits remove)

The units are the fingers times the copies of each device, which holds only
while every device of one mirror has the same finger width and length.
"""
import os
import re
from fractions import Fraction

NETLIST = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..",
                                       "spice", "ramp_gen.spice"))
SUBCIRCUIT = "ramp_gen"
START = "iramp"
RAILS = ("vss", "avdd")
TRIM_GATE = re.compile(r"^trim_hv(\d)$")
TRIM_COMPLEMENT = re.compile(r"^trim(\d)_b$")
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
        self.units = int(number(values.get("ng", "1"))) * int(number(values.get("m", "1")))
        self.finger = round(self.width / int(number(values.get("ng", "1"))) * 1e9)

    def other(self, node):
        """The channel terminal across from node."""
        return self.source if node == self.drain else self.drain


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


def _is_helper(device):
    """A device of the trim inverters or one that holds an open bit's node."""
    return bool(TRIM_COMPLEMENT.match(device.gate) or TRIM_COMPLEMENT.match(device.drain))


def _on_node(devices, node, skip):
    return [device for device in devices.values()
            if device not in skip and not _is_helper(device)
            and node in (device.drain, device.source)]


def _switch(devices, device, node):
    """(bit or None, far node) of the one switch on node, or None.

    A switch whose gate is no trim bit is always on and counts with the base.
    """
    others = _on_node(devices, node, [device])
    if len(others) != 1:
        return None
    match = TRIM_GATE.match(others[0].gate)
    return (int(match.group(1)) if match else None), others[0].other(node)


def _is_input(devices, node):
    return any(device.drain == node and device.gate == node for device in devices.values())


def _mirror_node(devices, node):
    """The node of the mirror fed at node, below any stacked cascode diode."""
    for _ in range(len(devices)):
        stacked = [device for device in devices.values()
                   if device.drain == node and device.gate == node
                   and device.source not in RAILS and _is_input(devices, device.source)]
        if not stacked:
            return node
        if len(stacked) != 1:
            raise LadderError(f"{node} has {len(stacked)} stacked diodes")
        node = stacked[0].source
    raise LadderError(f"stacked diodes from {node} do not end")


def _delivered(devices, drain, outputs):
    """Bits met and the next mirror input reached from an output's drain,
    through trim switches and cascodes (gates on a diode-connected node)."""
    bits = set()
    node = drain
    passed = list(outputs)
    for _ in range(len(devices)):
        if _is_input(devices, node):
            return bits, node
        others = _on_node(devices, node, passed)
        if len(others) != 1:
            return bits, node
        device = others[0]
        passed.append(device)
        match = TRIM_GATE.match(device.gate)
        if match:
            bits.add(int(match.group(1)))
        elif not _is_input(devices, device.gate):
            return bits, node
        node = device.other(node)
    raise LadderError(f"path from {drain} does not end")


def mirrors(devices, start=START):
    """The cascade from start, as (diode units, {bit: diode units removed},
    base units, {bit: output units added}) a mirror."""
    stages = []
    node = start
    for _ in range(len(devices)):
        if not _is_input(devices, node):
            break
        node = _mirror_node(devices, node)
        diodes = [device for device in devices.values()
                  if device.drain == node and device.gate == node]
        outputs = [device for device in devices.values()
                   if device.gate == node and device not in diodes and not _is_helper(device)]
        if not outputs:
            raise LadderError(f"mirror at {node} has no outputs")
        shape = {(device.finger, round(device.length * 1e9)) for device in diodes + outputs}
        if len(shape) != 1:
            raise LadderError(f"mirror at {node} mixes finger sizes {sorted(shape)}")

        diode_units = 0
        removed = {}
        for device in diodes:
            diode_units += device.units
            if device.source in RAILS:
                continue
            switch = _switch(devices, device, device.source)
            if switch is None or switch[1] not in RAILS or switch[0] is None:
                raise LadderError(f"{device.name}: source {device.source} reaches no "
                                  "trim switch to a rail")
            removed[switch[0]] = removed.get(switch[0], 0) + device.units

        base = 0
        added = {}
        delivered = set()
        for device in outputs:
            if device.drain in RAILS:
                raise LadderError(f"{device.name}: drain on a rail")
            bits = set()
            if device.source not in RAILS:
                switch = _switch(devices, device, device.source)
                if switch is None or switch[1] not in RAILS:
                    raise LadderError(f"{device.name}: source {device.source} reaches no "
                                      "switch to a rail")
                if switch[0] is not None:
                    bits.add(switch[0])
            drain_bits, target = _delivered(devices, device.drain, outputs)
            bits |= drain_bits
            if len(bits) > 1:
                raise LadderError(f"{device.name}: switched by bits {sorted(bits)}")
            if bits:
                bit = bits.pop()
                added[bit] = added.get(bit, 0) + device.units
            else:
                base += device.units
            delivered.add(target)
        if len(delivered) != 1:
            raise LadderError(f"mirror at {node} feeds {sorted(delivered)}")
        if base == 0:
            raise LadderError(f"mirror at {node} has no base output")
        stages.append((diode_units, removed, base, added))
        node = delivered.pop()
    if not stages:
        raise LadderError(f"no mirror at {start}")
    seen = sorted(bit for _, removed, _, added in stages for bit in list(removed) + list(added))
    if seen != list(range(BITS)):
        raise LadderError(f"trim bits found {seen}, expected 0 to {BITS - 1} once each")
    return stages


# ------------------------------------------------------------------ ratios
def gain(code, stages):
    """Output current of one code over iramp, as an exact fraction."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    total = Fraction(1)
    for diode, removed, base, added in stages:
        outputs = base + sum(count for bit, count in added.items() if (code >> bit) & 1)
        inputs = diode - sum(count for bit, count in removed.items() if (code >> bit) & 1)
        total *= Fraction(outputs, inputs)
    return total


def designed_ratio(code, path=NETLIST):
    """Slope of one code relative to code 0, as an exact fraction."""
    stages = mirrors(read_devices(path))
    return gain(code, stages) / gain(0, stages)


def designed_ratios(path=NETLIST):
    """The 16 relative slopes, code 0 first."""
    stages = mirrors(read_devices(path))
    return [float(gain(code, stages) / gain(0, stages)) for code in range(CODES)]
