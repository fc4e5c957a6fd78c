# ==============================================================================
# ladder.py : trim DAC slope ratios read from the ramp_gen netlist
# ==============================================================================
"""Relative ramp slopes of the 16 trim codes of ramp_gen.

The DAC is a cascade of current mirrors starting at iramp. Each mirror has a
diode, base outputs tied to the next node and outputs that a trim switch adds,
so the slope of a code is the product over the mirrors of

    (base units + units of the bits that are on) / diode units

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
BITS = 4
CODES = 1 << BITS
MIDDLE_CODE = 8
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class LadderError(ValueError):
    """The netlist does not hold a DAC that this reading understands."""


class Device:
    def __init__(self, name, nodes, model, values):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        try:
            self.width = _number(values["w"])
            self.length = _number(values["l"])
        except KeyError as missing:
            raise LadderError(f"{name}: no {missing.args[0]}") from None
        self.units = int(_number(values.get("ng", "1"))) * int(_number(values.get("m", "1")))
        self.finger = round(self.width / int(_number(values.get("ng", "1"))) * 1e9)

    def other(self, node):
        """The channel terminal across from node."""
        return self.source if node == self.drain else self.drain


def _number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise LadderError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE[match.group(2)]


# ------------------------------------------------------------------ netlist
def read_devices(path=NETLIST, subcircuit=SUBCIRCUIT):
    """The MOS devices of one subcircuit, by instance name."""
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
    devices = {}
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
        if len(plain) != 5 or plain[4] not in MOS:
            continue
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0]] = Device(words[0], plain[:4], plain[4], values)
    if not devices:
        raise LadderError(f"{path}: no MOS devices in subcircuit {subcircuit}")
    return devices


def _private_switch(devices, device, node):
    """Bit and far node of a trim switch that alone shares node with device, or None."""
    others = [other for other in devices.values()
              if other is not device and node in (other.drain, other.source)]
    if len(others) != 1:
        return None
    match = TRIM_GATE.match(others[0].gate)
    if not match:
        return None
    return int(match.group(1)), others[0].other(node)


def mirrors(devices, start=START):
    """The cascade from start, as (diode units, base units, {bit: units}) a mirror."""
    stages = []
    node = start
    for _ in range(len(devices)):
        diodes = [device for device in devices.values()
                  if device.drain == node and device.gate == node]
        if not diodes:
            break
        outputs = [device for device in devices.values()
                   if device.gate == node and device not in diodes]
        if not outputs:
            raise LadderError(f"mirror at {node} has no outputs")
        shape = {(device.finger, round(device.length * 1e9)) for device in diodes + outputs}
        if len(shape) != 1:
            raise LadderError(f"mirror at {node} mixes finger sizes {sorted(shape)}")
        base = 0
        bits = {}
        delivered = set()
        for device in outputs:
            if device.source in RAILS and device.drain not in RAILS:
                switch = _private_switch(devices, device, device.drain)
                if switch is None:
                    base += device.units
                    delivered.add(device.drain)
                else:
                    bits[switch[0]] = bits.get(switch[0], 0) + device.units
                    delivered.add(switch[1])
            elif device.source not in RAILS:
                switch = _private_switch(devices, device, device.source)
                if switch is None or switch[1] not in RAILS:
                    raise LadderError(f"{device.name}: source {device.source} reaches no "
                                      "switch to a rail")
                bits[switch[0]] = bits.get(switch[0], 0) + device.units
                delivered.add(device.drain)
            else:
                raise LadderError(f"{device.name}: drain on a rail")
        if len(delivered) != 1:
            raise LadderError(f"mirror at {node} feeds {sorted(delivered)}")
        if base == 0:
            raise LadderError(f"mirror at {node} has no base output")
        stages.append((sum(device.units for device in diodes), base, bits))
        node = delivered.pop()
    if not stages:
        raise LadderError(f"no mirror at {start}")
    seen = sorted(bit for _, _, bits in stages for bit in bits)
    if seen != list(range(BITS)):
        raise LadderError(f"trim bits found {seen}, expected 0 to {BITS - 1} once each")
    return stages


# ------------------------------------------------------------------ ratios
def gain(code, stages):
    """Output current of one code over iramp, as an exact fraction."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    total = Fraction(1)
    for diode, base, bits in stages:
        units = base + sum(count for bit, count in bits.items() if (code >> bit) & 1)
        total *= Fraction(units, diode)
    return total


def designed_ratio(code, path=NETLIST):
    """Slope of one code relative to code 0, as an exact fraction."""
    stages = mirrors(read_devices(path))
    return gain(code, stages) / gain(0, stages)


def designed_ratios(path=NETLIST):
    """The 16 relative slopes, code 0 first."""
    stages = mirrors(read_devices(path))
    return [float(gain(code, stages) / gain(0, stages)) for code in range(CODES)]
