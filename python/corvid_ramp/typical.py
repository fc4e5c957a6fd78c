# ==============================================================================
# typical.py : one conversion of all cells at VIN, before calibration
# ==============================================================================
"""Command bench `typical`: every cell at VIN (environment, default 0.75 V).

The channel is set up as in use at the corner: the trim code from the search
on the channel deck and vramp0 centred so that a 1.0 V cell reads 127.5. No
per-cell offset or gain calibration is applied.
"""
import os
import sys

import numpy as np

from . import channel, codes, conversion

INPUT_LOW, INPUT_HIGH = 0.5, 1.5


def ideal_code(vin):
    """Code of an ideal converter at vin, 0 to 255 over the input range."""
    if not INPUT_LOW <= vin <= INPUT_HIGH:
        raise ValueError(f"VIN = {vin} V is outside the input range 0.5 to 1.5 V")
    return min(int(np.floor((vin - INPUT_LOW) / channel.LSB_VOLTS)), codes.FULL_SCALE)


def main():
    vin = float(os.environ.get("VIN", "0.75"))
    try:
        ideal = ideal_code(vin)
    except ValueError as problem:
        print(problem, file=sys.stderr)
        return 2
    corner = channel.Corner()

    setting = conversion.trim_search(corner)
    run = channel.convert(corner, "typical", [vin] * codes.CELLS, setting.vramp0, setting.trim)

    errors = run.codes - ideal
    worst_cell, worst_error = codes.worst(errors)
    power = run.mean_supply(run.count_open, run.eoc_time) * corner.vdd
    delay = run.first_delay(corner.threshold)

    print(f"vin_v = {vin:.4f}")
    for line in setting.report():
        print(line)
    print(f"ideal_code = {ideal}")
    for cell, value in enumerate(run.codes):
        print(f"code_cell{cell} = {value}")
    print(f"cells_fired = {int(run.fired.sum())}")
    print(f"comparator0_delay_ns = {delay * 1e9:.3f}")
    print(f"worst_cell = {worst_cell}")
    print(f"code_error_lsb = {abs(worst_error):.3f}")
    print(f"active_power_mw = {power * 1e3:.4f}")
    for line in channel.cpu_report():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
