# comparator design notes

## 1 Held cell pulled along by the ramp

The input pair first sat in its own well tied to the tail. With the ramp below the cell, the tail follows the ramp, and the gate-to-well capacitance of the cell-side device coupled the held cell to it. A 1.0 V cell rose by 62 mV at power-up and by another 31 mV before the crossing. The well now sits on avdd and the tail is clamped to vss while powered down. The cell still rises by about 14 mV at power-up and by about 16 mV as its own device turns on at the crossing, which the delay and offset benches take into account by measuring against the cell voltage itself.

## 2 Second-stage mirror out of balance

A single NMOS copy of `n1` first pulled `out1` down against a PMOS mirror fed from `n2`. The two NMOS copies worked at 0.6 V and 2.4 V of drain, and the stage tripped 30 mV early. `out1` is now pulled down by an NMOS mirror fed through a PMOS copy of `n1`, so that both paths see the same drain voltages.

## 3 Offset from the second stage

With minimum-area mirrors in the second stage the offset sigma was 11.9 mV over 30 samples. A DC Monte Carlo run over device groups showed the PMOS mirrors and the `q` mirror dominating. Both now work in strong inversion at 2 µm length, which brought the sigma to 5.2 mV and the delay from 5.5 ns to 8.9 ns. The input pair, its diode loads and the `n1`/`n2` copies now contribute about 1.9, 1.4 and 1.5 mV each.
