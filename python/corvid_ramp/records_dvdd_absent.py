# ==============================================================================
# records_dvdd_absent.py : avdd current at power-up without dvdd
# ==============================================================================
import os
import sys

from . import channel

SUPPLY_TEMPLATE = os.path.join(channel.ROOT, "benches", "channel_supply.sp")
FIGURES = ("avdd_v", "idle_ua", "peak_ua", "pwr_v", "pwr_b_v", "rst_v", "smp_v")


def power_up(corner, name, dvdd_level):
    """Figures of one avdd power-up with dvdd at the given level."""
    folder = channel.simulate(corner, name, {"dvdd_level": f"{dvdd_level:.4f}"},
                              SUPPLY_TEMPLATE)
    found = channel.figures(folder)
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise channel.SimulationError(f"{folder}: printed no {', '.join(missing)}")
    return found


def main():
    corner = channel.Corner()
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    absent = power_up(corner, "dvdd_absent", 0.0)
    present = power_up(corner, "dvdd_present", dvdd)

    for figure in FIGURES:
        print(f"{figure}_absent = {absent[figure]:.5g}")
    for figure in FIGURES:
        print(f"{figure}_present = {present[figure]:.5g}")
    print(f"idle_ratio = {absent['idle_ua'] / present['idle_ua']:.4f}")
    avdd = absent["avdd_v"]
    powered_down = absent["pwr_v"] < 0.1 * avdd and absent["pwr_b_v"] > 0.9 * avdd
    print(f"pwr_en_low_absent = {int(powered_down)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
