# ==============================================================================
# trim.py : trim ladder sweep and the chosen code on its real load
# ==============================================================================
"""Command bench `trim` at one corner.

The ladder is swept code by code on the stand-in load of benches/trim.sp with
the ramp netlist that signoff gives (the extraction in the channel's
configuration, the schematic in the crossings), which picks the code nearest
1 V. That code is then run in benches/trim_load.sp, where the same ramp carries
its sixteen comparators and held cells at the sixteen levels, each firing as
the ramp passes it, so the full scale of the figure comes from the ramp on its
real load. The bench prints the sweep's difference from it at that code, which
is the stand-in load's alone, and names the ramp netlist that every figure used.

Under a mismatch seed the two decks draw their devices in another order, so
the real-load runs would be other dice than the sweep. A sample therefore
prints only what its own sweep gives: every code's full scale, the largest
step, the nearest code and its error on the stand-in load.
"""
import os
import re
import sys

from . import channel, design, rampfit
from .waves import read_wrdata

SWEEP_DECK = os.path.join(channel.ROOT, "benches", "trim.sp")
LOAD_DECK = os.path.join(channel.ROOT, "benches", "trim_load.sp")
CODES = 16
NEIGHBOUR_CHECK_PCT = 1.5
REPORT = "sweep report\n"
# the reset of benches/trim_load.sp falls at this time
LOAD_RELEASE = channel.deck_params(LOAD_DECK, ["trel"])["trel"]



def ramp_netlist(corner):
    """How the corner's leaf netlist holds ramp_gen: extracted or schematic."""
    with open(corner.netlist) as handle:
        leaves = handle.read()
    found = re.search(r"^\.subckt\s+ramp_gen\s", leaves, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise channel.SimulationError(f"{corner.netlist}: no ramp_gen")
    heading = leaves[:found.start()].rstrip().rsplit("\n", 1)[-1]
    return "extracted" if "extracted" in heading.lower() else "schematic"


def sweep(corner, name="sweep"):
    """Full scale of every code on the stand-in load, and the chosen code."""
    folder = channel.simulate(corner, name, {}, SWEEP_DECK, logic=None)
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
    params = {"trim_code": str(code)}
    params.update({f"vin{cell}_level": f"{level:.6f}" for cell, level in enumerate(design.LEVELS)})
    folder = channel.simulate(corner, f"load_code{code}", params, LOAD_DECK, logic=None)
    ramp = read_wrdata(os.path.join(folder, "ramp.txt"), ["time", "v(ramp)"])
    slope, _, _ = rampfit.fit(ramp["time"], ramp["v(ramp)"], LOAD_RELEASE)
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
    print(f"ramp_gen netlist of every figure: {ramp_netlist(corner)}")
    scales, code = sweep(corner)
    if corner.seed is not None:
        print("mismatch sample: the real-load decks would draw other devices, "
              "so only the sweep is reported", file=sys.stderr)
        print("\n".join(sample_report(scales, code)))
        return 0

    # The stand-in load moves the full scale a little, so where the sweep
    # leaves the chosen code far from 1 V the neighbour runs on the real load too.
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
