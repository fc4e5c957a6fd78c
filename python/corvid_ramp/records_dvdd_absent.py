# ==============================================================================
# records_dvdd_absent.py : avdd current at power-up without dvdd
# ==============================================================================
import os
import sys

from . import channel

SUPPLY_TEMPLATE = os.path.join(channel.ROOT, "benches", "channel_supply.sp")
FIGURES = ("avdd_v", "idle_ua", "peak_ua", "pwr_v", "pwr_b_v", "rst_v", "smp_v", "absent_v")


def power_up(corner, name, dvdd_level, rise=1e-6, stop=2e-6, step=1e-9):
    """Figures of one avdd power-up with dvdd at the given level."""
    params = {"dvdd_level": f"{dvdd_level:.4f}", "t_rise": f"{rise * 1e6:g}u",
              "t_stop": f"{stop * 1e6:g}u", "t_step": f"{step * 1e9:g}n"}
    folder = channel.simulate(corner, name, params, SUPPLY_TEMPLATE)
    found = channel.figures(folder)
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise channel.SimulationError(f"{folder}: printed no {', '.join(missing)}")
    return found


def powered_down(found):
    avdd = found["avdd_v"]
    return found["pwr_v"] < 0.1 * avdd and found["pwr_b_v"] > 0.9 * avdd


def main():
    corner = channel.Corner()
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    absent = power_up(corner, "dvdd_absent", 0.0)
    present = power_up(corner, "dvdd_present", dvdd)

    # avdd rising over 100 us, long enough for leakage to set the shifters'
    # dvdd-absent nodes at fast_hot
    slow = power_up(corner, "dvdd_absent_slow", 0.0, rise=100e-6, stop=500e-6, step=100e-9)

    for figure in FIGURES:
        print(f"{figure}_absent = {absent[figure]:.5g}")
    for figure in FIGURES:
        print(f"{figure}_present = {present[figure]:.5g}")
    for figure in FIGURES:
        print(f"{figure}_absent_slow = {slow[figure]:.5g}")
    print(f"idle_ratio = {absent['idle_ua'] / present['idle_ua']:.4f}")
    print(f"idle_ratio_slow = {slow['idle_ua'] / present['idle_ua']:.4f}")
    print(f"pwr_en_low_absent = {int(powered_down(absent))}")
    print(f"pwr_en_low_absent_slow = {int(powered_down(slow))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
