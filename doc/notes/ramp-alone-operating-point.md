# Operating point of the ramp_alone bench

## 1 Powered-down start

The bench `ramp_alone` (`benches/ramp_alone.sp`) judges the drawn and extracted `ramp_gen` on its own. It feeds the core from kit-device copies of the output branches of `bias_ref` and loads the ramp with sixteen copies of the comparator's input stage (`cmp_input`). Every run of the trim search starts with `en` low, so its operating point is the powered-down state of the core and of these stand-ins. A stand-in must hold its nodes while powered down as the block it replaces does, or the operating point depends on leakage alone.

## 2 The floating tails

At slow_cold the operating point of the first run of the search (code 7) failed by dynamic gmin, true gmin and source stepping and was taken from the transient fallback (clean-clone run of commit 95e7e41, and the same again at that commit). The other corners and the later codes converged by gmin stepping.

The input stage of `cmp_input` had no power-down clamps. Its tail sat between the tail device, which the `vbp_cmp` clamp turns off, and the input pair, whose ramp-side gate the core clamps to 0 V. Only leakage set the sixteen tails, and at -40 C their conductance is far below the gmin that the stepping removes at its last step. The DC solution puts them at 0.914 V, while the transient fallback left them at 1.138 V. The comparator itself holds the tail and both diode nodes at vss while powered down (XCT, XCN1, XCN2 in `spice/comparator.spice`).

The cause was confirmed on the run deck of the bench at slow_cold, with an operating point alone at each code. The following table lists the codes whose operating point fell back to a transient one.

| deck | codes tried | fell back |
|---|---|---|
| as committed, code 7 alone | 7 | 7 |
| as committed, every code in turn | 0 to 15 | 0, 5, 6 |
| 1 Gohm from each `cmp_input` tail to vss | 0 to 15 | none |
| 1 Gohm from `p4`, `p5`, `p10` to avdd and from `sink_ota`, `sink_cmp` to vss | 7 | 7 |
| with the clamps of section 3 | 0 to 15 | none |

The clamped deck was also tried at every code at tt and fast_hot, and no operating point fell back.

## 3 Mend

The stand-ins now carry the power-down clamps of the blocks they copy. The devices added are listed below.

| device | node | gate | copied from |
|---|---|---|---|
| XCT in `cmp_input` | tail, to vss | `en_b` | XCT of `comparator` |
| XCN1, XCN2 in `cmp_input` | n1, n2, to vss | `en_b` | XCN1, XCN2 of `comparator` |
| XKP4, XKP5, XKP10 | p4, p5, p10, to avdd | `en` | XMC7 to XMC9 of `bias_ref` |

The clamps of the reference branches were not needed for convergence, but the self-cascode midpoints otherwise sat at 1.49 V (DC) or 2.956 V (fallback) at slow_cold, where `bias_ref` holds them at avdd. Every clamp is off while `en` is high and adds only the leakage of one minimum device in the active state, as in the blocks themselves. `tests/test_ramp_decks.py` checks that every clamp of `comparator` and `bias_ref` on a node that the stand-ins share is present in the bench, and that a stand-in without them is caught.

## 4 Runs

The figures of `signoff sim signoff/ramp_gen.toml ramp_alone` before (commit 95e7e41) and after the mend (working tree of 5e027f4, which holds the same core and deck) are given below. No log of the mended bench contains "Transient op".

| corner | trim code | fs_error_pct before | fs_error_pct after | deviation_mv before | deviation_mv after | transient fallback before |
|---|---|---|---|---|---|---|
| tt | 10 | 1.1329 | 1.1330 | 0.792 | 0.800 | no |
| slow_cold | 13 | 1.2012 | 1.2017 | 0.193 | 0.204 | code 7 |
| fast_hot | 7 | 0.3826 | 0.3790 | 1.650 | 1.599 | no |

## 5 Nodes of the core left to leakage

While powered down the core itself still leaves some nodes between devices that are all off: `tail`, `fold_left` and `fold_right` of the OTA, `a_out`, `fine0_on` and `fine1_on` of the DAC's NMOS side, and `d_out` and `coarse2` of its PMOS side. The same 1 Gohm experiment on these nodes also let the stepping converge at code 7, so they add to the hazard, but they are the same in the channel, whose benches refuse a transient operating point. They are left unclamped.
