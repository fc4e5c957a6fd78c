# corvid-ramp

corvid-ramp is a duty-cycled Wilkinson (single-slope) conversion channel for IHP SG13G2. It converts the 16 held cells of one sampled-waveform channel to 8 bits in 320 ns against one shared ramp, counted by an 800 MHz Gray counter, and wakes from power-down within 200 ns of its trigger. Every cell has its own comparator, whose first rising edge makes that cell's register take the Gray count. The analog runs on a 3.3 V supply with sg13_hv devices, and the logic on 1.2 V.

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

The leaves are hand-written SPICE subcircuits in `spice/`, the top `spice/corvid_ramp.spice` wires them with estimated wire loads, and the logic in `rtl/` runs inside ngspice through d_cosim (Verilator). The ramp core (`ramp_gen`) is drawn by `layout/ramp.py`, and every channel bench simulates its extraction (capacitance only).

The reference is a beta multiplier with a wide pair (W/L 42, K 16) near the bottom of moderate inversion, where the ramp's temperature coefficient is close to zero, with cascodes that keep it off the supply and a charge kick from `en` for a fast start. The trim DAC has three cascoded mirror stages with one ratio per bit, about 1.04 per code over a span of 1.79, so that the untrimmed full scale of every crossing of process, passives, supply and temperature (0.570 to 0.978 V at code 0, from `make crossings`) falls within 2% of 1 V at a code from 1 to 14. The design notes in `doc/notes/` give the reasons and the failures met on the way.
## 2 Results

The figures below come from one `.ci/run` (`make check`) on a clean clone of commit 3e305c9, on 2026-12-21, with other simulations sharing the machine. In every channel bench `ramp_gen` is its extraction (capacitance only) and the other blocks are transistor netlists with estimated wire loads; signoff's own table, which labels these rows schematic, is kept in `doc/records/corners.md`. The corners are tt (3.3 V, 1.2 V, 27 C), slow_cold (ss, 2.97 V, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 3.63 V, 1.32 V, 125 C, passives bcs). That run ended SIGNOFF FAIL on two rows, the trim full scale at slow_cold and the ramp deviation at slow_cold, and both are mended in later commits, as the last two lines of the table say.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| wake-up, en to a settled ramp with all comparators biased (ns) | at most 200 | 137.2 | 116.6 | 165.0 | met |
| ramp deviation from its best-fit line, 0.5 to 1.5 V (mV) | at most 2 (stretch 1) | | | | not measured, see below |
| code error after offset calibration and channel fit (LSB) | at most 1.5 | 0.288 | 0.488 | 0.459 | met |
| code error with mismatch, seeds 1 to 3 at tt (LSB) | at most 1.5 | 0.715, 0.475, 0.220 | | | met |
| cells converted in the sixteen-level run | at least 16 | 16 | 16 | 16 | met |
| comparator offset sigma, 30 seeds (mV) | at most 5 | 3.11 | | | met, schematic |
| active power on avdd over the count (mW) | at most 2.8 | 1.78 | | | met |
| powered-down avdd current (uA) | at most 1 | | | 0.048 | met |
| typical conversion, every cell at 0.75 V, before calibration (LSB from 64) | at most 4 | 2 | | | met |
| trim full-scale error at the chosen code (%) | at most 2 | 1.03 | 2.02 | 0.48 | missed at slow_cold, see below |
| trim full-scale error at -40 and 125 C (%) | at most 2 | 0.11, 0.80 | 2.02, 1.84 | 1.31, 0.48 | missed at slow_cold, -40 C |
| largest trim step (%) | at most 4 | 3.98 | 3.97 | 3.99 | met |
| trim reach from code 8 (%) | at least 15 | 26.7 | 26.7 | 26.6 | met |
| comparator delay spread over 0.5 to 1.5 V (ns) | at most 0.4 | 0.041 | 0.021 | 0.095 | met, schematic |
| ramp loop phase margin (deg) | at least 60 | 75.1 | 81.2 | 68.2 | met |
| reference start-up (ns) | at most 200 | 103.9 | 93.8 | 116.4 | met, schematic |
| held step's residual from a line (LSB) | at most 0.1 | 0.014 | 0.018 | 0.014 | met, schematic |
| eoc held after a 20 ns en pulse (ns to the end of the run) | at least 10 | 16.9 | | | met |
| cells converted with the trim one code low | at least 16 | 15 | 15 | 15 | missed, open in `signoff/pending` |
| code noise, an estimate from .noise (LSB rms) | stretch, at most 0.5 | | | | not measured: the bench names devices the redesign removed |
| ramp_gen alone, drawn and extracted: ramp deviation (mV) | at most 2 | 0.792 | 0.193 | 1.650 | met, extracted |
| ramp_gen: KLayout DRC, LVS, Cint plates fault | zero errors, match, caught | | | | met (SIGNOFF PASS) |
| model agreement, logic bench, reset test, logic flow | | | | | not built, open in `signoff/pending` |

