# Faults of the bench and record code met while cutting CI time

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
