# ==============================================================================
# typical.py : one conversion of all cells at VIN, before calibration
# ==============================================================================
"""Command bench `typical`: every cell at VIN (environment, default DEFAULT_VIN).

The channel is set up as in use at the corner: the trim code from the search
on the channel deck and vramp0 centred so that a 1.0 V cell reads 127.5. No
per-cell offset or gain calibration is applied. A second run with the same
setting holds every cell at the lowest conversion level, where every
comparator decides at the start of the count, and the active power is the
larger of the two runs' powers.
"""
import os
import sys

import numpy as np

from . import channel, codes, conversion, design

INPUT_LOW, INPUT_HIGH = design.INPUT_LOW, design.INPUT_HIGH
# the input of the typical-conversion row, where VIN is not given
DEFAULT_VIN = 0.75
# a comparator draws about 13 uA more after its decision, so the power is
# largest where every one decides in the first clocks of the count
WORST_LEVEL = conversion.LOWEST_LEVEL

# at WORST_LEVEL every comparator must decide by this code, so that it draws
# its after-decision current over all but 16 of the 256 counts
WORST_DECIDED_BY = 16

CONVERTED, OVER_LOW, OVER_HIGH = "converted", "low", "high"


class ConversionFault(channel.SimulationError):
    """A cell's code or fired bit that no working comparator gives at its input."""


def ideal_code(vin):
    """Code of an ideal converter at vin, 0 to 255 over the input range."""
    if not INPUT_LOW <= vin <= INPUT_HIGH:
        raise ValueError(f"VIN = {vin} V is outside the input range "
                         f"{INPUT_LOW} to {INPUT_HIGH} V")
    return min(int(np.floor((vin - INPUT_LOW) / design.LSB_VOLTS)), codes.FULL_SCALE)


# ------------------------------------------------------------------ judgement
def fault(code, hit, target):
    """What is wrong with one cell's code and fired bit at its ideal code, or None."""
    if not hit and code != codes.FULL_SCALE:
        return f"reads {code} without firing"
    if not hit and target < codes.FULL_SCALE:
        return f"never fired at ideal code {target}"
    if code == 0 and target > 0:
        return f"reads 0 at ideal code {target}"
    return None


def judge(read, fired, ideal):
    """State of every cell: converted, or over range at the low or high end.

    A cell reading an end code (0, or 255 fired or not) at that same ideal
    code is over range, because the channel reads the same for any input
    beyond that end. An unfired cell below ideal 255, a cell read as 0 above
    ideal 0 (its comparator was high when the captures were armed, or rose in
    the first clock) and an unfired cell off the preset word raise
    ConversionFault, which names every such cell.
    """
    read = np.asarray(read)
    fired = np.asarray(fired, dtype=bool)
    if read.shape != fired.shape:
        raise ValueError(f"{read.size} codes and {fired.size} fired bits")
    ideal = np.broadcast_to(np.asarray(ideal), read.shape)
    states, faults = [], []
    for cell, (code, hit, target) in enumerate(zip(read.tolist(), fired.tolist(),
                                                   ideal.tolist())):
        problem = fault(code, hit, target)
        if problem:
            faults.append(f"cell {cell} {problem}")
        elif code == 0:
            states.append(OVER_LOW)
        elif code == codes.FULL_SCALE and target == codes.FULL_SCALE:
            states.append(OVER_HIGH)
        else:
            states.append(CONVERTED)
    if faults:
        raise ConversionFault("; ".join(faults))
    return np.array(states)


def report(read, fired, ideal):
    """Lines of one run after its judgement, and the cells that converted.

    The code error covers the converted cells only. A cell over range reads
    its ideal end code, so leaving it out hides no error, and with no cell
    converted no code error is given.
    """
    states = judge(read, fired, ideal)
    done = states == CONVERTED
    lines = [f"converted_cell{cell} = {int(value)}" for cell, value in enumerate(done)]
    lines += [f"cells_fired = {int(np.sum(fired))}",
              f"cells_converted = {int(done.sum())}",
              f"cells_over_range_low = {int(np.sum(states == OVER_LOW))}",
              f"cells_over_range_high = {int(np.sum(states == OVER_HIGH))}"]
    for end in (OVER_LOW, OVER_HIGH):
        over = np.nonzero(states == end)[0].tolist()
        if len(over) == len(states):
            lines.append(f"over_range: {end}, every cell reads {int(read[0])}")
        elif over:
            lines.append(f"over_range: {end}, cells {over}")
    if done.any():
        errors = np.where(done, np.asarray(read) - ideal, 0)
        worst_cell, worst_error = codes.worst(errors)
        lines += [f"worst_cell = {worst_cell}",
                  f"code_error_lsb = {abs(worst_error):.3f}"]
    else:
        lines.append("no conversion: every cell is over range, so no code error is given")
    return lines, done


def worst_input_fault(read, fired):
    """Why a run at WORST_LEVEL cannot stand for the worst power, or None."""
    try:
        done = judge(read, fired, ideal_code(WORST_LEVEL)) == CONVERTED
    except ConversionFault as problem:
        return str(problem)
    late = np.nonzero(~done | (np.asarray(read) > WORST_DECIDED_BY))[0].tolist()
    if late:
        return f"cells {late} did not decide by code {WORST_DECIDED_BY}"
    return None


# ------------------------------------------------------------------ bench
def main():
    vin = float(os.environ.get("VIN", DEFAULT_VIN))
    try:
        ideal = ideal_code(vin)
    except ValueError as problem:
        print(problem, file=sys.stderr)
        return 2
    corner = channel.Corner()

    setting = conversion.trim_search(corner)
    run, worst = channel.run_all(corner, [
        (channel.convert, (corner, "typical", [vin] * codes.CELLS, setting.vramp0, setting.trim)),
        (channel.convert, (corner, "worst", [WORST_LEVEL] * codes.CELLS, setting.vramp0,
                           setting.trim))])

    print(f"vin_v = {vin:.4f}")
    for line in setting.report():
        print(line)
    print(f"ideal_code = {ideal}")
    for cell in range(codes.CELLS):
        print(f"code_cell{cell} = {run.codes[cell]}")
        print(f"fired_cell{cell} = {int(run.fired[cell])}")
    try:
        lines, done = report(run.codes, run.fired, ideal)
    except ConversionFault as refusal:
        print(f"typical run refused: {refusal}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if done[0]:
        print(f"comparator0_delay_ns = {run.first_delay(corner.threshold) * 1e9:.3f}")

    # every cell at the lowest level
    print(f"worst_level_v = {WORST_LEVEL:.4f}")
    print("worst_input_codes: " + " ".join(str(value) for value in worst.codes))
    print(f"cells_fired_worst = {int(worst.fired.sum())}")
    problem = worst_input_fault(worst.codes, worst.fired)
    if problem:
        print(f"run at {WORST_LEVEL} V refused: {problem}", file=sys.stderr)
        return 1

    typical_power = run.mean_supply(run.count_open, run.eoc_time) * corner.vdd
    worst_power = worst.mean_supply(worst.count_open, worst.eoc_time) * corner.vdd
    print(f"active_power_typical_mw = {typical_power * 1e3:.4f}")
    print(f"active_power_worst_mw = {worst_power * 1e3:.4f}")
    print(f"active_power_mw = {max(typical_power, worst_power) * 1e3:.4f}")
    for line in channel.cpu_report():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
