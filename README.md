# corvid-ramp

corvid-ramp is a duty-cycled Wilkinson (single-slope) conversion channel for IHP SG13G2. It converts the 16 held cells of one sampled-waveform channel to 8 bits in 320 ns against one shared ramp, counted by an 800 MHz Gray counter, and wakes from power-down within 200 ns of its trigger. Every cell has its own comparator, whose first rising edge makes that cell's register take the Gray count. The analog runs on a 3.3 V supply with sg13_hv devices, and the logic on 1.2 V.

Results in short (clean-clone run of 62da496, section 2):

- the drawn ramp core signs off (`signoff/ramp_gen.toml`: SIGNOFF PASS); the channel (`signoff/corvid_ramp.toml`) ends SIGNOFF OPEN, every row met at the three locked corners but cells_converted_trim_low, which `signoff/pending` holds;
- with the extracted ramp core, the active power at the worse input, every cell at 0.52 V, is 1.88 mW at tt against 2.8 mW; the wake-up takes at most 165 ns against 200 ns, and the code error after calibration is at most 0.50 LSB against 1.5 LSB, over the three corners;
- open outside CI, in `signoff/pending`: the trim at the crossings (six sims with a step just above 4%, no spare code at two; `make crossings` at 4a55433, schematic) and with device mismatch (the reach of the trim row; trim sweep of five mismatch samples at a431ad7, schematic ramp).

Convert all 16 cells at one input at tt, and run every test and sign-off:

```
make typical VIN=0.75
make check
```

## 1 Block diagram

```
 en, rst_n, clk ──────────────► corvid_logic (dvdd) ──► code[16][8] (Gray), fired[16], eoc
                                  │pwr_en   │ramp_rst      ▲ cmp[15:0]
                               level_up  level_up          │
                                  ▼         ▼              │
   ┌──────────┐ iramp    ┌──────────────────┐ ramp  ┌──────┴──────┐
   │ bias_ref │────────► │ ramp_gen         │──────►│ comparator  │ x16  inp = ramp
   │ beta     │ vbp_ota  │ OTA, Cint 2 pF,  │       │ + shifter   │      inn = cell
   │ multiplier────────► │ reset, trim DAC  │       └──────▲──────┘
   │          │ vbp_cmp ──────────────────────────────►    │
   └──────────┘          └──────────────────┘              │ cell[i]
 vramp0 ────────────────────► (+)                          │
 vin[i] ───► storage_cell x16 (TG on 1 pF cap_cmim) ───────┘
 sample ───► level_up ───► TG gates        trim[3:0] ───► level_up x4 ───► ramp_gen
```

The leaves are hand-written SPICE subcircuits in `spice/`, the top `spice/corvid_ramp.spice` wires them with estimated wire loads, and the logic in `rtl/` runs inside ngspice through d_cosim (Verilator). The ramp core (`ramp_gen`) is drawn by `layout/ramp.py`, and every channel bench simulates its extraction (capacitance only). A real-number model of the analog blocks (`model/`) runs with the product's logic under Verilator, with its parameters taken from block runs at the corner, and the logic goes through the kit's OpenROAD flow (`flow/`).

The reference is a beta multiplier with a wide pair (W/L 42, K 16) near the bottom of moderate inversion, where the ramp's temperature coefficient is close to zero, with cascodes that keep it off the supply and a charge kick from `en` for a fast start. The trim DAC has three cascoded mirror stages with one ratio per bit, about 1.04 per code over a span of 1.79, so that the untrimmed full scale of every crossing of process, passives, supply and temperature (0.574 to 0.984 V at code 0, from `make crossings`, schematic, circuits of commit 4a55433) falls within 2% of 1 V, at a code from 1 to 14 everywhere but at two fast crossings, which take code 0. The design notes in `doc/notes/` give the reasons and the failures met on the way.
## 2 Results

