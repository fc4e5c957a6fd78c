# Logic bench and reset test

## 1 Logic bench

The logic bench (`benches/logic_bench.sv`) holds the analog model `corvid_analog` and the product logic `corvid_logic` at an 800 MHz clock. The comparator outputs of the model reach the logic through an override, `cmp_logic = (cmp_model & ~override_mask) | (override_value & override_mask)`, so a case can force single comparators while the others follow the model. The cell levels and `vramp0` are set in the analog instance by hierarchical assignment, as in `model/model_run.sv`.

Every case is a check that can fail. A failed check prints a line that starts with `FAIL` and names its case, and the bench ends through `$finish` with `checks = N` and `failures = M` as its last two lines. A watchdog ends the run at 8000 clock cycles (10 us) with one more failure, where the whole sequence needs about 5600 cycles (7 us).

### 1.1 Expected codes

The bench solves the ramp equation of the model by bisection for the time at which the ramp passes the cell level plus the offset (the upward trip of the model's comparator), adds the decision delay, and counts from the opening of the count 32 clocks after `ramp_rst` falls. The ramp, lag, held step, offset and delay are read from the model instance itself, so the expected codes follow its parameters. The bench keeps only its setting (vramp0 and the trim code) and the levels. The design values of the model that enter this are given below.

| quantity | value |
|---|---|
| vramp0 | 0.45 V |
| trim code, slope | 8, 3.125 mV/ns |
| integrator lag | 5 ns |
| decision delay | 2 ns |
| comparator offset, held step, noise | 0 |

The sixteen levels (0.5785 to 1.4574 V) place each comparator edge in the middle of count 6 + 15 i for cell i, between 0.488 and 0.512 of a count from its start, so the allowance of one count either way is never needed on a correct logic. A probe of the model's comparator outputs in a scratch copy of the bench put the edges within 0.004 of a count (5 ps, the model's time step) of these positions. A change of the model's design values moves the edges within their counts, and the levels are then no longer in the middle of one.

### 1.2 Cases

The cases run in one simulation of five conversions, as the table below lists.

| case | stimulus | checked | checks |
|---|---|---|---|
| a | every cell at its own level, 20 ns `en` pulse | each decoded code within one count of the expected code, every `fired` bit set | 17 |
| b | the same conversion, then 2.5 us idle and the next `en` | `pwr_en` rises 2 clocks after the first clock edge of `en`, `ramp_rst` falls 160 clocks later, `eoc` rises 448 clocks after `pwr_en`, `pwr_en` falls and `ramp_rst` rises with it, `eoc` stays high through the idle time and falls on the clock edge that accepts the next `en` | 7 |
| c | `en` raised for 20 ns in the settle phase, and raised again in the count and held until 40 ns after `eoc` | timing as in b, codes and `fired` equal to those of case a, no `pwr_en` rise and no `eoc` fall in the 1 us after | 5 |
| d | `rst_n` asserted at count 160 for 10 ns, then a conversion as in a | some but not all cells fired before the reset, then `eoc` low, `fired` all low, every code 8'h80, `pwr_en` low and `ramp_rst` high while it is asserted, and the next conversion's codes, `fired` bits and `eoc` time right | 9 |
| e | cell 2 forced high from before `en` | code 8'h00, `fired` set | 2 |
| f | cell 7 forced low | code 8'h80, `fired` low | 2 |
| g | cell 11 forced high in count 60, low in count 64 and high again in count 70 | code 60, `fired` set | 2 |
| h | cell 5 at the level of cell 4, and cells 13 and 14 forced high at 0.2 and 0.8 of count 150 | each pair has one code, cell 4 reads its expected code and cells 13 and 14 read 150 | 4 |

Cases e to h share the fifth conversion. Cell 7 fired in the conversion before it, so case f also shows that the preset clears a register that holds an earlier code.

### 1.3 Command bench

`python -m corvid_ramp.logic_bench` builds the bench with the model sources and `rtl/corvid_logic.sv` through Verilator into `$SIGNOFF_DIR` (`build/logic_bench/` outside signoff), runs it, and prints `failures` and `checks` after the bench's FAIL lines. It exits with 1, printing no figure, when the build or the run fails, when the output does not end with the two counts (Verilator's own report after `$finish`, whose lines start with `- `, is set aside first), when the failure count differs from the number of FAIL lines, or when the check count is not the 48 that the bench makes, so a case that did not run fails the bench. The row `logic_bench` holds `failures` to 0.

## 2 Reset test

