# Cost of the conversion bench

## 1 Runs of one bench

The conversion bench used to run the ramp sweep of `benches/trim.sp`, a separate centring run and five full-channel runs one after the other, and took 25 minutes at slow_cold. It now makes every run on the channel deck and repeats none. The trim search takes one to three runs, and the search run at the chosen code also gives the centred `vramp0`. The two offset runs, the sixteen-level run, the run with the trim one code low and, at tt, the kick check then run together on up to `CORVID_JOBS` processes (4 unless set lower). A mismatch sample skips the trim-low and kick runs, whose rows are judged at the nominal corners only.

The runs kept the transient's step cap of 0.5 ns. A cap of 1.25 ns cut the sixteen-level run at tt from 3779 to 3422 time points and from 182 s to 175 s of CPU, because the clock edges of the logic, not the cap, place most of the steps.

## 2 Measured cost

Every run below is one ngspice thread, timed on the shared machine with other jobs running, so the figures carry some spread. The table gives the CPU time of single full-channel transients (600 ns), from the CPU ledger that the bench prints.

| corner | run with every cell at 1.0 V (s) | sixteen-level run (s) |
|---|---|---|
| tt | 72 to 110 | 148 to 182 |
| slow_cold | 179 to 202 | 324 to 358 |

The table below gives the whole bench, timed with `/usr/bin/time` around `signoff sim`.

| corner | runs | processes at once | wall (s) | CPU (s) |
|---|---|---|---|---|
| tt | 8 (search of three runs) | 3 | 431 | 889 |
| tt | 6 (search of one run) | 1 of 4 samples run together | | 756 |
| slow_cold | 7 (search of three runs) | 1 | 1694 | 1621 |

At slow_cold the three search runs must follow one another, and the four runs after them take one round, so with four processes the bench should take about 930 s of wall time. That figure is an estimate from the run times above and was not measured.

Figures are from `signoff sim signoff/corvid_ramp.toml conversion` on the schematic. The first tt row is from `--corner tt --samples 0` run before commit d1d4a21, with a search that still ran both neighbours of the best code. The second tt row and the tt run times are from `--corner tt --samples 3` at commit 6e05fe1, and the slow_cold figures from `--corner slow_cold --samples 0` at commit 6c722c0 with `CORVID_JOBS=1`.

## 3 With the extracted ramp

With `ramp_gen` taken from its extraction, the clean-clone run of 4906162 spent 14707 s of CPU on `.ci/run`, 6929 s of it in the six conversion benches (three corners and three mismatch samples), 2649 s in the nine trim runs, 2414 s in `ramp_linearity` and 1334 s in a noise bench that measured nothing. Magic writes every unit of the DAC and mirror arrays as its own transistor, 404 in all against 59 transistor instances in the schematic, and a full-channel transient cost about 1.7 times what it cost on the schematic. The benches now:

- merge the extracted units that share all four nodes and every geometry value into one instance with `m` (`python/corvid_ramp/netlist.py`), leaving out the dummies whose terminals are one node: 404 transistors of `ramp_gen` become 65. A sixteen-level run at tt then gave the same 16 codes as the unmerged netlist, a ramp within 1 uV of it over the count, and took 128 s of CPU instead of 194 s (the two run side by side by hand, on the tt sixteen-level deck and leaf netlist of the clean-clone run of 4906162, extracted ramp). With mismatch the kit draws dW and dL once for a merged group rather than once per unit, which overstates their share; delvto and factuo are drawn with sigma / sqrt(m W L) as for the units averaged.
- take the search run at the chosen trim code as the first of the two offset runs, so each conversion bench makes one channel run fewer;
- start the trim search at a nominal corner from the stand-in sweep of `benches/trim.sp` with the same ramp netlist (about 40 s), and use its full scales as the ratios between codes, so that slow_cold needs two search runs instead of three and fast_hot one instead of two;
- run the kick check, which no row reads, as the record `make records-kick` outside CI;
- end the wake-up run at 0.7 us instead of 1.3 us: in the 1.3 us runs of 4906162 the ramp and `vbp_cmp` moved by under 2 uV from 500 to 600 ns to the last 100 ns.

The CPU time of one run depends on what else the machine runs: the same merged sixteen-level deck, run by hand, took 128 s alone, 196 s with eight copies at once, 200 s with four and 215 s with two at a later time.

## 4 Measured on a clean clone

