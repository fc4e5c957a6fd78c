# ==============================================================================
# records_kick.py : cell 0's decision alone and with the other 15 firing
# ==============================================================================
"""Record bench `kick`, outside CI: how much the other comparators' firing
moves cell 0's decision and dips the ramp.

The trim search and the centring are those of the conversion bench. Two runs
then convert at vramp0 a quarter LSB low: every cell at 1.0 V, and cell 0 at
1.0 V with the other 15 at 0.52 V, so that they fire long before it.
"""
import sys

from . import channel, codes, conversion


def main():
    corner = channel.Corner()
    setting = conversion.trim_search(corner)
    for line in setting.report():
        print(line)
    vramp0 = setting.vramp0 - setting.lsb / 4
    alone = [conversion.SEARCH_LEVEL] + [conversion.LEVELS[0]] * (codes.CELLS - 1)
    together, single = channel.run_all(corner, [
        (conversion.offset_run, (corner, "together", vramp0, setting.trim)),
        (channel.convert, (corner, "alone", alone, vramp0, setting.trim))])
    conversion.kick_check(corner, together, single, setting.lsb)
    for line in channel.cpu_report():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
