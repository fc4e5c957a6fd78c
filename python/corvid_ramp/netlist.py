# ==============================================================================
# netlist.py : parallel transistors of an extracted netlist as one instance
# ==============================================================================
"""Merge the transistors that an extraction splits into one device per unit.

Magic writes each drawn unit of a mirror or DAC array as its own instance,
so the extracted ramp_gen has 404 transistors where the schematic has 59.
Units that share all four nodes, the model and every geometry value are one
device of multiplicity m: the kit passes m to PSP's mult, which scales every
current and charge, junctions included, so the merge leaves the circuit
equation unchanged. Source and drain are exchanged with their own area and
perimeter, which PSP treats alike. A transistor whose four terminals are one
node carries nothing and is left out.

With mismatch, the kit draws delvto and factuo with sigma / sqrt(m W L), as
for the units averaged, but dW and dL once for the group, which overstates
their small share of a group's spread.
"""
import re

MOS = re.compile(r"^sg13_(hv|lv)_[np]mos$", re.I)
SUBCKT = re.compile(r"^\.subckt\s", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


class NetlistError(ValueError):
    """A transistor line the merge cannot read."""


def _device(tokens, line):
    """Key and parts of one transistor instance line, or None for another line."""
    if len(tokens) < 6 or tokens[0][0] not in "Xx" or not MOS.match(tokens[5]):
        return None
    drain, gate, source, bulk, model = tokens[1:6]
    values = {}
    for token in tokens[6:]:
        name, sign, value = token.partition("=")
        if not sign or not value:
            raise NetlistError(f"cannot read '{token}' in: {line}")
        values[name.lower()] = value
    count = values.pop("m", "1")
    if not count.isdigit() or int(count) < 1:
        raise NetlistError(f"m = {count} is not a whole count in: {line}")
    side_d = (drain, values.pop("ad", None), values.pop("pd", None))
    side_s = (source, values.pop("as", None), values.pop("ps", None))
    ends = tuple(sorted([side_d, side_s], key=lambda side: tuple(str(x) for x in side)))
    key = (model.lower(), gate, bulk, ends, tuple(sorted(values.items())))
    return key, int(count), (drain, gate, source, bulk)


def _line(name, key, count):
    model, gate, bulk, ends, values = key
    (drain, ad, pd), (source, as_, ps) = ends
    words = [name, drain, gate, source, bulk, model]
    for label, value in (("ad", ad), ("pd", pd), ("as", as_), ("ps", ps)):
        if value is not None:
            words.append(f"{label}={value}")
    words += [f"{label}={value}" for label, value in values]
    if count > 1:
        words.append(f"m={count}")
    return " ".join(words)


def merge(text):
    """(merged text, transistor instances given, instances written)."""
    joined, last = [], None
    for line in text.splitlines():
        if line.startswith("+") and last is not None:
            joined[last] += " " + line[1:].strip()
            continue
        joined.append(line)
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(joined) - 1
    out, body, group, inside = [], [], {}, False
    given = written = 0
    for line in joined:
        if SUBCKT.match(line):
            inside = True
            out.append(line)
            continue
        if inside and ENDS.match(line):
            # each group stands where its first unit stood
            for entry in body:
                if isinstance(entry, tuple):
                    name, key = entry
                    out.append(_line(name, key, group[key]))
                    written += 1
                else:
                    out.append(entry)
            body, group, inside = [], {}, False
            out.append(line)
            continue
        found = _device(line.split(), line) if inside else None
        if found is None:
            (body if inside else out).append(line)
            continue
        key, count, nodes = found
        given += 1
        if len(set(nodes)) == 1:
            continue
        if key not in group:
            group[key] = 0
            body.append((line.split()[0], key))
        group[key] += count
    if inside:
        raise NetlistError("a .subckt has no .ends")
    return "\n".join(out) + "\n", given, written