The figures below come from one `.ci/run` (`make check`) on a clean clone of commit 62da496, on 2026-12-22, alone on the machine; the runs of 059a4b0 before it and of 206c0e6 after it (README, datasheet, cost note and the datasheet's reader of the crossings record changed), of the same circuits and benches, gave the same figures. In every channel bench and in `wakeup`, `ramp_linearity` and `noise` the ramp core `ramp_gen` is its extraction (capacitance only), with its parallel units merged into one instance each (`python/corvid_ramp/netlist.py`), and the other blocks are transistor netlists; signoff's own table, which labels every row schematic, is kept in `doc/records/corners.md`. The corners are tt (3.3 V, 1.2 V, 27 C), slow_cold (ss, 2.97 V, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 3.63 V, 1.32 V, 125 C, passives bcs). `signoff run signoff/corvid_ramp.toml` ended SIGNOFF OPEN (27 of 28 spec items, the one failure being on `signoff/pending`, and all three planted faults caught), and `signoff run signoff/ramp_gen.toml` ended SIGNOFF PASS. The datasheet, `doc/datasheet.md`, is made from the same run.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| wake-up, en to a settled ramp with all comparators biased (ns) | at most 200 | 119.1 | 156.5 | 164.8 | met, extracted ramp |
| ramp deviation from its best-fit line, 0.5 to 1.5 V (mV) | at most 2 (stretch 1) | 0.273 | 0.712 | 0.130 | met, extracted ramp |
| code error after offset calibration and channel fit (LSB) | at most 1.5 | 0.501 | 0.444 | 0.463 | met, extracted ramp |
| code error with mismatch, seeds 1 to 3 at tt (LSB) | at most 1.5 | 0.549, 0.721, 0.682 | | | met, extracted ramp |
| cells converted in the sixteen-level run | at least 16 | 16 | 16 | 16 | met, extracted ramp |
| comparator offset sigma, 30 seeds (mV) | at most 5 | 3.11 | | | met, schematic |
| active power on avdd over the count, the worse of every cell at 0.75 V and every cell at 0.52 V (mW) | at most 2.8 | 1.88 | | | met, extracted ramp |
| powered-down avdd current (uA) | at most 1 | | | 0.048 | met, extracted ramp |
| typical conversion, every cell at 0.75 V, before calibration (LSB from 64) | at most 4 | 1 | | | met, extracted ramp |
| trim full-scale error at the chosen code (%) | at most 2 | 0.57 (code 8) | 1.43 (code 14) | 0.14 (code 1) | met, extracted ramp |
| trim full-scale error at the other temperature end (%) | at most 2 | 0.49 (-40 C), 0.46 (125 C) | 1.49 (125 C) | 1.93 (-40 C) | met, extracted ramp |
| largest trim step (%) | at most 4 | 3.97 | 3.98 | 3.97 | met, extracted ramp on the stand-in load |
| trim reach from code 8 (%) | at least 15 | 26.7 | 26.7 | 26.6 | met, extracted ramp on the stand-in load |
| comparator delay spread over 0.5 to 1.5 V (ns) | at most 0.4 | 0.041 | 0.021 | 0.095 | met, schematic |
| ramp loop phase margin (deg) | at least 60 | 75.1 | 81.2 | 68.2 | met, extracted ramp |
| reference start-up (ns) | at most 200 | 103.9 | 93.8 | 116.4 | met, schematic |
| held step's residual from a line (LSB) | at most 0.1 | 0.014 | 0.018 | 0.014 | met, schematic |
| cells converted with the trim one code low | at least 16 | 15 | 15 | 15 | missed, open in `signoff/pending` |
| code noise, an estimate from .noise (LSB rms) | stretch, at most 0.5 | 0.352 | 0.298 | 0.373 | met, extracted ramp |
| ramp_gen alone, drawn and extracted: ramp deviation (mV) | at most 2 | 0.800 | 0.204 | 1.599 | met, extracted |
| ramp_gen: KLayout DRC, LVS, Cint plates fault | zero errors, match, caught | | | | met (SIGNOFF PASS) |
| model against transistors, sixteen-level run (LSB) | at most 1 | 0 | | | met, model and transistors with the extracted ramp |
| logic bench around the model, failed checks of 48 | 0 | 0 | | | met, model with the product RTL |
| output bits unknown after reset, Icarus | 0 | 0 | | | met, RTL |
| logic routed: violations | 0 | 0 | | | met, routed |
| logic setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.120 (slow), 0.636 (fast) | | | met, routed |
| logic hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.131 (slow), 0.058 (fast) | | | met, routed |
| Gray bus spread at one capture register, strobe included (ns) | at most 0.15 | 0.063 (slow), 0.028 (fast) | | | met, routed |
| planted faults: start-up disabled, trim bit 3 mis-weighted, Gray bits swapped; Cint plates swapped | caught | | | | caught by `reference_startup`, `trim_largest_step`, `logic_bench`; LVS |

The whole `.ci/run` took 936 s of wall time and 4852 s of CPU (user and sys, 81 minutes), within the 30 minutes on 8 cores and the aim of 120 CPU-minutes; the run of 059a4b0 before it took 909 s and 4491 s, and the run of 206c0e6 after it 841 s and 4261 s. Inside one sign-off run a channel deck that another bench has already simulated, with the same text, included files and logic, is taken from the run's store instead of being simulated again, so the trim searches and sixteen-level runs that the conversion, `ramp_linearity`, `typical` and model benches share run once (`doc/notes/conversion-cost.md` section 5). In the run of 62da496, 12 of the 46 channel runs that these benches printed were taken, the conversion benches printed 2095 s of ngspice CPU, `ramp_linearity` 327 s, the model bench 201 s and the OpenROAD flow 173 s (each bench's printed `channel_cpu_s` or `flow_cpu_s`).