At slow_cold the trim sweep, which runs on the schematic ramp, chose code 14, and on the extracted ramp with its real load that code gave 0.9798 V (2.02%). The trim bench now also runs the code on the other side of 1 V on the real load when the chosen one is more than 1.5% away, and keeps the nearer. `ramp_linearity` at slow_cold did not finish within signoff's 30 minutes on the shared machine, so the channel benches now have 60. In a second clean-clone run of the mended commit (4906162), read while it was still running, the trim bench chose code 15 at slow_cold with 1.84% (1.84% also at 125 C), and `ramp_linearity` at slow_cold finished with 0.733 mV. Code 15 leaves no spare code at that corner on the extracted ramp. That run's `signoff run signoff/corvid_ramp.toml` ended SIGNOFF OPEN, every failure being on `signoff/pending`, after 2052 s for its rows, `signoff/ramp_gen.toml` ended SIGNOFF PASS, and the whole `.ci/run` passed in 2267 s of wall time and 14707 s of CPU.

The whole `.ci/run` took 3278 s of wall time and 14721 s of CPU (user and sys), with the mismatch and crossing records running beside it, against an aim of 30 minutes and 120 CPU-minutes. Most of the time goes to the channel benches with the extracted ramp, whose 402 extracted devices make each channel transient about twice as slow as on the schematic.

## 3 Records outside CI

Runs too long for CI are make targets whose tables are committed with their generators. Each table names the commit and the netlist it ran on.

| record | target | content |
|---|---|---|
| `doc/records/crossings.md` | `make crossings` | the shortest bench of every block and the trim bench at processes ss, ff, sf and fs, passives wcs and bcs, avdd 2.97 and 3.63 V (dvdd at its matching end), -40 and 125 C, and the channel converted at the two crossings with the largest untrimmed error, schematic |
| `doc/records/corners.md` | `make corners` | signoff's table of the locked corners |
| `doc/records/mismatch.md` | `make mismatch` | the conversion at ten mismatch seeds at tt: code error, offset spread and both clearances per seed |
| `doc/records/storage_step.md`, `level_shifters.md`, `iramp_probe.md`, `kick.md` | `make records` | the held step from the real shifter, the shifters at their sizing point and with dvdd absent, the iramp probe (R5), and the shift of a comparator's decision when the other 15 fire with it, schematic |

## 4 Setting up and running

The project needs the tools of this machine kind on PATH: ngspice 45 with XSPICE and `vlnggen`, Verilator, KLayout with the kit's PCells, Magic, netgen, Python 3 with NumPy and gdstk, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line reads SIGNOFF PASS is signed off. The PDK is taken from `$PDK_ROOT/ihp-sg13g2`.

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
| `make signoff` | draws the ramp core, then `signoff run` of both configurations |
| `make check` | both of the above |
| `make layout` | draws the ramp core into `build/layout/`, runs the kit's KLayout DRC on one thread, then `signoff run signoff/ramp_gen.toml` (DRC, LVS, extraction, the core alone) |
| `make layout-figure` | redraws `doc/ramp_gen_layout.png` from the built GDS |
| `make crossings` | the crossed corners into `doc/records/crossings.md` (about two CPU-hours) |
| `make corners` | `signoff run` of the locked corners into `doc/records/corners.md` |
| `make mismatch` | ten mismatch seeds at tt into `doc/records/mismatch.md`; `MISMATCH_FLAGS=--schematic` keeps every block on the schematic |
| `make records` | the storage, shifter, iramp-probe and kick tables |
| `make sizing` | sweeps the gm/ID tables into `sizing/` |
| `make model`, `make datasheet` | not built yet, and fail with a message |

## 5 Layout of the repository

| folder | content |
|---|---|
| `spice/` | the five leaves and the top |
| `benches/` | ngspice decks; `channel.sp` is the full-channel deck that the command benches fill in |
| `rtl/` | sequencer, Gray counter and captures, and the d_cosim wrapper |
| `python/corvid_ramp/` | measurement (ramp fit, code extraction, Gray decode, offset pick, calibration, ladder), the command benches, the record generators and the sizing sweep |
| `tests/` | pytest cases; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | the two configurations, their locked limits and `pending`, the list of what is not met or not built |
| `crossings/`, `records/` | configurations of the recorded runs, outside CI (`crossings.toml` is generated) |
| `layout/` | the drawn ramp core (`ramp.py`, gdstk), the kit PCell generator it calls and the picture script |
| `sizing/` | gm/ID table and plot of the sg13_hv devices, made by `make sizing` |
| `doc/` | design review table, notes on design failures, records and the layout picture |

## 6 Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints. The real-number model, the logic bench, the reset test, the logic flow and the datasheet target are not built yet, so the run ends SIGNOFF OPEN at best. The list also holds the rows of the trim ladder that the crossings and mismatch leave with no margin (the step of bit 3 at the cold crossings, 4.05% at most; no spare code at two fast crossings; the spread from mismatch), the run with the trim one code low, and the CI time.
