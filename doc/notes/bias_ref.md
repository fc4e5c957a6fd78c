# bias_ref design notes

## 1 Design

The reference is a self-biased beta multiplier. XM1 (diode, `ng`) and XM2 (with XR1 in its source) are built from one segment of 310/1.35 µm, three segments in XM1 and sixteen in XM2. The PMOS mirror puts three units (XM3) into the XM1 branch and one unit (XM4, the diode on `pg`) into the XM2 branch, so the current density of XM2 is 1/16 of that of XM1 (K = 16) while XM2 needs only 16/3 of the area of XM1. About 78 mV falls across XR1. XM5 is one unit and delivers `iramp` (20 µA) into the diode of the ramp generator's trim DAC.

The pair sits near the bottom of moderate inversion, where its current hardly moves with temperature and follows rsil close to 1/R (section 6.3). At L = 1.35 µm that point lies at 2/3 of the current density of the former 1 µm pair, so the segments are 1.5 times wider per µA than the former W/L 42 at 5.5 µA. The PMOS units are self-cascoded, long and strongly inverted (gm/ID 1.4), so that their threshold mismatch moves the current little for the gate area they put on `pg`.

The nb branch (XM10, 22 µA) feeds four units of XM11, which bias the XM2 cascode and the sinks of `vbp_ota` (11 µA) and `vbp_cmp` (16.5 µA). The sinks keep the currents of the former design.

The main devices are listed below at tt, 27 °C, from an operating point of the schematic in the working tree.

| device | size | current | gm/ID |
|---|---|---|---|
| XM1 | 930/1.35 µm (3 segments) | 60 µA | 22.7 |
| XM2 | 310/1.35 µm, m = 16 | 20 µA | 28.6 |
| XM3 | unit, m = 3 | 60 µA | 1.4 |
| XM4, XM5 | unit: 6/6 µm under 12/0.5 µm | 20 µA each | 1.4 |
| XM10 | 1.1 units | 22 µA | 1.4 |
| XR1 | rsil 2/54.2 µm, 20 legs | 20 µA | |
| XCK | cap_cmim 48 × 48 µm (3.5 pF) | | |

## 2 Matching

The untrimmed full scale of the ramp needs a mismatch sigma of 1.0% at most, and the reference is the largest part of it. With the kit's mismatch constants the largest terms are XM4 (it sets both the output ratio and the ratio inside ln K), XM1 and XM5. XR1 and the cascodes add little.

The ten fixed-seed samples of `signoff sim signoff/corvid_ramp.toml startup --schematic --corner tt --samples 10 -j 2` (working tree) give the figures below.

| figure | former design | present design |
|---|---|---|
| iramp, mean | 5.52 µA | 19.99 µA |
| iramp, range | 5.35 to 5.68 µA | 19.85 to 20.13 µA |
| sigma / mean | 1.89% | 0.43% |

The former column is the same command on the netlist of commit b297ce1.

## 3 Temperature, corners and supply

The table below gives `iramp` at the crossed corners, from `signoff sim crossings/crossings.toml startup --corner ss_wcs,ss_bcs,ff_wcs,ff_bcs,sf_wcs,sf_bcs,fs_wcs,fs_bcs --at vdd=2.97,3.63 --at temp=-40,125 -j 2` on the schematic. The former column is the same command on the netlist of commit b297ce1 with the bench of the working tree, and the present column is the working tree.

| crossing | former, -40 / 125 °C | present, -40 / 125 °C | present ratio |
|---|---|---|---|
| ss_wcs, 2.97 V | 4.83 / 4.75 µA | 17.45 / 17.32 µA | 1.008 |
| ff_bcs, 2.97 V | 6.71 / 6.47 µA | 23.96 / 23.42 µA | 1.023 |
| ff_bcs, 3.63 V | 6.72 / 6.48 µA | 23.99 / 23.45 µA | 1.023 |
| all 32 points, largest over smallest | 1.427 | | 1.394 |

Between 2.97 and 3.63 V the current rises by 0.12 to 0.15% at every crossing (former design 0.08 to 0.10%). Between ff_wcs and ff_bcs at -40 °C and 2.97 V it follows R^-1.13 (former design R^-1.18). At tt it moves from 20.22 µA at -40 °C to 19.93 µA at 125 °C (former 5.63 to 5.48 µA) in `signoff sim signoff/corvid_ramp.toml startup --schematic --corner tt --at temp=-40,125 -j 2`.

## 4 Start-up and settling

The startup bench loads `iramp` with the trim DAC diode as it stands at code 8 (sg13_hv_nmos 54/9 µm). It prints `start_ns` (en rising, or avdd ramping with en, to `iramp` within 5%) and `settle_ns` (en rising to `iramp` within 0.1%). A trace that never starts prints 1000 ns for both.

XCK couples most of the operating charge onto `ng` as en rises, and the kick pulls `pg` down until the nb branch conducts. The core overshoots while the kick is on, and the recovery from that overshoot sets most of the settling time, so the kick is weak (XMS1 1/1.8 µm) and XMS3 trips well below the final `nb`. XM2C follows `nb`, so the charge on the wide XM2 drain feeds back onto `pg` and speeds the loop. Its size and the four units of XM11 set the damping of that path.