| commit | wall (s) | CPU, user and sys (s) | what changed |
|---|---|---|---|
| 4906162 | 2267 | 14707 | the first run with the extracted ramp in every channel bench |
| 01a64e3 | 1644 | 10463 | the cuts of section 3, the noise bench measuring, trim decks at vramp0 = 0.45 V |
| b66aee7 | 1516 | 9073 | the temperature-end trim rows no longer repeat a corner's own temperature (two trim runs fewer) |
| ad18964 | 1831 | 9958 | the model bench, logic bench, reset test and OpenROAD flow added, with the trim-weight and Gray-swap faults |
| 52aa945 | 1704 | 10103 | the drawn core's configuration runs beside the channel's |
| 0ea54fa | 1884 | 11003 | records and documents only; every figure the same as at 52aa945 |
| fe4bf38 | 2029 | 11429 | bench and test mends (traces written by the test, model parameters read by the logic bench); every figure the same as at 52aa945 |
| 4571511 | 1828 | 10770 | text of the pending row only; every figure the same as at 52aa945 |
| fc2f116 | 818 | 3988 | the runs shared between benches (section 5); CI failed, as two planted faults were not caught (`doc/notes/bench-code-faults.md` section 8); its spec items passed 27 of 28, as later, and its figures were not compared |
| 059a4b0 | 909 | 4491 | bench guards of the review of 9e84949, the trim sweep on the extracted ramp, the typical bench's second run at 0.52 V, and runs shared between benches (section 5) |
| 62da496 | 936 | 4852 | datasheet labels and the typical input's one home; every figure the same as at 059a4b0 |
| 206c0e6 | 841 | 4261 | README, datasheet and this note, and the datasheet's reader of the crossings record; every figure the same as at 059a4b0 |

Each is `.ci/run` on a fresh clone with an empty HOME, alone on the 8-core machine, timed with `/usr/bin/time`. In the run of b66aee7 the conversion benches took 4245 s of CPU (three corners and three mismatch samples), `ramp_linearity` 1429 s, the seven trim runs 1499 s, `typical` 263 s, `wakeup` 301 s and `noise` 217 s. One sixteen-level run with the extracted ramp took 185 s of CPU at tt and 404 s at slow_cold there, against 128 s at tt when it ran alone, so about a third of the CPU time is the machine running eight simulations at once.

The aim is 30 minutes and 120 CPU-minutes. At 52aa945 the wall time is met (28.4 minutes) and the CPU time, 168 minutes, is not. The next run, of 0ea54fa, changed only records and documents, gave the same figures and took 31.4 minutes and 183 CPU-minutes, so the wall time sits at the aim; the run of fe4bf38, again with the same figures, took 33.8 minutes and 190 CPU-minutes, so the wall time is missed in two runs of three, and the run of 4571511 took 30.5 minutes and 180 CPU-minutes (there the conversion benches printed 4244 s of ngspice CPU, `ramp_linearity` 1442 s, the model bench 468 s and the flow 423 s): signoff and the benches run more ngspice processes than there are cores, and both times move from run to run. In that run the model bench took 443 s of ngspice CPU (174 s of it its own sixteen-level transistor run) and about 20 s of Verilator, and the flow 409 s. At b66aee7 the wall time was 25.3 minutes and the CPU time 151 minutes. What is left is mostly runs that the rows ask for: each conversion bench needs a search run, a second offset run, the sixteen levels and, at the nominal corners, the run one trim code low, and `ramp_linearity` repeats the search and the sixteen levels because benches share no results. With the runs shared between benches (section 5), both are met at 059a4b0, 62da496 and 206c0e6.

## 5 Runs shared between benches

The conversion, `ramp_linearity` and `typical` benches each ran the trim search at their corner, and `ramp_linearity` ran the same sixteen-level deck as the conversion bench: at tt their `search_sweep`, `search_code8` and `levels` decks were the same text, with the same header and leaf netlist (compared line by line, less the paths of the bench folders, in a `ramp_linearity` run and the nominal sample of a `conversion` run at tt, both `signoff sim` on the circuits and decks of commit c7a28cd). Inside one sign-off run, `channel.simulate` now keys each deck by a digest of its text, of every file it includes (less comment lines, which name the bench) and of the logic it loads. The first bench to ask simulates it while holding a lock on the key; a bench that asks for the same key waits for the lock and then copies the output files, and its folder gets a file `taken_from` naming the folder that simulated them. A run that failed is not kept, so the next bench simulates it again. The store is the folder `run-store` beside `spec/` in the sign-off run's own folder, which signoff empties when a run starts, so no result outlives the netlists that made it; outside a sign-off run (no `spec/` folder above the bench) nothing is shared. A taken run adds no CPU seconds to the bench's ledger and is printed as `taken_NAME = 1`, with `channel_runs_taken`. `tests/test_channel.py` checks, with a stand-in for ngspice, that an identical run of another bench is taken, that another leaf netlist, parameter or corner header is simulated, that nothing is shared outside a sign-off run and that a failed run is not kept.

In the clean-clone run of 62da496 the conversion, `ramp_linearity`, `typical` and model benches printed 46 channel runs, of which 12 were taken from the store: at tt `ramp_linearity` took all three of its runs (search sweep, search at code 8, sixteen levels) and `typical` two of its four, and at slow_cold `ramp_linearity` took two of three. The conversion benches printed 2095 s of ngspice CPU against 4244 s in the run of 4571511, and `ramp_linearity` 327 s against 1442 s; part of the cut in the conversion benches is that a taken run costs its bench nothing, and part is the machine running fewer simulations at once. Which bench simulates a shared run and which takes it depends on which asks first: at fast_hot the conversion bench took three runs from `ramp_linearity`, at tt none. The whole `.ci/run` took 936 s of wall time and 4852 s of CPU (the figures of section 4), and every figure of the README's results table was the same as in the run of 4571511, at the precision given there, but the three that the benches of this change measure differently (active power at the worse input, 1.8811 mW; the trim sweep on the extracted ramp; ramp_alone with its clamped stand-ins).