The typical run at an input beyond either end of the range reports every cell as over range and prints no code error, so its row is not measured there: `make typical VIN=0.5` reads 0 in every cell with every comparator fired, and `VIN=1.5` reads 255 with none fired (`signoff sim` at tt on the circuits and benches of commit c7a28cd, extracted ramp, `doc/design_review.rst` section 6.1).

Outside CI, `make crossings` ran every block's shortest bench and the trim bench at the 32 crossings of process, passives, supply and temperature, and the channel at the two crossings with the largest untrimmed error (schematic, circuits of commit 4a55433, `doc/records/crossings.md`), and judged every row of those benches. Two rows are missed there, both open in `signoff/pending`. The largest trim step is above 4% at six of the sixteen sims (4.001 to 4.054%, the worst at ff, wcs, 3.63 V, -40 C, the step of bit 3), and at ff, bcs and fs, bcs, 3.63 V, -40 C the trim bench takes code 0 (1.64% and 1.88% from 1 V, within the 2% of the trim row), so no spare code is left at the fast end. Every other row is met at every crossing, and the channel converts all sixteen levels at both of its crossings (0.450 and 0.493 LSB). `make mismatch` at the same commit, with the extracted ramp, converted all sixteen levels at each of ten seeds at tt (code error 0.406 to 0.850 LSB, clearance at least 3 LSB at the low end and 2 LSB at the high end, `doc/records/mismatch.md`). `doc/notes/trim-reach-slack.md` explains why the ladder's reach leaves so little margin. With device mismatch it is not enough: five samples of the trim sweep at tt move the untrimmed full scale with a sigma of 3.5% and each has a step above 4% (4.06 to 4.69%), and of the same five dice one lies outside the reach of the trim row at ff, bcs, 3.63 V, -40 C (+2.81% at code 0) and another at ss, wcs, 2.97 V, -40 C (-4.51% at code 15) (`signoff sim` of the trim bench with `--samples 5`, commit a431ad7, schematic ramp on the stand-in load). `doc/notes/trim-ladder-limits.md` works out why sixteen codes cannot hold the kit's passive spread with mismatch.

## 3 Records outside CI

Runs too long for CI are make targets whose tables are committed with their generators. Each table names the commit and the netlist it ran on.

| record | target | content |
|---|---|---|
| `doc/records/crossings.md` | `make crossings` | the shortest bench of every block and the trim bench at processes ss, ff, sf and fs, passives wcs and bcs, avdd 2.97 and 3.63 V (dvdd at its matching end), -40 and 125 C, and the channel converted at the two crossings with the largest untrimmed error, schematic |
| `doc/records/corners.md` | `make corners` | signoff's table of the locked corners |
| `doc/records/mismatch.md` | `make mismatch` | the conversion at ten mismatch seeds at tt: code error, offset spread and both clearances per seed |
| `doc/records/model.md`, `doc/model_transfer.png` | `make model` | the real-number model at tt, with its parameters from the `model` bench and sixteen sampled comparator offsets: the calibration procedure step by step, the full transfer with DNL and INL after calibration, and the code noise from the .noise estimate as a fixed-seed Gaussian |
| `doc/datasheet.md` and its figures | `make datasheet` | the datasheet, from the last sign-off runs of both configurations and the records above |
| `doc/records/storage_step.md`, `level_shifters.md`, `iramp_probe.md`, `kick.md` | `make records` | the held step from the real shifter, the shifters at their sizing point and with dvdd absent, the iramp probe (R5), and the shift of a comparator's decision when the other 15 fire with it, schematic |