The reset test (`benches/logic_reset.sv`) runs `rtl/corvid_logic.sv` alone in Icarus Verilog (`iverilog -g2012`, `vvp`). The clock runs throughout. `en` and `cmp` start unknown with `rst_n` high, so eight clock edges fill every register with X (145 of the 147 output bits are unknown at that point). `rst_n` is then asserted, and `en` and `cmp` go to their idle level of 0 four clocks later, while it is still asserted. Every output bit (`pwr_en`, `ramp_rst`, `eoc`, 16 `fired` and 128 code bits) is checked for X or Z eight clocks later in reset and again eight clocks after the release. Because the inputs were unknown until the reset, a clean result shows that the reset alone sets every output and that no output follows the past value of an input around the reset.

`python -m corvid_ramp.logic_reset` prints `unknown_outputs`, the number of output bits that are X or Z at either survey. It fails with no figure when `iverilog` or `vvp` is missing, when the compile fails, when `vvp` stops with a non-zero exit, or when any of the bench's four counts is missing, repeated or not a whole number, or the survey did not cover 147 bits. With the reset of `eoc` removed from a scratch copy of the logic, the test read `unknown_outputs = 1` (`eoc` is x).

## 3 Results

The figures below are from the uncommitted tree on commit 9e84949, with a private configuration that includes the locked limits and adds the two command benches, before the logic was restructured for the flow (`doc/notes/logic-flow.md`). On the restructured logic the `.ci/run` of a clean clone of commit 52aa945 gave the same figures.

| bench | command | figures | wall (s) | CPU (s) |
|---|---|---|---|---|
| logic bench | `signoff sim CONFIG logic_bench --corner tt` | failures = 0, checks = 48 | 58.2 | 54.6 |
| reset test | `signoff sim CONFIG logic_reset --corner tt` | unknown_outputs = 0 | 1.9 | 2.0 |

The Verilator build takes about 46 s of the logic bench, almost all of it in the C++ compile, and the simulation of 7 us under 1 s. The pytests `tests/test_logic_bench.py` and `tests/test_logic_reset.py` (21 cases, one real run of each bench) took 58 s.

## 4 Planted fault

`tests/faults/gray_swap.patch` writes the Gray encoder of the counter out bit by bit with bits 5 and 4 exchanged. Every count whose Gray word has those two bits unequal is then captured as a wrong word. Applied to a copy of the tree, the logic bench printed `failures = 13`: nine cells of case a, the conversion after the reset in case d, case g and both code checks of case h. `signoff run` of the private configuration with the fault entry, `--only faults`, reported `caught by spec:logic_bench: 13 (at most 0) at tt` (106 s of wall time). The clean tree gives `failures = 0`. On the restructured logic the patch, made again against it, gives the same 13 failures (bench run by hand on a patched copy of the tree after commit 6dd4bb4, with the expected codes read from the model).

## 5 Other faults run through the bench

Six further edits of the logic were each simulated in a scratch copy outside the repository, to show that every case can fail. None of them is a planted fault of the configuration. The failed checks are given in the table below.

| edit of the logic | failed checks |
|---|---|
| `eoc` cleared on every idle clock (a one-clock pulse) | b eoc held, b eoc cleared, c no restart |
| `start` without the edge detect (level-sensitive `en`) | c start, c release, c eoc, c no restart |
| capture registers cleared by the preset only, not by `rst_n` | d fired, d codes |
| `armed` rising one clock late | e code (reads 8'h01) |
| a capture that takes every rising edge, not only the first | g code (reads 70) |
| no preset before the count | d cells fired before reset, e code, f code, f fired, g code, h model pair, h forced pair, h forced pair code |

## 6 Problems met

- `cell`, `edge` and `before` are keywords of SystemVerilog, and their use as names stopped Verilator with syntax errors. The bench uses `index` and other names instead.
- The delays that the bench works out at run time raise Verilator's ZERODLY warning, and `verilated.build()` treats warnings as errors. A `lint_off ZERODLY` comment in the stimulus section of the bench clears it, because none of those delays is ever zero.
- Verilator writes its own report to standard output after `$finish`, so the bench's two counts are not the last lines of the output. The parser sets aside the trailing lines that start with `- `.
- The model's comparator first tripped when the ramp passed the cell plus the offset and half the hysteresis, and now trips at the cell plus the offset. The expected codes and the levels (0.5 mV higher) followed. Because the levels sit in the middle of a count, the bench passed with either form, so it does not check the model's trip level to better than about half a count (2 mV).
- The first form of the check that `eoc` stays high counted falls of `eoc` from the start of the idle time only. On the one-clock `eoc` of section 5 it still failed, through the level of `eoc`, but its message reported no fall. The check now compares the time of the last fall of `eoc` with that of its rise.
