# ==============================================================================
# typical.py : one conversion of all cells at VIN, before calibration
# ==============================================================================
"""Command bench `typical`: every cell at VIN (environment, default 0.75 V).

The channel is set up as in use at the corner: the trim code from the ramp
bench and vramp0 centred so that a 1.0 V cell reads 127.5. No per-cell offset
or gain calibration is applied.
"""
import os
import sys

import numpy as np

from . import channel, codes, conversion

INPUT_LOW, INPUT_HIGH = 0.5, 1.5


def main():
    vin = float(os.environ.get("VIN", "0.75"))
    if not INPUT_LOW <= vin <= INPUT_HIGH:
        print(f"VIN = {vin} V is outside the input range 0.5 to 1.5 V", file=sys.stderr)
        return 2
    corner = channel.Corner()
    vdd = float(os.environ["SIGNOFF_VDD"])

    trim, full_scale = conversion.trim_search(corner)
    vramp0 = conversion.centre(corner, trim, full_scale / channel.COUNTS)
    run = channel.convert(corner, "typical", [vin] * codes.CELLS, vramp0, trim)

    ideal = int(np.floor((vin - INPUT_LOW) / channel.LSB_VOLTS))
    errors = run.codes - ideal
    worst_cell, worst_error = codes.worst(errors)
    power = run.mean_supply(run.count_open, run.eoc_time) * vdd
    delay = run.first_delay(float(os.environ["SIGNOFF_DVDD"]) / 2)

    print(f"vin_v = {vin:.4f}")
    print(f"trim_code = {trim}")
    print(f"vramp0_v = {vramp0:.5f}")
    print(f"ideal_code = {ideal}")
    for cell, value in enumerate(run.codes):
        print(f"code_cell{cell} = {value}")
    print(f"cells_fired = {int(run.fired.sum())}")
    print(f"comparator0_delay_ns = {delay * 1e9:.3f}")
    print(f"worst_cell = {worst_cell}")
    print(f"code_error_lsb = {abs(worst_error):.3f}")
    print(f"active_power_mw = {power * 1e3:.4f}")
    print(f"eoc_high_ns = {(run.time[-1] - run.eoc_time) * 1e9:.2f}"
          if run.eoc_held() else "eoc_high_ns = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
