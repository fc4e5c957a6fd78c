# ==============================================================================
# noise.py : code noise estimate from .noise, with the DAC's devices by net
# ==============================================================================
"""Command bench `noise`: benches/noise.sp with its device lists filled in.

The deck sums the DAC's noise from the contributions of the DAC's own
transistors in ramp_gen and of every device of the reference that feeds it.
The extracted ramp_gen names its transistors by number, so the DAC's are
found by their nets: a transistor with its drain or source on iramp, on a
segment of the mirror or on dac_out belongs to it.
"""
import os
import re
import sys

from . import channel

TEMPLATE = os.path.join(channel.ROOT, "benches", "noise.sp")
DAC_NETS = {"iramp", "dac_out"} | {f"seg{segment}" for segment in range(1, 16)}
# the name of the device inside each kit subcircuit, as ngspice lists its noise
INNER = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos", "rsil": "nr1"}
FIGURES = ["cell_noise_mv", "comparator_noise_mv", "ramp_ota_noise_mv", "ramp_dac_noise_mv",
           "code_noise_mv", "code_noise_lsb"]


def subcircuit(text, name):
    """Instance lines of one .subckt of a netlist whose continuations are joined."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.I)
    if not match:
        raise channel.SimulationError(f"no subcircuit {name}")
    lines = re.sub(r"\n\+", " ", match.group(0)).splitlines()[1:-1]
    return [line.split() for line in lines if line[:1] in ("X", "x")]


def dac_devices(text):
    """Noise names of the ramp_gen transistors on the DAC's nets."""
    found = []
    for words in subcircuit(text, "ramp_gen"):
        model = words[5].lower() if len(words) > 5 else ""
        if model in INNER and model != "rsil" and {words[1], words[3]} & DAC_NETS:
            found.append(f"{words[0].lower()}.{INNER[model]}")
    return found


def reference_devices(text):
    """Noise names of every transistor and resistor of bias_ref."""
    found = []
    for words in subcircuit(text, "bias_ref"):
        model = next((word.lower() for word in words[1:] if word.lower() in INNER), None)
        if model:
            found.append(f"{words[0].lower()}.{INNER[model]}")
    return found


def deck(text):
    """The deck text with the two lists and their length filled in."""
    dac, reference = dac_devices(text), reference_devices(text)
    if len(dac) < 10 or len(reference) < 10:
        raise channel.SimulationError(
            f"{len(dac)} DAC and {len(reference)} reference devices found, too few to be whole")
    with open(TEMPLATE) as handle:
        body = handle.read()
    for marker, value in (("@DAC_DEVICES@", " ".join(dac)),
                          ("@REFERENCE_DEVICES@", " ".join(reference)),
                          ("@DEVICE_COUNT@", str(len(dac) + len(reference)))):
        if body.count(marker) != 1:
            raise channel.SimulationError(f"{TEMPLATE}: {marker} found {body.count(marker)} times")
        body = body.replace(marker, value)
    return body, len(dac), len(reference)


def checked(found):
    """The noise figures, refused unless every one is positive.

    The deck tests only the total, so a part that a failed .noise left at 0
    would still add up to a total that passes.
    """
    empty = [name for name in FIGURES if not found[name] > 0]
    if empty:
        raise channel.SimulationError(f"noise figures not positive: {', '.join(empty)}")
    return found


def main():
    corner = channel.Corner()
    with open(corner.netlist) as handle:
        body, dac, reference = deck(handle.read())
    template = os.path.join(corner.folder, "noise_template.sp")
    with open(template, "w") as handle:
        handle.write(body)
    folder = channel.simulate(corner, "noise", {}, template, logic=None)
    found = checked(channel.figures(folder, FIGURES))
    print("code noise is an estimate from .noise analyses, not from a transient")
    print(f"dac_devices = {dac}")
    print(f"reference_devices = {reference}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
