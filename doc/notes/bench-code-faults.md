# Faults of the bench and record code

## 1 The merge reordered the instances

The first merge of parallel transistors (`python/corvid_ramp/netlist.py`) wrote every transistor group at the end of its subcircuit. Nothing merged in the schematic netlists, but their instances came out in another order, and the `dvdd_absent` record then failed at slow_cold: the operating point of the `dvdd_present` run needed the transient fallback, which the benches refuse (`make records-shifters` at commit 3e1f03f, schematic). The same deck with the original order converged by gmin stepping. The merge now writes each group where its first unit stood, so a netlist with nothing to merge keeps its order (checked on the slow_cold netlist of that run: 140 transistors in, 140 out, same order), and the record ran through at commit 4f0c40e.

## 2 The iramp probe still used the old search

`records_iramp.py` unpacked the trim search as a (code, full scale) pair and called a centring function that the search had replaced, so `make records-iramp` stopped with a TypeError at both corners. It now takes the search's setting (code and centred vramp0) and prints its report; the record ran at commit d87e5be.

## 3 The crossings record misread three cases

- A trim run that printed every figure but missed the spare-code row (signoff sim exits with 1) was listed as a failed run, and left out of the choice of the crossings where the channel is converted, so the conversion ran at the third and fourth largest untrimmed errors. Such a run now shows its figures and the missed row, and counts in that choice.
- The storage bench's figures were listed by names it no longer prints (`pedestal_spread_mv`), so every storage crossing read as failed once the record checked for every figure. It now lists `step_spread_mv`, `step_residual_lsb` and `droop_mv`.
- The record's opening still said that the trim and storage runs predated the bias_ref clamps; every run of the present record is of one commit (3e1f03f), and it says so.

The record in `doc/records/crossings.md` was written again from the same runs after these changes (`make crossings`, which reused every run of commit 3e1f03f and ran the two conversion crossings that the choice now gives).

## 4 The trim bench mixed dice under mismatch

