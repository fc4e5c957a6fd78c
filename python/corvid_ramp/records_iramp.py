# ==============================================================================
# records_iramp.py : iramp through a probe in the sixteen-level run
# ==============================================================================
import os
import sys

import numpy as np

from . import channel, codes, conversion
from .waves import WaveError, read_wrdata

PROBE_TOP = "corvid_ramp_probe"
PROBE_COLUMN = "i(v.xdut.vprobe)"
STOP = 600e-9


def _replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise channel.SimulationError(f"{where}: {old!r} found {text.count(old)} times")
    return text.replace(old, new)


def probe_top(path):
    """Copy of the top with a 0 V source between bias_ref's iramp and ramp_gen."""
    with open(channel.TOP) as handle:
        text = handle.read()
    text = _replace_once(text, ".subckt corvid_ramp ", f".subckt {PROBE_TOP} ", channel.TOP)
    text = _replace_once(text, ".ends corvid_ramp\n", f".ends {PROBE_TOP}\n", channel.TOP)
    text = _replace_once(text, " vramp0 iramp vbp_ota ", " vramp0 iramp_dac vbp_ota ", channel.TOP)
    text = _replace_once(text, "\n* ------------------------------------------------------------------ cells",
                         "\nVPROBE iramp iramp_dac 0\n"
                         "\n* ------------------------------------------------------------------ cells",
                         channel.TOP)
    with open(path, "w") as handle:
        handle.write(text)


def probe_template(path, top):
    """The channel deck on the probed top, with the probe current in analog.txt."""
    with open(channel.TEMPLATE) as handle:
        text = handle.read()
    title, _, body = text.partition("\n")
    body = _replace_once(body, "\n+ corvid_ramp\n", f"\n+ {PROBE_TOP}\n", channel.TEMPLATE)
    body = _replace_once(body, ".save v(xdut.ramp)", f".save {PROBE_COLUMN} v(xdut.ramp)",
                         channel.TEMPLATE)
    body = _replace_once(body, "i(VAVDD)\neprvcd", f"i(VAVDD) {PROBE_COLUMN}\neprvcd",
                         channel.TEMPLATE)
    with open(path, "w") as handle:
        handle.write("\n".join([title, f".include {top}", body]))


def spread(time, current, start, stop):
    """Mean and (max - min) / mean of a current between two times."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise WaveError(f"only {inside.sum()} samples between {start:.4g} and {stop:.4g} s")
    window = current[inside]
    mean = float(np.trapezoid(window, time[inside]) / (time[inside][-1] - time[inside][0]))
    if mean <= 0:
        raise WaveError(f"iramp has mean {mean:.4g} A over the count, not a positive current")
    return mean, float((window.max() - window.min()) / mean)


def main():
    corner = channel.Corner()
    setting = conversion.trim_search(corner)
    trim, vramp0 = setting.trim, setting.vramp0

    top = os.path.join(corner.folder, "corvid_ramp_probe.spice")
    template = os.path.join(corner.folder, "channel_probe.sp")
    probe_top(top)
    probe_template(template, top)
    params = channel.params(conversion.LEVELS, vramp0, trim, STOP)
    folder = channel.simulate(corner, "levels_probe", params, template)
    run = channel.ChannelRun(folder, STOP)
    probe = read_wrdata(os.path.join(folder, "analog.txt"), ["time", PROBE_COLUMN], until=STOP)
    mean, relative = spread(probe["time"], probe[PROBE_COLUMN], run.count_open, run.eoc_time)

    for line in setting.report():
        print(line)
    print(f"cells_converted = {int(codes.converted(run.codes, run.fired).sum())}")
    print(f"iramp_mean_ua = {mean * 1e6:.4f}")
    print(f"iramp_spread_pct = {relative * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
