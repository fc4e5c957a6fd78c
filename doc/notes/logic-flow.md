# Logic flow

## 1 Design

The conversion logic (`rtl/corvid_logic.sv`) goes through the stock OpenROAD-flow-scripts flow of the kit, platform ihp-sg13g2 with sg13g2_stdcell, from synthesis to a routed and filled block. The command bench `logic_flow` (`flow/flow.py`) runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with `WORK_HOME` in `$SIGNOFF_DIR`, or in `build/flow/` when it is run by hand from the project root, so the flow writes nothing else under the repository. The RTL is read where it lies. The flow's own `make lvs` is not run.

After the flow, the bench times the routed netlist (`6_final.odb`) with the parasitics that the flow extracts (`6_final.spef`, the platform's OpenRCX rules) at the kit's slow and fast Liberty corners, one corner loaded at a time, with `flow/timing.tcl` in openroad. The same run measures the Gray bus at every capture register (section 4). The bench prints the figures below and fails when the flow fails, when a report, a section or a value is missing or unreadable, when a figure is not finite, when a capture register is not a kit flip-flop with an asynchronous clear or preset, or when armed opens a strobe sooner than the captures' clear bound allows for (section 3).

| figure | meaning |
|---|---|
| `route_violations` | detailed-route DRC violations after the final route plus antenna nets after the last antenna check |
| `route_drc_violations`, `route_antenna_nets`, `route_antenna_pins` | the parts of it, and the antenna pins |
| `setup_slack_slow_ns`, `hold_slack_slow_ns` | worst setup (with recovery) and hold (with removal) slack at sg13g2_stdcell_slow_1p08V_125C |
| `setup_slack_fast_ns`, `hold_slack_fast_ns` | the same at sg13g2_stdcell_fast_1p32V_m40C |
| `gray_skew_slow_ns`, `gray_skew_fast_ns`, `gray_skew_ns` | largest Gray bus spread at one capture register at each corner, and the larger of the two |
| `flow_wall_s`, `flow_cpu_s` | wall time and CPU time (user and sys, children included) of the bench |

## 2 Flow settings

The settings of `flow/config.mk` are listed below with their reasons.

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | Yosys's own reader stops at the RTL's SystemVerilog functions |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow fast, the kit's 1.08 V 125 C and 1.32 V -40 C Liberty | setup is repaired at the slow corner and hold at the fast one |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.10 ns, 0.05 ns | repair aims past zero, so that routing leaves margin |
| `OR_SEED`, `NUM_CORES` | 7, 2 | a repeatable run on two cores |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45 %, 0.60 | 35 % lost 0.03 ns of setup slack, and at 40 % detailed routing took 7.7 minutes instead of 2.3 |
| `POST_RESIZE_TCL` | `flow/gray_tree.tcl` | one buffer tree shape for every Gray bit (section 4) |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the kit's fanout limit of 8 binds clock trees too |
| `MAKE_TRACKS`, `FASTROUTE_TCL` | 0.48 um across and 0.42 um up on Metal1 to Metal5, layer adjustment 0.3 | the platform's tracks miss the cells' grid and routing takes longer |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

The die is 211 um square. Synthesis gives 603 cells of 13915 um2, 66 % of it in flip-flops, and the routed block fills 56 % of its core.

## 3 Constraints

`flow/constraint.sdc` is read by the flow and by the bench's timing. Its contents are listed below.

| item | constraint | reason |
|---|---|---|
| `clk` | 1.25 ns (800 MHz), 0.03 ns uncertainty | counter clock, with a jitter allowance |
| `cmp[i]` | one clock each, `strobe0` to `strobe15`, 1.25 ns | each comparator clocks its own capture through the AND with armed, and a second edge within a count must still be held off by `hit` |
| derate | `set_timing_derate -early 0.95 -late 1.05` | the 5% of the specification, set again by `flow/timing.tcl` |
| `rst_n` | input delay 0.25 ns (max), 0.05 ns (min) | asserted at any time but released on a clock edge, so recovery and removal are timed |
| `en` | input delay 0, no hold check | asynchronous into the two-flop synchroniser, so only the wire to the first stage is bounded |
| `eoc` | output delay 0.25 ns (max), 0 (min) | read by a clocked receiver |
| `pwr_en`, `ramp_rst` | output delay 0 | they drive level shifters that no clock samples |
| `code`, `fired` | false path | read after `eoc` rises, and settled within a period of it |
| Gray bus to the captures' D pins | max delay 1.25 ns from `clk`, clock latency ignored, no hold check | an asynchronous crossing that keeps a bound, and whose spread the Gray skew row holds |
| `preset` to the captures' clear | max delay 1.25 ns plus `armed_to_strobe` (0.25 ns), no hold check | preset falls a period before armed rises, and armed reaches a capture's clock pin later still |
| `rst_n` to the captures' clear | false path | `rst_n` clears armed too, so no strobe meets its release, and preset clears the captures before every count |
| `armed` into the strobe gates | false path | armed gates the comparator edge by design. A comparator already high captures Gray 0, which the bus holds for a period |

The allowance of 0.25 ns is checked on the routed block: the bench measures the earliest delay from armed's clock pin to any capture's clock pin and fails below it. The last run measured 0.367 ns at fast and 0.881 ns at slow.

## 4 Gray bus

### 4.1 Tree

The resizer buffers each Gray bit for its fanout of 16 on its own, so the bits reach a capture through different trees. `flow/gray_tree.tcl` runs after repair_design and rebuilds every bit to one shape: the Gray register is moved to the centre of the captures and drives an sg13g2_buf_8 there, which drives one sg13g2_buf_8 for each group of four neighbouring captures, placed at the group's centre. The groups are the same for every bit, the buffers and their nets are kept from later repair, and detailed placement legalises them.

The capture registers' preset word 8'h80 is stored as a clear of every bit, because the Gray register carries bit 7 inverted (section 5). Every bit then reaches its capture register through the same hold mux (sg13g2_mux2_1).

### 4.2 Measure

At each corner, for capture i and bit b, the late arrival of a rise and of a fall at the D pin of `capture[i].held[b]` is taken from `clk` through the Gray register `gray[b]`, its tree and the hold mux, and the path is checked to start at `gray[b]`. The late arrival of the rising strobe at the clock pin of the same register is taken from the port `cmp[i]`, through the AND with armed and the strobe tree. Both include the 5% derate. Each of the sixteen differences, data less strobe for every bit and both transitions, is the offset at which that bit's change is sampled. The spread of a capture is the largest offset less the smallest, because each code boundary is set by the one bit that changes there, rising or falling. The figure of a corner is the largest spread of the 16 captures, and `gray_skew_ns` the larger of the two corners.

## 5 Changes to the RTL

The flow needed the changes below to `rtl/corvid_logic.sv`. Every port and the sequence at the ports are unchanged.

| change | reason |
|---|---|
| one `clear = !rst_n \|\| preset` net for the captures' asynchronous load | slang accepts one asynchronous load per register |
| the settle and run-up lengths counted by an LFSR, loaded with the state that lies the length less one steps before its terminal state | a binary borrow chain and zero compare took 4 to 6 gates, where about 3 close at 800 MHz at the slow corner with the derate |
| the terminal flags, the load strobes (`start`, `runup_load`, `count_clear`), `counting` and `ahead_full` registered one step ahead | no compare or decode between two registers |
| the count kept as `count_ahead`, the count plus one, with a registered carry between its nibbles | the Gray code of the next count is one XOR from a register |
| counters that run free where no phase reads them | no hold mux in front of their registers |
| `pwr_en` and `ramp_rst` registered from the next phase | no decode on the path to the level shifters, and no glitch between phases |
| Gray bit 7 carried inverted, the captures' preset word a clear, `code` inverted back at the port | the kit has no flip-flop with a set alone, and a set built from a clear flip-flop put an o21ai instead of the mux in bit 7's path, 0.1 ns faster at slow |

The LFSR table stops at 16 bits, so the RTL stops elaboration with an error for a length of 65536 cycles or more.

The two versions were simulated side by side in Verilator against every port after every input change: 20 million random events of `clk`, `en`, `rst_n` and the comparators at the product parameters (8005 full conversions, 254 of the 256 codes seen on cell 0), and 4 million at each of eleven other pairs of `SETTLE_CYCLES` and `RUNUP_CYCLES` from (2, 1) to (1200, 32) and (4, 256), with no difference. The harness was run outside the project and is not committed. The logic dump deck (`tests/cases/logic_dump/logic_dump.sp`) under d_cosim gave the same 17 dumps from the logic built with `ngspice vlnggen` before and after, `python -m corvid_ramp.logic_bench` reported 48 checks and no failure, and `python -m corvid_ramp.logic_reset` no unknown output. Icarus compiles the new RTL.

## 6 Figures

The figures below are from `signoff sim /tmp/flow/corvid_ramp.toml logic_flow --corner tt`, a copy of `signoff/corvid_ramp.toml` with the bench and the Gray skew row added, on the uncommitted tree over commit 9e84949, on the shared machine with other jobs running.

| figure | value | limit |
|---|---|---|
| `route_violations` | 0 (DRC 0, antenna nets 0, antenna pins 0) | at most 0 |
| `setup_slack_slow_ns` | 0.1198 | at least 0 |
| `hold_slack_slow_ns` | 0.1312 | at least 0 |
| `setup_slack_fast_ns` | 0.6363 | at least 0 |
| `hold_slack_fast_ns` | 0.0584 | at least 0 |
| `gray_skew_slow_ns` | 0.0632 | |
| `gray_skew_fast_ns` | 0.0281 | |
| `gray_skew_ns` | 0.0632 | at most 0.15 |

The worst setup paths at slow end at `gray[3]`, `pwr_en` and `start` (0.12 ns), and the worst hold checks at fast are the removal of `rst_n` at `last_cycle` and `low_carry` (0.058 ns). The largest spread, at capture 9, runs from bit 4 rising to bit 1 falling. The run took 294 s of wall time and 426 s of CPU (user and sys, `/usr/bin/time` around `signoff sim`), and the bench itself printed 291.8 s and 423.1 s. Detailed routing took 136 s of it and global routing, with its timing repair, 44 s.

## 7 Capture registers

The synthesised netlist (`1_2_yosys.v`) maps the capture registers as listed below, and the bench prints the same lines.

| registers | count | cell | asynchronous pin |
|---|---|---|---|
| `capture[i].held[b]` (code bits) | 128 | sg13g2_dfrbpq_1 | clear (RESET_B), driven by `rst_n` and `preset` |
| `capture[i].hit` (fired bits) | 16 | sg13g2_dfrbpq_1 | clear (RESET_B), the same net |

## 8 Failures met

The failures below were met on the way, in the order they came.

| failure | cause | fix |
|---|---|---|
| synthesis stopped: "condition cannot be matched to any signal from the event list" | slang takes one asynchronous load per register, and the captures had `!rst_n \|\| preset` over two edges | one clear net (section 5) |
| Yosys's own reader stopped at `function automatic logic [7:0]` | unsupported SystemVerilog | `SYNTH_HDL_FRONTEND = slang` |
| setup slack -0.47 ns at slow | the sequencer's compares, carry chains and enable muxes, 4 to 6 gates between registers. ABC mapping against the slow Liberty without the NOR3 and NOR4 cells, with a setup margin, still left -0.39 ns after clock tree synthesis | the RTL changes of section 5 |
| Gray skew 0.78 ns at slow on the first routed block | the resizer's own buffer tree for every bit | the tree of section 4 |
| a window on the bus (max delay at slow, min delay at fast) padded nothing | the hold buffer was a delay cell of 0.3 to 0.6 ns at slow, more than the room under the window's upper bound | without delay cells it padded in steps of one buffer, about 0.1 ns at slow, and the spread stayed at 0.13 to 0.17 ns, so the window was dropped for the tree |
| bit 7 of every capture about 0.1 ns early | preset value 1 on a clear flip-flop, with an o21ai in its path | bit 7 carried inverted |
| tree of sg13g2_buf_4 left 0.137 ns | load differences between the bits' nets | sg13g2_buf_8 (0.104 ns), and the registers moved beside their root (0.065 ns) |
| `remove_buffers` with a list took all 242 buffers of the design | it reads one name, and removes every buffer when it finds none | one name per call, each call checked |
| the tree script failed inside the flow | the flow sources hook scripts inside a procedure, so global lookups found nothing | no global state in the script |
| preset to the captures' clear kept 0.02 ns at slow | 144 registers on the clear net against a bound of one period | the bound counts the armed-to-strobe delay, which the bench checks |
| the timing script stopped at the hit registers | the tie cells that the flow adds are named after them | only registers are searched |
| 40 % utilisation took 610 s | two violations that detailed routing cleared only after 7.7 minutes | 45 % |