Under a mismatch seed the trim bench took its chosen code and error from the real-load decks (`benches/trim_load.sp`), which draw their devices in another order than the sweep deck, so its printed code and error were not one die's: sample 2 of `signoff sim signoff/corvid_ramp.toml trim --corner tt --samples 5` at commit a431ad7 gave 1.045 V at code 9 on the sweep and 0.998 V on the real load, a difference of 4.7% against 0.25% without mismatch. No row judges the trim bench's samples, so no check was passed by it. A sample now prints its own sweep only (every code, the largest step, the sweep's chosen code and its error on the stand-in load), checked by `tests/test_trim.py`; the same command at commit 414ab40 gave codes 8 to 10 and sweep errors of 0.709 to 1.547% for two samples.

## 5 The model records built Verilator in a relative folder

`make model` passes `build/model` to `python/corvid_ramp/model_records.py`, and the Verilator build then ran with that folder as its working directory and the same relative path as its output folder, so Verilator could not write its files and the records stopped after the three block runs (`make model` at commit 52aa945). `verilated.build()` and the records now make every folder absolute before they use it, and the records were written from the same runs.

## 6 The logic bench kept its own copy of the model's values

The logic bench computed its expected codes from its own constants for the slope, lag, delay and offset, so a change of the model's design values would have made the bench judge the model against numbers it no longer had. It now reads them from the model instance; its settle and run-up lengths come from the logic itself since section 7.

## 7 Three SystemVerilog benches retyped the clock period

`benches/logic_bench.sv`, `benches/logic_reset.sv` and `model/model_run.sv` each wrote the 1.25 ns clock period as a constant of their own, and the logic bench also its count of 256 and the logic's settle and run-up lengths, which it passed into `corvid_logic` instead of taking the product's. A change of the period in `python/corvid_ramp/channel.py` would have left the three benches running at the old one. The period (and the logic bench's count) is now a parameter of each bench's top, given from `channel.py` by the script that builds it (`-G` for Verilator, `-P` for Icarus); a bench built without it stops at time 0. The logic bench instantiates `corvid_logic` with its own settle and run-up lengths and reads them from the instance. `signoff sim signoff/corvid_ramp.toml logic_bench`, `logic_reset` and `model --corner tt` gave the same figures after the change (0 of 48, 0, 0 LSB), and the Gray-swap patch still gives 13 failures.

The datasheet named the drawn core's GDS by its path in the temporary clone of the run (`/tmp/ci2/build/layout/ramp_gen.gds`); it now names it from the root of that clone.

## 8 Benches that passed a run that did nothing

Every bench and reader was read once for a figure of 0 from a flat trace, a code from an unfired cell and a measure taken outside its window. Each hole found is listed below with its mend and the test that feeds it the failing input. In the clean-clone run of 62da496 (ramp_gen extracted in the channel benches, the other blocks on the schematic) every bench mended here gave the same figures as in the clean-clone run of 4571511, at the precision of the README's table, except the active power and the trim sweep, which now measure at the worse input and on the extracted ramp.

| bench or reader | hole | mend | test |
|---|---|---|---|
| `wakeup` (`python/corvid_ramp/wakeup.py`) | pwr and rst were compared with half their own maximum, so controls stuck near 0 V passed; the ramp's distance from vramp0 was printed and not judged; a vbp_cmp flat at avdd passed. Traces with the channel dead gave wake_ns = 0.00 and exit 0. | pwr must reach 0.5 x avdd after en and be low before it (rst is held high while idle); the ramp must end within 20 mV of vramp0; vbp_cmp must leave avdd by 0.5 V; a signal already settled before en is refused | `tests/test_wakeup.py` |
| `typical` (`python/corvid_ramp/typical.py`) | no fired bit was printed or judged: an unfired cell read 255 and a comparator high when armed read 0, and both passed the code-error row near the ends | every fired bit is printed; an unfired cell below ideal 255, a cell read 0 above ideal 0 and an unfired cell off the preset word are refused, each named; an input beyond either end is reported as over range and gives no code error | `tests/test_typical.py` |
| `comparator_offset` (`benches/comparator_offset.sp`) | `trip when v(out)=half rise=1` took any rising edge, a power-up edge too | the trip is taken only between the ramp's start and end; a sample whose output is high before the ramp starts, or rises only before it, is refused | `tests/test_deck_guards.py` with `tests/cases/offset/` |
| `comparator_delay` (`benches/comparator_delay.sp`) | the same rising-edge measure | the same window and refusals | `tests/test_deck_guards.py` |
| `storage` (`benches/storage.sp`) | a cell that never tracked, or never held, still gave a held step | a held level more than 20 mV from its input stop (a cell that never tracked), or cell 11 following its input after the hold, is refused | `tests/test_deck_guards.py` |
| `level_up` (`benches/level_up.sp`) | the shifter's delays took the first edge of the run, a power-up glitch too | delays are taken at the input's own edges | `tests/test_deck_guards.py` |
| `startup` (`benches/startup.sp`) | a comparator tail that never started gave a settle time from a division by its near-zero final current | with a tail current under 1 uA after en, no cmp_tail_ns is printed and the reason is; the deck goes on, so the reference's start_ns is still printed and judged (a first cut that stopped the deck there left the planted start-up fault with no figure, and signoff's fault check failed in the clean-clone run of fc2f116) | `tests/test_deck_guards.py` |
| `ramp_alone`, `trim` sweep (`benches/ramp_alone.sp`, `benches/trim.sp`) | the 0.5 V and 1.5 V crossings were taken from time 0, so a start-up edge of the ramp could stand for the ramp; a flat ramp gave a full scale from undefined crossings | crossings are taken after the release; a code with no ramp from 0.5 to 1.5 V after the release is refused | `tests/test_ramp_decks.py` with `tests/cases/ramp_alone/` |
| `stability` (`benches/stability.sp`) | a refusal printed its reason and exited 0 | it exits 1 | `tests/test_ramp_decks.py` |
| ramp fit (`python/corvid_ramp/rampfit.py`) | the fit window began at the first sample at 0.5 V, from time 0 | the window begins at the release, found from the reset's falling edge; a ramp already at 0.5 V at the release is refused | `tests/test_ramp.py` |
| `ramp_linearity` (`python/corvid_ramp/linearity.py`) | a levels run with an unfired cell still gave a slope | it is refused | `tests/test_channel.py` |
| supply mean (`python/corvid_ramp/channel.py`) | a mean supply current of 0 or below gave a power of 0 | it is refused | `tests/test_channel.py` |
| first firing (`python/corvid_ramp/channel.py`) | a glitch before the count was taken as the decision | the first rise after the count opens is taken; a comparator high when the count opens, or never rising, is refused | `tests/test_channel.py` |
| `noise` (`python/corvid_ramp/noise.py`) | a part of 0 (a block left out of the run) summed into the code noise | a part that is not positive is refused | `tests/test_channel.py` |
| crossings record (`python/corvid_ramp/crossed_corners.py`) | trim_largest_step and trim_reach were printed and not judged; a run folder was used again when only the Python of a bench had changed | every row of each bench it runs is judged against the limits in `signoff/`; a folder is used again only at the same commit of `spice`, `benches`, `python/corvid_ramp`, `rtl`, `crossings` and `signoff` | `tests/test_crossed_corners.py` |
| crossings configuration (`crossings/crossings.toml`) | the committed file had not been generated again after the rows it judges changed, and it did not carry the channel configuration's `[spice]` settings, so once the decks read `build/design.spice` every trim crossing stopped on an undefined parameter (first `make crossings` at commit c7a28cd) | the generator copies the `[spice]` table of `signoff/corvid_ramp.toml`; the committed file is the generated one | `tests/test_crossed_corners.py` |
| `trim` rows | the sweep ran on the schematic ramp while every other bench ran on the extraction, and named neither | the sweep runs on the netlist that signoff gives, extracted in `signoff run`, and prints which | `tests/test_trim.py` |

Two figures were read and left as they are. `storage` prints droop_mv = 0 at tt (`signoff sim signoff/corvid_ramp.toml storage --corner tt` on the circuits of commit c7a28cd, schematic): the cells hold for 590 ns, and the leakage moves them by less than the printed resolution (held0 and late0 agree to seven digits); no row judges it. `startup` prints cmp_tail_ns from a 5% band around the final tail current; it now gives none for a tail that never started, and no row judges it either.

The planted fault `tests/faults/cint_plates_swapped.patch` exchanged the nets of Cint in the layout's own table of capacitors. Since `layout/ramp.py` reads its devices, capacitors and resistor from `spice/ramp_gen.spice`, that table is gone, and in the clean-clone run of fc2f116 the patch could not be applied, so signoff's fault check of `signoff/ramp_gen.toml` failed. The patch now exchanges the plates where the drawing places Cint, and leaves the schematic as it is; `signoff run signoff/ramp_gen.toml` then caught it by LVS (SIGNOFF PASS, run at the uncommitted tree over fc2f116). `tests/faults/trim_bit3_weight.patch` now patches the schematic alone, which the drawn core follows. It has since been replaced by `tests/faults/trim_segment_weight.patch` for the one-mirror trim DAC, which also patches the schematic alone.

The datasheet found the commit of the crossings record by the record's older wording ("circuits and decks of commit"), and its test case in `tests/cases/datasheet/records/` kept that wording, so the test passed while `make datasheet` stopped on the present record ("no commit named"). The reader and the case now use the record's present wording.

The crossings record listed both conversion crossings as failed runs in the first `make crossings` at commit 19ea7d1 (schematic). The record had begun to judge every row of its benches, cells_converted_trim_low among them, and at those two crossings the chosen code is 0, below which there is no code, so the bench printed no trim-low figure and the reader took the log as incomplete. The reader now takes that figure as optional, shows "not printed" with its reason, and still counts the row as missed from signoff's own table (`tests/test_crossed_corners.py`); the record was run again at 4a55433.

The first `make mismatch` of this change stamped its record with commit c7a28cd-dirty. It was started beside `make crossings`, whose first step writes the crossings configuration again, and the committed configuration was out of date, so the tree was dirty when the mismatch target read `git describe`. The committed configuration is now the generated one (`tests/test_crossed_corners.py`), the record of c7a28cd-dirty was not kept, and the record was run again at 4a55433 on a clean tree.