The table below is from `signoff sim signoff/corvid_ramp.toml startup --schematic --corner tt`, `slow_cold` and `fast_hot`, on the netlist of commit b297ce1 (former) and of the working tree, both with the bench of the working tree.

| corner | start_ns, former | start_ns | settle_ns, former | settle_ns |
|---|---|---|---|---|
| tt | 102.9 | 90.2 | 170.9 | 159.2 |
| slow_cold | 93.6 | 51.8 | 174.6 | 145.8 |
| fast_hot | 115.2 | 107.4 | 167.2 | 154.4 |

Over the 32 crossings of section 3, `start_ns` lies between 40 and 139 ns (former design 61 to 131 ns). The 0.1% settling exceeds 150 ns at tt and fast_hot. The sizes of XCK, XM2C and the kick trade the settling at tt against that at fast_hot, and a faster loop needs either less gate area, which costs matching, or more current than section 5 allows.

## 5 Supply current

The reference draws 150.8 µA at tt, 3.3 V (`idd_ua` of the startup bench), against 50.7 µA before, which adds 0.33 mW to the active power. The core takes 80 µA, `iramp` 20 µA, the nb branch 22 µA and the two bias lines 27.5 µA. Powered down, every node is clamped as before and the bench reads 0.014 nA at tt.

## 6 History

### 6.1 Start-up stayed on

The first start-up pull-up (0.5/20 µm) sourced 2.3 µA and the sense device (2.5/1 µm) could not sink it at the operating `ng` of 0.73 V. The kick node rested at 0.67 V, the start-up kept pulling `pg` and `iramp` came out at 9.3 µA instead of 5 µA. The pull-up was lengthened to 60 µm (0.7 µA) and the sense device made able to sink the full branch current.

### 6.2 Length modulation on the bias lines

The `vbp_ota` and `vbp_cmp` sinks were first mirrored straight from `ng`. They work at 2.2 V of drain against 0.7 V on the 1 µm core diode, and the unit tail carried 6.0 µA instead of 5.0 µA. The sinks now have a mirror of their own, fed by a unit from `pg` into a 4 µm-long diode (`nb`).

### 6.3 Ramp current followed temperature and supply

The first core (W/L 10, K 4) ran in moderate inversion. Its current fell about 1500 ppm/K, because the mobility term of a strongly inverted pair falls faster than rsil rises, and it followed rsil as R^-1.45 instead of 1/R. The locked corners pair slow passives with cold and fast with hot, where the drift cancels part of the passives, so they hid it. Over the crossings the untrimmed ramp spanned 0.63 to 1.75 of nominal, against a ladder of 0.75 to 1.29. The trim bench at ss, wcs, 2.97 V also showed 11.7% between 2.97 and 3.63 V at one code, about half from the core (the XM2 drain followed avdd through DIBL, and the PMOS mirror ran at unequal drains) and half from the DAC mirrors.

The core then became a wide pair near the bottom of moderate inversion (W/L 42, K 16, L 1 µm), where the current's temperature coefficient is close to zero and it follows R^-1.1. XM2 got a cascode biased from `nb`, and every PMOS unit became a self-cascode pair, so the core moves under 0.2% over the supply range. A deeper weak-inversion pair tracks rsil better (R^-1.04) but turns PTAT by 6% over the temperature range, and a shorter one (L 0.5 µm) follows rsil as R^-1.4, so both widen the spread more than they save. The residual spread of the untrimmed ramp is set by the passives, rsil (±14%) against cap_cmim (±10%), which alone give a ratio of 1.62. The spread over the 32 crossings was 1.714 (code 0 from 0.570 to 0.978 V in the trim runs of `make crossings`, doc/records/crossings.md).

### 6.4 Start-up of the wide pair

The 1 µm wide pair put about 2 pF on `ng`, and the kick of the first design overshot the core current eightfold and left it 155 ns from its final value, which made the wake-up 201 ns at tt. XCK (1.1 pF) was added to couple most of the operating charge onto `ng` as `en` rises, and the kick was made to pull `pg` only until the `nb` branch carries current. With the kick sensing `ng` instead, a slow avdd ramp with `en` following let XCK hold `ng` near 0.6 V with no current in the core, the kick stayed off and the core started 260 to 345 ns after avdd settled. Sensing `nb` keeps the kick on until the core conducts.

Figures in sections 6.3 and 6.4 are from `signoff sim` of the `startup`, `trim` and `wakeup` benches run by hand on the schematic during that redesign, at the corners named. The record of the crossings is doc/records/crossings.md.

### 6.5 Operating point of the channel while powered down

With the wide core in place, the channel deck's operating point failed at tt (gmin and source stepping failed, and the transient operating point stopped with a timestep too small at `trim0`), while the reference alone and the old reference in the same deck solved. The self-cascode midpoints (`p3`, `p4`, `p5`, `p10`) and the XM2 branch (`nc2`) sit between devices that are all off while `en` is low, so only leakage set them. Minimum clamps XMC6 to XMC11 now tie them to a rail while powered down, and `signoff sim signoff/corvid_ramp.toml typical --corner tt` ran again (2 LSB from code 64, 1.78 mW, with the extracted ramp).

### 6.6 Reference for the 20 µA trim DAC

The trim DAC of the ramp generator became one long NMOS mirror whose diode takes 20 µA, and the former reference (5.5 µA, 1.9% sigma) was resized for it as described in sections 1 to 5.
