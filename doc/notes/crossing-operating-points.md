# Operating points that failed at the cold crossings

## 1 Stability bench at ss, 3.63 V, -40 C

At ss with wcs and with bcs passives, 3.63 V and -40 C the stability bench printed `integrator not held, ramp_i = 0.42 V` and no margin. Its log showed gmin stepping and source stepping failing, and ngspice's transient fallback then left the servo that holds the integrator at 1.0 V where it started, because the servo's 1 F capacitor does not move in that fallback. The other 30 crossings and the locked corners converged.

Neither a `.nodeset` of `ramp_i`, the servo and the reset gate nor more gmin and source steps converged. `.option rshunt=1e12` (1 Tohm from every node to ground) did: the same deck at ss, wcs, 3.63 V, -40 C then gave 86.97 deg and at ss, bcs 80.04 deg. At the locked corners the margins with the shunts are 75.099, 81.197 and 68.170 deg against 75.099, 81.197 and 68.169 deg without (clean-clone run of 4906162). The deck now sets the option, with the reason beside it.

## 2 level_up bench at ff, wcs, 2.97 V, -40 C

At ff, wcs, 2.97 V (dvdd 1.08 V) and -40 C the level_up bench's operating point failed in the same way, and its transient fallback ran into NaN on every node, so ngspice exited with an error. More gmin and source steps, `gmin=1e-15` and a `.nodeset` of the shifter's inputs and outputs did not converge. `rshunt=1e12` did, and 1e13 and 1e14 needed the fallback again. The shunts draw 1 pA per volt from each node. With them the shifter's delays are as they were (0.792 and 1.580 ns at tt), but `static_ua` reads 2.53 nA at tt against 1.26 nA before, and 1.387 against 1.383 nA at ss, 3.63 V, -40 C (`make records-shifters`, `doc/records/level_shifters.md`). `static_ua` is the check for a DC path, which would read in uA, so the deck keeps the shunts and says so beside the option.

The figures are from `signoff sim crossings/crossings.toml stability --corner ss_wcs,ss_bcs --at vdd=3.63 --at temp=-40`, `signoff sim signoff/corvid_ramp.toml stability --corner tt,slow_cold,fast_hot` and `signoff sim signoff/corvid_ramp.toml level_up --corner tt` at commit dffc83e, and from the failing decks run by hand with each option (schematic).
