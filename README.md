# corvid-ramp

corvid-ramp is a duty-cycled Wilkinson (single-slope) conversion channel for IHP SG13G2. It converts the 16 held cells of one sampled-waveform channel to 8 bits in 320 ns against one shared ramp, counted by an 800 MHz Gray counter, and wakes from power-down within 200 ns of its trigger. Every cell has its own comparator, whose first rising edge makes that cell's register take the Gray count. The analog runs on a 3.3 V supply with sg13_hv devices, and the logic on 1.2 V.

Results in short (clean-clone run of 831e896, section 2):

- the drawn ramp core signs off (`signoff/ramp_gen.toml`: SIGNOFF PASS). The channel (`signoff/corvid_ramp.toml`) ends SIGNOFF OPEN. Every row it measures is met at the three locked corners but cells_converted_trim_low, and trim_full_scale, trim_reach and trim_largest_step are not measured at slow_cold, where the trim bench stopped on the operating point of its real-load deck. `signoff/pending` holds all four, and the two planted faults left unjudged;
- with the extracted ramp core, the active power at the worse input, every cell at 0.52 V, is 2.18 mW at tt against 2.8 mW. The wake-up takes at most 162 ns against 200 ns, and the code error after calibration is at most 0.48 LSB against 1.5 LSB, over the three corners;
- outside CI, every row that the crossings measure is met at the 32 crossings of process, passives, supply and temperature (`make crossings` at f4704b0, schematic), but the trim code there is 0 at eight crossings and 15 at five, so no spare code is left at either end (an own figure in `signoff/pending`).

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

The reference is a beta multiplier whose wide pair runs at three to one in current. XM1 carries 60 uA in three segments and XM2 20 uA in sixteen, so the current density ratio is 16 while both devices are large enough to match. The pair sits near the bottom of moderate inversion, where the ramp's temperature coefficient is close to zero, with cascodes that keep it off the supply and a charge kick from `en` for a fast start. It gives iramp, 20 uA, with a sigma of 0.43% over ten mismatch samples at tt (`signoff sim signoff/corvid_ramp.toml startup --schematic --corner tt --samples 10`, circuits of commit f4704b0). The trim DAC is one NMOS mirror from iramp, every device 9 um long, with fifteen thermometer segments on its diode. Each code takes one segment out of the diode, so the slope rises about 3.8% a code and no code switches more than one segment. The ladder spans 1.75 and is centred on the untrimmed full scale of the crossings of process, passives, supply and temperature (0.583 to 0.989 V at code 0, `make crossings`, schematic, circuits of commit f4704b0), every one of which some code brings within 2% of 1 V. The design notes in `doc/notes/` give the reasons and the failures met on the way.

## 2 Results

