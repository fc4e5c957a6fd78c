# comparator design notes

## 1 Held cell pulled along by the ramp

The input pair first sat in its own well tied to the tail. With the ramp below the cell, the tail follows the ramp, and the gate-to-well capacitance of the cell-side device coupled the held cell to it. A 1.0 V cell rose by 62 mV at power-up and by another 31 mV before the crossing. The well now sits on avdd and the tail is clamped to vss while powered down. The cell still rises by about 20 mV between hold and decision, which the delay and offset benches take into account by measuring against the cell voltage itself. Section 5 describes how that rise was made independent of the level.

## 2 Second-stage mirror out of balance

A single NMOS copy of `n1` first pulled `out1` down against a PMOS mirror fed from `n2`. The two NMOS copies worked at 0.6 V and 2.4 V of drain, and the stage tripped 30 mV early. `out1` is now pulled down by an NMOS mirror fed through a PMOS copy of `n1`, so that both paths see the same drain voltages.

## 3 Offset from the second stage

With minimum-area mirrors in the second stage the offset sigma was 11.9 mV over 30 samples. A DC Monte Carlo run over device groups showed the PMOS mirrors and the `q` mirror dominating. Both now work in strong inversion at 2 µm length, which brought the sigma to 5.2 mV and the delay from 5.5 ns to 8.9 ns. The input pair, its diode loads and the `n1`/`n2` copies now contribute about 1.9, 1.4 and 1.5 mV each.

## 4 Offset of the mirror chain

The second stage with four PMOS mirrors and the `q` mirror still gave 5.2 mV over 30 samples, because every device of the chain adds its threshold mismatch weighted by its own gm/ID against that of the pair. The chain now has one PMOS mirror, and the diode loads and their copies are 3 µm long at gm/ID 4.5, which the 0.7 V of headroom across the pair allows. The pair is 24/0.75 µm. The sigma is 2.6 mV over the 30 samples of `comparator_offset` at tt.

Loads 4 µm long at 5 µA made the nodes `n1` and `n2` so slow that a 0.5 V cell, whose input device is already partly on when the ramp starts at 0.41 V, fired 0.4 to 0.8 ns earlier than the others. At 3 µm the delay is 10.3 ns and its spread is under 0.01 ns.

## 5 Level-dependent charge on the held cell

The held cell moved by 24.6 mV at 0.5 V and 30.4 mV at 1.5 V between the end of sampling and the decision. The source of the cell-side input device is clamped to vss while the cell is held and sits one VSG above the cell at the decision, so its overlap draws a charge proportional to the level. The hold capacitor is now 1 pF, which cut the spread to 2.7 mV. A small PMOS capacitor `XMC` from `inn` to `en` is inverted only while the comparator is enabled and returns a charge that falls with the level. It brings the spread to 0.04 mV at tt, 0.02 mV at slow_cold and 0.05 mV at fast_hot.

## 6 Output latched at power-up

With the cell side pulling `out1` down directly, the tail current overshoot at power-up reached `out1` before the PMOS mirror of the ramp side did, and the positive feedback device held the output high. The ramp side now pulls `out1` down directly, which is also the state before the crossing, and the feedback device is 8 µm long so that its few µA can never hold against the 10 µA of `XMB`. Because the fast swing of `out1` then reaches the ramp side load, the copy `XMB` is kept small; the kick on the ramp is 0.05 mV.

Figures are from `signoff sim signoff/corvid_ramp.toml comparator_delay` at the corner named and `comparator_offset --corner tt --samples 30`, on the schematic. The device-group splits come from a DC Monte Carlo deck outside the project, and were not rerun.