## 4 Setting up and running

The project needs the tools of this machine kind on PATH: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Yosys and OpenROAD with the kit's OpenROAD-flow-scripts in `$FLOW_HOME` (/opt/orfs/flow), KLayout with the kit's PCells, Magic, netgen, Python 3 with NumPy, matplotlib and gdstk, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line reads SIGNOFF PASS is signed off. The PDK is taken from `$PDK_ROOT/ihp-sg13g2`.

The main job converts all 16 cells at one input level at the typical corner:

```
make typical VIN=0.75
```

The tests (pytest of the measurement code, then `signoff run` of `signoff/corvid_ramp.toml` and of `signoff/ramp_gen.toml`, the drawn ramp core) are run by

```
make check
```

which is what `.ci/run` calls after installing its packages (`requirements.txt` and the Debian packages `make` and `patch`).

| target | what it does |
|---|---|
| `make` / `make rtl` | builds the logic for d_cosim into `build/rtl/` |
| `make typical VIN=0.75` | trim search on the channel, `vramp0` centring and one conversion at VIN, tt |
| `make test` | pytest of `python/corvid_ramp` and the layout arrays, after building the logic |
| `make signoff` | draws the ramp core, then `signoff run` of both configurations side by side |
| `make check` | both of the above |
| `make layout` | draws the ramp core into `build/layout/`, runs the kit's KLayout DRC on one thread, then `signoff run signoff/ramp_gen.toml` (DRC, LVS, extraction, the core alone) |
| `make layout-figure` | redraws `doc/ramp_gen_layout.png` from the built GDS |
| `make crossings` | the crossed corners into `doc/records/crossings.md` (about two CPU-hours) |
| `make corners` | `signoff run` of the locked corners into `doc/records/corners.md` |
| `make mismatch` | ten mismatch seeds at tt into `doc/records/mismatch.md`; `MISMATCH_FLAGS=--schematic` keeps every block on the schematic |
| `make records` | the storage, shifter, iramp-probe and kick tables |
| `make sizing` | sweeps the gm/ID tables into `sizing/` |
| `make model` | the model bench at tt with its own transistor run, sixteen offset samples and the noise estimate, then the model's records into `doc/records/model.md` (about 10 minutes) |
| `make datasheet` | `doc/datasheet.md` and its figures from the runs in `RUN` and `CORE_RUN` (default `build/signoff/`), naming `COMMIT` |
| `make logic-bench`, `make logic-reset` | the self-checking logic bench around the model (Verilator) and the reset test (Icarus) |
| `make logic-flow` | the logic through the kit's OpenROAD flow in `build/flow/`, with its slack and Gray-skew figures |

## 5 Layout of the repository

| folder | content |
|---|---|
| `spice/` | the five leaves and the top |
| `benches/` | ngspice decks, of which `channel.sp` is the full-channel deck that the command benches fill in, and the SystemVerilog logic bench and reset test |
| `rtl/` | sequencer, Gray counter and captures, and the d_cosim wrapper |
| `model/` | the real-number model of the analog blocks, the channel model with the product logic, and its conversion runner |
| `flow/` | the OpenROAD flow script of the logic, its configuration, constraints and timing scripts |
| `python/corvid_ramp/` | measurement (ramp fit, code extraction, Gray decode, offset pick, calibration, ladder), the command benches, the record generators and the sizing sweep |
| `tests/` | pytest cases; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | the two configurations, their locked limits and `pending`, the list of what is not met or not built |
| `crossings/`, `records/` | configurations of the recorded runs, outside CI (`crossings.toml` is generated) |
| `layout/` | the drawn ramp core (`ramp.py`, gdstk), the kit PCell generator it calls and the picture script |
| `sizing/` | gm/ID table and plot of the sg13_hv devices, made by `make sizing` |
| `doc/` | datasheet, design review table, notes on design failures, records and the pictures |

## 6 Open items

Everything not met is listed in `signoff/pending`, which CI prints. Every part of the specification is built. The list holds the rows of the trim ladder that the crossings and mismatch leave with no margin (the step of bit 3 at the cold crossings, 4.05% at most; no spare code at two fast crossings; the spread from mismatch, which puts two of five dice outside the trim row's reach at the extreme crossings), the run with the trim one code low, and the CI time. Each has three recorded attempts (`doc/notes/trim-ladder-limits.md`, `doc/notes/conversion-cost.md`) and stays listed with its best figure.
