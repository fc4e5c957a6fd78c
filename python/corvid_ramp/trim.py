# ==============================================================================
# trim.py : trim ladder sweep and the chosen code on its real load
# ==============================================================================
"""Command bench `trim` at one corner.

The ladder is swept code by code on the stand-in load of benches/trim.sp,
with ramp_gen as its schematic, which picks the code nearest 1 V. That code is
then run with the netlist signoff gives (the extracted ramp once it is
drawn) in benches/trim_load.sp, where the ramp carries its sixteen comparators
and held cells at the sixteen levels, each firing as the ramp passes it, so
the full scale of the figure comes from the ramp on its real load. The bench prints the sweep's difference from it at that code.

Under a mismatch seed the two decks draw their devices in another order, so
the real-load runs would be other dice than the sweep. A sample therefore
prints only what its own sweep gives: every code's full scale, the largest
step, the nearest code and its error on the stand-in load.
"""
import copy
import os
import re
import sys

from . import channel, rampfit
from .waves import read_wrdata

SWEEP_DECK = os.path.join(channel.ROOT, "benches", "trim.sp")
LOAD_DECK = os.path.join(channel.ROOT, "benches", "trim_load.sp")
SCHEMATIC = os.path.join(channel.ROOT, "spice", "ramp_gen.spice")
CODES = 16
NEIGHBOUR_CHECK_PCT = 1.5
REPORT = "sweep report\n"



def schematic_corner(corner):
    """The corner with ramp_gen taken from its schematic in the leaf netlist."""
    with open(corner.netlist) as handle:
        leaves = handle.read()
    block = re.compile(r"^\.subckt\s+ramp_gen\s.*?^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL | re.I)
    leaves, count = block.subn("", leaves)
    if count != 1:
        raise channel.SimulationError(f"{corner.netlist}: ramp_gen found {count} times")
    with open(SCHEMATIC) as handle:
        leaves += "\n" + handle.read()
    path = os.path.join(corner.folder, "sweep_cells.spice")
    with open(path, "w") as handle:
        handle.write(leaves)
    swept = copy.copy(corner)
    swept.netlist = path
    return swept


def sweep(corner, schematic=True, name="sweep"):
    """Full scale of every code on the stand-in load, and the chosen code.

    The ramp is its schematic unless schematic is false, when it is the
    netlist that the corner holds.
    """
    swept = schematic_corner(corner) if schematic else corner
    folder = channel.simulate(swept, name, {}, SWEEP_DECK, logic=None)
    path = os.path.join(folder, "run.log")
    with open(path) as handle:
        _, marker, report = handle.read().partition(REPORT)
    if not marker:
        raise channel.SimulationError(f"{path}: no sweep report")
    names = [f"fs_code{code}" for code in range(CODES)] + ["trim_code"]
    found = channel.parse_figures(report, path, names)
    scales = [found[f"fs_code{code}"] for code in range(CODES)]
    if min(scales) <= 0:
        raise channel.SimulationError(f"{folder}: a code has no full scale")
    return scales, int(found["trim_code"])


def error_pct(full_scale):
    return 100 * abs(full_scale - 1.0)


def loaded_scale(corner, code):
    """Full scale of one code with the ramp on its real load."""
    folder = channel.simulate(corner, f"load_code{code}", {"trim_code": str(code)}, LOAD_DECK,
                              logic=None)
    ramp = read_wrdata(os.path.join(folder, "ramp.txt"), ["time", "v(ramp)"])
    slope, _, _ = rampfit.fit(ramp["time"], ramp["v(ramp)"])
    return rampfit.full_scale(slope)


def sweep_report(scales):
    """Lines that one sweep gives on its own: every code, step and reach."""
    lines = [f"fs_code{index} = {value:.5f}" for index, value in enumerate(scales)]
    steps = [scales[index + 1] / scales[index] for index in range(CODES - 1)]
    reach = 100 * min(abs(scales[8] - scales[0]), abs(scales[15] - scales[8])) / scales[8]
    lines += [f"largest_step_pct = {100 * (max(steps) - 1):.3f}",
              f"reach_pct = {reach:.3f}",
              f"untrimmed_error_pct = {100 * (scales[8] - 1):.3f}"]
    return lines


def sample_report(scales, code):
    """A mismatch sample: its sweep alone, one die on the stand-in load.

    code is the sweep's own choice, the code nearest 1 V.
    """
    return sweep_report(scales) + [f"trim_code = {code}",
                                   f"fs_standin_v = {scales[code]:.5f}",
                                   f"sweep_error_pct = {error_pct(scales[code]):.4f}"]


def main():
    corner = channel.Corner()
    scales, code = sweep(corner)
    if corner.seed is not None:
        print("mismatch sample: the real-load decks would draw other devices, "
              "so only the sweep is reported", file=sys.stderr)
        print("\n".join(sample_report(scales, code)))
        return 0

    # The sweep's ramp is the schematic, so where it leaves the chosen code
    # far from 1 V the neighbour on the other side is run on the real load too.
    loaded = loaded_scale(corner, code)
    neighbour = code + 1 if loaded < 1 else code - 1
    if error_pct(loaded) > NEIGHBOUR_CHECK_PCT and 0 <= neighbour < CODES:
        other = loaded_scale(corner, neighbour)
        if error_pct(other) < error_pct(loaded):
            code, loaded = neighbour, other

    print("\n".join(sweep_report(scales)))
    print(f"trim_code = {code}")
    print(f"fs_standin_v = {scales[code]:.5f}")
    print(f"full_scale_v = {loaded:.5f}")
    print(f"standin_difference_pct = {100 * (scales[code] / loaded - 1):.3f}")
    print(f"fs_error_pct = {error_pct(loaded):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