The figures below come from one `.ci/run` (`make check`) on a clean clone of commit 831e896, on 2026-12-22, alone on the machine. In every channel bench and in `wakeup`, `ramp_linearity` and `noise` the ramp core `ramp_gen` is its extraction (capacitance only), with its parallel units merged into one instance each (`python/corvid_ramp/netlist.py`), and the other blocks are transistor netlists. signoff's own table, which labels every row schematic, is kept in `doc/records/corners.md`. The corners are tt (3.3 V, 1.2 V, 27 C), slow_cold (ss, 2.97 V, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 3.63 V, 1.32 V, 125 C, passives bcs). `signoff run signoff/corvid_ramp.toml` ended SIGNOFF OPEN, with 25 of 29 spec items passed and 1 of 3 planted faults caught, every other item being on `signoff/pending`. `signoff run signoff/ramp_gen.toml` ended SIGNOFF PASS. The datasheet, `doc/datasheet.md`, is made from the same run.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| wake-up, en to a settled ramp with all comparators biased (ns) | at most 200 | 129.8 | 153.6 | 162.1 | met, extracted ramp |
| trim DAC gate settled at code 0 before the count opens, margin (ns) | at least 0 | 77.3 | 67.0 | 26.9 | met, extracted ramp |
| ramp deviation from its best-fit line, 0.5 to 1.5 V (mV) | at most 2 (stretch 1) | 0.124 | 0.659 | 0.144 | met, extracted ramp |
| code error after offset calibration and channel fit (LSB) | at most 1.5 | 0.460 | 0.475 | 0.476 | met, extracted ramp |
| code error with mismatch, seeds 1 to 3 at tt (LSB) | at most 1.5 | 0.643, 0.650, 0.588 | | | met, extracted ramp |
| cells converted in the sixteen-level run | at least 16 | 16 | 16 | 16 | met, extracted ramp |
| comparator offset sigma, 30 seeds (mV) | at most 5 | 3.11 | | | met, schematic |
| active power on avdd over the count, the worse of every cell at 0.75 V and every cell at 0.52 V (mW) | at most 2.8 | 2.18 | | | met, extracted ramp |
| powered-down avdd current (uA) | at most 1 | | | 0.050 | met, extracted ramp |
| typical conversion, every cell at 0.75 V, before calibration (LSB from 64) | at most 4 | 1 | | | met, extracted ramp |
| trim full-scale error at the chosen code (%) | at most 2 | 0.40 (code 8) | not measured | 0.14 (code 1) | not measured at slow_cold, open in `signoff/pending` |
| trim full-scale error at 125 C with the code chosen at 125 C (%) | at most 2 | 0.74 (code 8) | 1.41 (code 15) | | met, extracted ramp |
| trim full-scale error at -40 C with the code chosen at -40 C (%) | at most 2 | 0.72 (code 8) | | 1.77 (code 0) | met, extracted ramp |
| largest trim step (%) | at most 4 | 3.86 | not measured | 3.84 | not measured at slow_cold, open in `signoff/pending` |
| trim reach from code 8 (%) | at least 15 | 25.95 | not measured | 25.85 | not measured at slow_cold, open in `signoff/pending` |
| comparator delay spread over 0.5 to 1.5 V (ns) | at most 0.4 | 0.011 | 0.022 | 0.030 | met, schematic |
| ramp loop phase margin (deg) | at least 60 | 75.5 | 81.9 | 68.2 | met, extracted ramp |
| reference start-up (ns) | at most 200 | 90.2 | 51.8 | 107.4 | met, schematic |
| held step's residual from a line (LSB) | at most 0.1 | 0.014 | 0.018 | 0.014 | met, schematic |
| cells converted with the trim one code low | at least 16 | 15 | 15 | 15 | missed, open in `signoff/pending` |
| code noise, an estimate from .noise (LSB rms) | stretch, at most 0.5 | 0.323 | 0.275 | 0.331 | met, extracted ramp |
| ramp_gen alone, drawn and extracted: ramp deviation (mV) | at most 2 | 0.292 | 0.605 | 0.066 | met, extracted |
| ramp_gen: KLayout DRC, LVS, Cint plates fault | zero errors, match, caught | | | | met (SIGNOFF PASS) |
| model against transistors, sixteen-level run (LSB) | at most 1 | 1 | | | met, model and transistors with the extracted ramp |
| logic bench around the model, failed checks of 48 | 0 | 0 | | | met, model with the product RTL |
| output bits unknown after reset, Icarus | 0 | 0 | | | met, RTL |
| logic routed: violations | 0 | 0 | | | met, routed |
| logic setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.120 (slow), 0.636 (fast) | | | met, routed |
| logic hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.131 (slow), 0.058 (fast) | | | met, routed |
| Gray bus spread at one capture register, strobe included (ns) | at most 0.15 | 0.063 (slow), 0.028 (fast) | | | met, routed |
| planted fault, Gray bits swapped; Cint plates swapped | caught | | | | caught by `logic_bench`; LVS |
| planted fault, start-up disabled | caught | | | | not judged, the patch no longer applies to the redesigned reference, open in `signoff/pending` |
| planted fault, trim bit 3 mis-weighted | caught | | | | not judged, as trim_largest_step has no value at slow_cold, open in `signoff/pending` |

The trim bench at slow_cold chose code 14 from its sweep and then stopped, because the operating point of its real-load deck at that code needed ngspice's transient fallback, which the bench refuses. Its three rows therefore have no value in this run, and their cause is not yet found. The conversion bench at slow_cold chose code 14 by its own search and converted all sixteen levels there.

