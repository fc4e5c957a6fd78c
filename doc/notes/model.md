# Real-number model of the channel

## 1 Design

The model stands for the analog blocks of the channel in `model/corvid_analog.sv`, and `model/corvid_model.sv` wires it to the product's own `rtl/corvid_logic.sv`, which is compiled in unchanged. Verilator builds it with `--timing`. The analog part steps every 5 ps while the ramp runs and every 0.1 ns while it is held in reset, so a comparator edge is placed to within 0.016 LSB. The equations are listed below.

| block | equation | parameters |
|---|---|---|
| held cell | held = vin + step(vin), taken when `pwr_en` rises | `held_level_v`, `held_shift_v` (11 points, piecewise linear) |
| ramp in reset | ramp = vramp0 + start offset | `start_offset_v` |
| ramp released at t0 | ramp = vramp0 + start offset + s(trim) (t - t0 - lag (1 - exp(-(t - t0) / lag))) | `slope_v_per_ns` (16 codes), `lag_ns` |
| comparator | decision rises at ramp >= held + offset and falls at ramp <= held + offset - hysteresis; the output follows after delay(held) | `offset_v` (per cell), `hysteresis_v`, `delay_ns` (5 levels), `fall_delay_ns` |
| noise | a Gaussian on each held cell and one on the ramp, drawn per conversion from a fixed seed | `noise_v`, `ramp_noise_v`, `noise_seed` |

The defaults in the model are design values (3.125 mV/ns at code 8 with 1.0397 per code, 5 ns lag, 2 ns delay, no offset or held step). The parameter file replaces them, and a name it does not know stops the run.

## 2 Parameters from block runs

The `model` bench (`python/corvid_ramp/model.py`) takes every parameter from block runs at its corner, with the netlist that signoff gives (ramp_gen extracted, the other blocks on the schematic). The decks are listed below.

| parameters | deck | what is taken |
|---|---|---|
| slope of every code | `benches/trim.sp` | full scale of the 16 codes on the stand-in load |
| start offset, lag, slope on the real load | `benches/model_ramp.sp` | the ramp at the sweep's code, with its 16 comparators and held cells at the sixteen levels, released through the output cell and level shifter of the top; the start level is the mean over 20 ns before the edge, the lag runs from the logic edge to where the line fitted over 0.5 to 1.5 V meets that level, and the ratio to the stand-in scales every code |
| offset, hysteresis | `benches/model_comparator.sp` | upward trip less the held cell at 0.02 mV/ns, and the fall below it at 0.1 mV/ns |
| delay against level, cell shift | `benches/comparator_delay.sp` | delay from the ramp meeting the cell at 3.125 mV/ns, less the offset's share, and the cell's move from hold to decision |
| held step | `benches/storage.sp` | held cell less vin at 0.5 to 1.5 V, sampled through the real shifter |

The model then takes the trim code nearest 1 V, and sets vramp0 where every cell at 1.0 V falls from code 128 to 127 (a grid of 49 points over 3 LSB). The transistors (`benches/channel.sp`, with the logic in d_cosim) and the model convert the sixteen levels at that code and vramp0.

## 3 Figures

The figures below are from the `.ci/run` of a clean clone of commit 52aa945 (its `signoff run signoff/corvid_ramp.toml`), at tt, with ramp_gen extracted.

| figure | value |
|---|---|
| trim code, model full scale | 8, 0.9943 V |
| vramp0 | 0.44745 V |
| start offset, lag | -0.058 mV, 5.87 ns |
| comparator offset, hysteresis | -1.56 mV, 55.4 mV |
| decision delay, 0.5 to 1.5 V | 10.39 to 10.43 ns |
| model codes | 4 20 37 53 70 86 103 119 136 152 169 185 202 218 235 251 |
| transistor codes | the same |
| agreement | 0 LSB |
| CPU of the bench | 443 s of ngspice (174 s of it the sixteen-level run) and about 20 s of Verilator |

`make model` uses the same parameters for the records that are too long for CI: the calibration procedure, the full transfer with DNL and INL after calibration, and the code noise. They are in `doc/records/model.md`.

## 4 Faults

The planted fault `tests/faults/trim_segment_weight.patch` makes segment XD8 of the trim DAC 4.05u wide instead of 2.05u, in the schematic, and the fault entry runs `python3 layout/ramp.py` to redraw the core. Code 8 is the first code that takes XD8 out of the diode, so by the designed widths (`python/corvid_ramp/ladder.py` on the working tree, schematic) codes 0 to 7 run 2.7 to 3.4% slow, the step from code 7 to code 8 grows to 7.5%, and codes 8 to 15 do not move. `trim_largest_step` (at most 4%) is the row that must catch it. The model bench has not been run with this fault.

### 4.1 History

Before the trim DAC became one mirror, the planted fault was `tests/faults/trim_bit3_weight.patch`. It gave bit 3 of the DAC 19 units instead of 17, in the schematic and in the drawn core alike, so LVS still matched. The diode then had 64 units while bit 3 was clear, so codes 0 to 7 ran 3.1% slow, and the step from code 7 to code 8 grew to about 7.5%. `trim_largest_step` caught it at every corner. The model's full scale moved with it, as the table below gives for the model bench at tt on a copy of the tree with the patch applied and the core redrawn (`signoff sim signoff/corvid_ramp.toml model --corner tt`, uncommitted tree over commit 9e84949).

| model figure | clean | with the fault |
|---|---|---|
| full scale at code 0 (V) | 0.72902 | 0.70698 |
| full scale at code 7 (V) | 0.95638 | 0.92756 |
| full scale at code 8, the chosen code (V) | 0.99431 | 0.99431 |
| largest step (%) | 3.966 | 7.196 |

Codes 8 to 15 did not move, because with bit 3 set its units left the diode whatever their number, so the code chosen at tt kept its full scale and the agreement stayed at 0 LSB.

## 5 Failures met

- The first trip deck swept 15 mV either side of 1.0 V and never crossed the held cell, which the held step and the shift at power-up put at 1.020 V. The slow part now spans 1.00 to 1.04 V.
- The gain stage's positive feedback holds the output high until the input falls 55 mV below the upward trip. A symmetric offset (the mean of both trips) read -27 mV and described no decision on a rising ramp. The offset is now the upward trip less the cell, as `comparator_offset` takes it, and the hysteresis is the fall below that trip.
- A `real` declared with an initializer inside the comparator loop was static, kept the value it had at time 0 (no held level yet), and every cell read code 0. It is now declared once and assigned in the loop.
