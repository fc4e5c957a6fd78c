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

The leaves are hand-written SPICE subcircuits in `spice/`, the top `spice/corvid_ramp.spice` wires them with estimated wire loads, and the logic in `rtl/` runs inside ngspice through d_cosim (Verilator).

## 2 Results

Every figure below comes from one `signoff run signoff/corvid_ramp.toml` of commit d0806d4 on 2026-12-20, and every one is **schematic** (transistor netlists with estimated wire loads). At that commit nothing had been drawn or extracted, and there is no real-number model yet, so no figure is labelled extracted or model. The ramp core has since been drawn, and every channel bench now simulates its extraction. Its own figures, with the stability and trim figures on the extracted ramp, are in `doc/notes/ramp_gen-layout.md`. The other rows above have not been rerun on the extracted ramp. The corners are tt (3.3 V, 1.2 V, 27 C), slow_cold (ss, 2.97 V, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 3.63 V, 1.32 V, 125 C, passives bcs).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| wake-up, en to a settled ramp with all comparators biased (ns) | at most 200 | 109.6 | 100.3 | 127.4 | met, schematic |
| ramp deviation from its best-fit line, 0.5 to 1.5 V (mV) | at most 2 (stretch 1) | 0.132 | 0.116 | 0.137 | met, schematic |
| code error after offset calibration and channel fit (LSB) | at most 1.5 | 0.504 | 0.497 | 0.529 | met, schematic, no mismatch |
| cells converted in the sixteen-level run | at least 16 | 16 | 16 | 16 | met, schematic |
| comparator offset sigma, 30 seeds (mV) | at most 5 | 2.65 | | | met, schematic |
| active power on avdd over the count (mW) | at most 2.8 | 1.62 | | | met, schematic |
| powered-down avdd current (uA) | at most 1 | | | 0.045 | met, schematic |
| typical conversion, every cell at 0.75 V, before calibration (LSB from 64) | at most 4 | 0 | | | met, schematic |
| trim full-scale error at the chosen code (%) | at most 2 | 0.70 | 1.03 | 1.69 | met, schematic |
| trim reach from code 8 (%) | at least 15 | 24.9 | 24.9 | 24.9 | met, schematic |
| comparator delay spread over 0.5 to 1.5 V (ns) | at most 0.4 | 0.006 | 0.011 | 0.007 | met, schematic |
| ramp loop phase margin (deg) | at least 60 | 79.1 | 86.8 | 70.9 | met, schematic |
| reference start-up (ns) | at most 200 | 49.9 | 49.3 | 54.5 | met, schematic |
| code noise, an estimate from .noise (LSB rms) | stretch, at most 0.5 | 0.35 | 0.31 | 0.38 | met, schematic |
| eoc held after a 20 ns en pulse (ns to the end of the run) | at least 10 | 16.9 | | | met, schematic |
| cells converted with the trim one code low | at least 16 | 15 | 15 | 15 | missed, open in `signoff/pending` |
| model agreement, logic bench, reset test, logic flow | | | | | not built, open in `signoff/pending` |

The code error above has no device mismatch. With mismatch at tt (schematic), seed 1 gave 0.60 LSB with the cell offsets spread over 2.5 LSB, and seed 2 stopped at an operating point that did not converge (a `signoff sim ... conversion --samples 2` by hand, not part of CI). In the conversion bench of the same run, at tt, cell 0 decides 0.06 LSB later when all 16 cells sit at 1.0 V than when it fires alone, and the ramp dips by 1.2 mV just after that common decision. One full-channel transient of 650 ns takes 84 s of CPU on one thread at tt (an ngspice run by hand of the `typical` deck, timed with `/usr/bin/time`).

## 3 Setting up and running

The project needs the tools of this machine kind on PATH: ngspice 45 with XSPICE and `vlnggen`, Verilator, Python 3 with NumPy, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line reads SIGNOFF PASS is signed off. The PDK is taken from `$PDK_ROOT/ihp-sg13g2`.

The main job converts all 16 cells at one input level at the typical corner:

```
make typical VIN=0.75
```

The tests (pytest of the measurement code, then `signoff run` of `signoff/corvid_ramp.toml` and of `signoff/ramp_gen.toml`, the drawn ramp core, at every corner) are run by

```
make check
```

which is what `.ci/run` calls after installing its packages (`requirements.txt` and the Debian packages `make` and `patch`).

| target | what it does |
|---|---|
| `make` / `make rtl` | builds the logic for d_cosim into `build/rtl/` |
| `make typical VIN=0.75` | trim search, `vramp0` centring and one conversion at VIN, tt |
| `make test` | pytest of `python/corvid_ramp`, after building the logic |
| `make signoff` | draws the ramp core, then `signoff run` of both configurations |
| `make check` | both of the above |
| `make sizing` | sweeps the gm/ID tables into `sizing/` |
| `make layout` | draws the ramp core into `build/layout/`, runs the kit's KLayout DRC on one thread, then `signoff run signoff/ramp_gen.toml` (DRC, LVS, extraction, the core alone) |
| `make layout-figure` | redraws `doc/ramp_gen_layout.png` from the built GDS |
| `make corners`, `make mismatch`, `make model`, `make datasheet` | not built yet, and fail with a message |

## 4 Layout of the repository

| folder | content |
|---|---|
| `spice/` | the five leaves and the top |
| `benches/` | ngspice decks; `channel.sp` is the full-channel deck that the command benches fill in |
| `rtl/` | sequencer, Gray counter and captures, and the d_cosim wrapper |
| `python/corvid_ramp/` | measurement (ramp fit, code extraction, Gray decode, offset pick, calibration), the command benches and the sizing sweep |
| `tests/` | pytest cases; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | the configuration, its locked limits and `pending`, the list of what is not met or not built |
| `sizing/` | gm/ID table and plot of the sg13_hv devices, made by `make sizing` |
| `layout/` | the drawn ramp core (`ramp.py`, gdstk), the kit PCell generator it calls and the picture script |
| `doc/` | design review table, notes on design failures and the layout picture |

## 5 Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints. The real-number model, the logic bench, the reset test, the logic flow and the datasheet target are not built yet, so the run ends SIGNOFF OPEN.