The whole `.ci/run` took 895 s of wall time and 4451 s of CPU (user and sys, 74 minutes), within the 30 minutes on 8 cores and the aim of 120 CPU-minutes. Inside one sign-off run a channel deck that another bench has already simulated, with the same text, included files and logic, is taken from the run's store instead of being simulated again, so the trim searches and sixteen-level runs that the conversion, `ramp_linearity`, `typical` and model benches share run once (`doc/notes/conversion-cost.md` section 5). In this run 12 of the 43 channel runs that these benches printed were taken, the conversion benches printed 1679 s of ngspice CPU, `ramp_linearity` 322 s, the model bench 172 s and the OpenROAD flow 159 s (each bench's printed `channel_cpu_s` or `flow_cpu_s`).

The typical run at an input beyond either end of the range reports every cell as over range and prints no code error, so its row is not measured there: `make typical VIN=0.5` reads 0 in every cell with every comparator fired, and `VIN=1.5` reads 255 with none fired (`signoff sim` at tt on the circuits and benches of commit c7a28cd, extracted ramp, `doc/design_review.rst` section 6.1).

Outside CI, `make crossings` ran every block's shortest bench and the trim bench at the 32 crossings of process, passives, supply and temperature, and the channel at the two crossings with the largest untrimmed error (schematic, circuits of commit f4704b0, `doc/records/crossings.md`), and judged every row of those benches. Every row is met there, with the largest trim step at 3.882% and the trim full-scale error at 1.82% at the most. The trim bench takes code 0 at the eight bcs crossings at -40 C and code 15 at five wcs crossings at 125 C, so no spare code is left at either end there, and `signoff/pending` holds that as an own figure. The channel converts all sixteen levels at both of its crossings (0.431 and 0.474 LSB), where code 0 is chosen and cells_converted_trim_low is not measured because no code lies below it. `make mismatch` at the same commit, with the extracted ramp, converted all sixteen levels at each of ten seeds at tt and five at slow_cold and fast_hot, with code errors of 0.410 to 0.820 LSB and at least 2 LSB of clearance at each end (`doc/records/mismatch.md`). `make trim-mismatch` at the same commit ran the trim sweep at ten mismatch samples at tt (extracted) and at the four extreme crossings (schematic). Every one of the fifty samples met the 2% of the trim row (1.84% at the most) with its largest step at 3.949% or less, and the untrimmed full scale moved with a sigma of 0.59% at tt (`doc/records/trim_mismatch.md`).

## 3 Records outside CI

Runs too long for CI are make targets whose tables are committed with their generators. Each table names the commit and the netlist it ran on.

| record | target | content |
|---|---|---|
| `doc/records/crossings.md` | `make crossings` | the shortest bench of every block and the trim bench at processes ss, ff, sf and fs, passives wcs and bcs, avdd 2.97 and 3.63 V (dvdd at its matching end), -40 and 125 C, and the channel converted at the two crossings with the largest untrimmed error, schematic |
| `doc/records/corners.md` | `make corners` | signoff's table of the locked corners |
| `doc/records/mismatch.md` | `make mismatch` | the conversion at ten mismatch seeds at tt and the first five of them at slow_cold and fast_hot: code error, offset spread and both clearances per seed |
| `doc/records/trim_mismatch.md` | `make trim-mismatch` | the trim sweep at ten mismatch samples at tt (extracted) and at the four extreme crossings, ff, bcs, 3.63 V and ss, wcs, 2.97 V at -40 and 125 C (schematic): untrimmed error, chosen code and largest step per sample |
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
| `make mismatch` | ten mismatch seeds at tt and five at slow_cold and fast_hot into `doc/records/mismatch.md`; `MISMATCH_FLAGS=--schematic` keeps every block on the schematic |
| `make trim-mismatch` | the trim sweep at ten mismatch samples at tt and at the four extreme crossings into `doc/records/trim_mismatch.md` |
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

Everything not met is listed in `signoff/pending`, which CI prints. Every part of the specification is built. The list holds the trim bench that stops at slow_cold, whose three rows the sign-off then cannot measure and whose cause is not yet found, and the two planted faults left unjudged in the same run. The start-up fault's patch no longer applies to the redesigned reference, and the trim segment fault needs trim_largest_step at every corner. It also holds the run with the trim one code low (15 of 16 cells at every locked corner) and the spare trim code at the crossings, which each have three recorded attempts (`doc/notes/trim-ladder-limits.md`, `doc/notes/trim-one-code-low.md`) and stay listed with their best figures.
