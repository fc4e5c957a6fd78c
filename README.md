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

RESULTS_TABLE

## 3 Setting up and running

The project needs the tools of this machine kind on PATH: ngspice 45 with XSPICE and `vlnggen`, Verilator, Python 3 with NumPy, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line reads SIGNOFF PASS is signed off. The PDK is taken from `$PDK_ROOT/ihp-sg13g2`.

The main job converts all 16 cells at one input level at the typical corner:

```
make typical VIN=0.75
```

The tests (pytest of the measurement code, then `signoff run signoff/corvid_ramp.toml` at every corner) are run by

```
make check
```

which is what `.ci/run` calls after installing its packages (`requirements.txt` and the Debian packages `make` and `patch`).

| target | what it does |
|---|---|
| `make` / `make rtl` | builds the logic for d_cosim into `build/rtl/` |
| `make typical VIN=0.75` | trim search, `vramp0` centring and one conversion at VIN, tt |
| `make test` | pytest of `python/corvid_ramp` |
| `make signoff` | `signoff run` of the whole configuration |
| `make check` | both of the above |
| `make sizing` | sweeps the gm/ID tables into `sizing/` |
| `make corners`, `make mismatch`, `make layout`, `make model`, `make datasheet` | not built yet, and fail with a message |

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
| `doc/` | design review table and notes on design failures |

## 5 Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints. The real-number model, the logic bench, the reset test, the logic flow, the layout of the ramp and the datasheet target are not built yet, so the run ends SIGNOFF OPEN.
