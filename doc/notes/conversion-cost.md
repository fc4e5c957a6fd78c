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
