======================================
corvid-ramp design review of the plan
======================================

1 Scope
=======

The plan was reviewed twice before the circuits were drawn up, by reading and
hand calculation against the specification, the locked limits and the PDK
files. A third review ran the project's own benches on the first channel,
at the crossings of the stated range and with mismatch. Every finding below
held. The table gives the failing
case, its severity, the fix now in the design and the test or run that covers
it, with whether that test exists yet. A test marked *pending* is listed in
``signoff/pending``. Measured figures quoted in the tables are from the
``signoff run`` of commit d0806d4, on the schematic, unless a row names
another run.

2 Findings of the first review
==============================

The first review produced the nine findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With ``inp`` on the cell and ``inn`` on the ramp every comparator is
       high from settle on, so every cell reads code 0.
     - blocks code error
     - ``inp`` is the ramp and ``inn`` the cell, so ``out`` rises as the
       ramp passes the cell.
     - ``comparator_delay`` (delay of a rising ``out`` after the crossing)
       and ``typical`` (within 4 LSB of code 64). Both exist.
   * - R2
     - A linear trim ladder cannot reach the fast_hot ramp (1.312 times
       nominal) and steps too coarsely at its low end.
     - blocks trim full scale
     - Geometric 4-bit ladder in three cascoded mirror stages, one ratio per
       bit, simulated steps of 3.97 to 3.99% at the locked corners and a
       span of 1.79. The trim search compares both neighbouring codes.
     - ``trim`` prints the full scale at every code and its largest step
       (row ``trim_largest_step``). The ladder pytest reads the unit counts
       from the netlist and checks the span. Both exist. See V1.
   * - R3
     - Code 0 was placed without comparator delay, integrator lag and
       switch drop, so the 1.48 V cell can drop out of the window. A register
       preset to 8'hFF decodes to 170.
     - blocks cells converted and code error
     - ``vramp0`` is centred per corner so that a 1.0 V cell reads 127.5.
       Registers preset to 8'h80 (Gray 255) and ``fired`` is an output.
     - ``conversion`` prints both clearances (6 LSB at tt) and reruns the
       sixteen levels with the trim one code low. That rerun converts 15 of
       16 cells, because one step of the ladder (3.6%) moves the 1.48 V cell
       by 9.6 LSB. It stays open as a row in ``signoff/pending``. Gray and
       ``fired`` pytests exist. The logic bench (``logic_bench``, row
       ``logic_bench``) checks 8'h00 with ``fired`` set for a comparator high
       before the count and 8'h80 with ``fired`` low for one that never
       rises.
   * - R4
     - The 1.0 V offset run is quantised too, and its rounding is common to
       all cells, so the plan's code-error sum reached 1.75 LSB. Kicks of 16
       comparators firing at once land in every offset.
     - blocks code error
     - Two offset runs half an LSB apart, offsets taken against the channel
       mean, one line fit (gain and common intercept). Low-swing first stage
       in the comparator. The search run at the chosen trim code is the
       first offset run, the second is made with vramp0 half an LSB higher.
     - The pytest of the synthetic channel (0.95 LSB with one run, at most
       0.75 with two) exists. ``make records-kick`` (bench ``kick`` of
       ``records/records.toml``, outside CI) compares cell 0's decision alone
       and with all 16 firing (``kick_shift_lsb``) and prints the ramp dip.
       The mismatch conversion exists (``code_error_mismatch``).
   * - R5
     - Comparator tails inject their drain swing into a shared bias line and
       pull ``iramp`` by up to 8%.
     - blocks model agreement, code error
     - ``bias_ref`` drives ``vbp_cmp``, ``vbp_ota`` and ``iramp`` from
       separate branches.
     - ``ramp_linearity`` fires all 16 comparators during the ramp.
       ``make records-iramp`` runs the sixteen-level conversion with a 0 V
       probe between ``bias_ref`` and the DAC (bench ``iramp_probe``). The
       spread of ``iramp`` over the count is 0.0081% at tt and 0.0073% at
       slow_cold, against a design target of 0.1% (schematic, commit
       d87e5be). Both exist.
   * - R6
     - A follower with a 10 ns time constant leaves the ramp 4.3 mV off its
       line at 0.5 V when released 19 ns before it.
     - blocks ramp deviation
     - ``RUNUP_CYCLES`` = 32 (40 ns), ``vramp0`` near 0.41 V, integrating
       loop faster than 10 ns.
     - ``ramp_linearity`` prints the deviation at 0.5 V and the fitted start
       time constant, ``stability`` the integrating loop's bandwidth. Both
       exist.
   * - R7
     - The DAC current through the reset switch lifts the resting ramp 6 to
       12 mV above ``vramp0``.
     - blocks wake-up as defined
     - The DAC current is steered to a dummy node in reset, and wake-up is
       judged against the settled reset level.
     - ``wakeup`` at trim code 15 prints ``ramp_offset_mv`` and
       ``wake_ns``. Exists.
   * - R8
     - The powered-down budget used the PMOS off-current, which is three
       times lower than the NMOS one.
     - blocks powered-down current
     - Unstacked NMOS off width under 85 um, cut switches and clamped
       gates.
     - ``powerdown`` prints each leaf's avdd current and the sum. Exists.
   * - R9
     - With dvdd absent the cross-coupled shifters settle by mismatch and
       can enable the analog.
     - degrades margin
     - ``level_up`` sized at ss, -40 C, dvdd 1.08 V, avdd 3.63 V with twice
       the pull-down, and given a defined state without dvdd.
     - The ``level_up`` bench drives the 16-cell sample load at every
       corner, with a second shifter whose latch pull-ups are doubled, and
       prints whether that one still flips both ways. ``make
       records-shifters`` runs it at ss, -40 C, dvdd 1.08 V and avdd 3.63 V
       (2.02 ns rising, 2.58 ns falling, flips both ways with the pull-ups
       doubled) and powers the channel up with dvdd held at 0 (bench
       ``dvdd_absent``). Without dvdd, ``pwr`` stays low, and after avdd
       rises over 100 us the avdd current is 0.08 nA at tt and 46.9 nA at
       fast_hot, against 49.0 nA at fast_hot with dvdd present (schematic,
       commit 4f0c40e). Both exist. ``make crossings`` runs the bench at
       every crossing.

3 Findings of the second review
===============================

The second review added the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan allowed one clock period of Gray bus skew at the capture
       registers, which the code-error budget never counted. A bit that
       arrives 1 ns late moves its transitions by 0.8 LSB, which no offset
       calibration or gain fit removes.
     - blocks code error
     - The bit-to-bit spread at each capture register, capture-clock skew
       included, must stay under 0.15 ns (0.12 LSB), and is entered in the
       code-error budget.
     - ``logic_flow`` measures that spread on the routed netlist at the
       slow and fast Liberty corners with a 5% derate, and the row
       ``gray_skew`` holds it at 0.15 ns or less. Every Gray bit is rebuilt
       as one identical buffered tree after placement, and bit 7 travels
       inverted so the preset word is a plain clear
       (``doc/notes/logic-flow.md``).
   * - S2
     - With a short ``en`` pulse the old sequencer held ``eoc`` for one clock
       only, so a slower receiver could miss it.
     - degrades use
     - ``eoc`` rises at the end of the count and stays high through idle
       until the next accepted rising edge of ``en``.
     - The logic bench drives a 20 ns ``en`` pulse and checks that ``eoc``
       rises at the end of the count, stays high through 2.5 us of idle and
       falls only when the next ``en`` is accepted (row ``logic_bench``). It
       replaced the run-length figure that ``typical`` printed.

4 Findings of the third review
==============================

The third review ran the project's own benches at the crossings of the
stated range and with device mismatch. Its five findings are below; the
rows of section 5 give the measurement faults of V2 and V4 one by one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The ramp current fell about 1500 ppm/K and followed rsil as
       R^-1.45, and the supply moved the slope by 11.7%. At ff, bcs, -40 C,
       3.63 V the untrimmed ramp was 1.75 times nominal and at ss, wcs,
       125 C, 2.97 V 0.63 times, against a ladder of 0.748 to 1.29.
     - blocks trim full scale over the stated range
     - A wide reference pair near weak inversion (zero temperature
       coefficient, R^-1.1) with cascodes, a charge kick for its start-up,
       and a DAC of three cascoded stages with one ratio per bit. With the
       trim decks at the channel's vramp0 (B14) the untrimmed code-0 full
       scale spans 0.574 to 0.984 V over the 32 crossings (trim runs of
       ``make crossings``, commit 3e1f03f), every trim error is at most
       1.88%, and codes 1 to 14 reach all but two crossings: ff, bcs and
       fs, bcs at 3.63 V and -40 C take code 0, which leaves no spare code
       there (``doc/notes/trim-reach-slack.md``). The channel converts all
       sixteen levels at those two crossings (0.450 and 0.493 LSB).
     - ``make crossings`` (doc/records/crossings.md), the trim rows at both
       temperature ends of every locked corner (``trim_full_scale`` at the
       corner's own temperature, ``trim_full_scale_hot_end`` and
       ``trim_full_scale_cold_end`` at the other) and
       ``trim_largest_step``.
       Notes: doc/notes/bias_ref.md sections 3 and 4, doc/notes/ramp_gen.md
       sections 4 and 5.
   * - V2
     - The trim search ran in another deck than the conversion, so a
       mismatch sample saw other draws of ``ramp_gen``, and seed 2's
       operating point failed.
     - blocks code error with mismatch
     - B9 and B10 below.
     - ``conversion --samples 3`` (row ``code_error_mismatch``) and
       ``make mismatch``.
   * - V3
     - The trim rows were judged on a stand-in load, and ``ramp_linearity``
       ran at 0.41 V instead of the centred ``vramp0``.
     - understates trim error and start lag
     - ``trim`` is a command bench that sweeps the codes on the stand-in
       load and runs the chosen code with the ramp's sixteen comparators
       and held cells (``benches/trim_load.sp``), whose ramp gives the
       figure. It prints the stand-in's difference (within 0.06% over the
       crossings at commit 3e1f03f). ``ramp_linearity`` runs at its corner's centred
       ``vramp0`` and prints the deviation at 0.5 V and the start time
       constant.
     - ``trim`` and ``ramp_linearity`` at every corner. Exist.
   * - V4
     - Non-finite values, unchecked ``fired`` bits, a code error from a run
       with an unconverted cell, a default dvdd and untested measurement
       helpers could all give passing figures.
     - voids figures
     - B1 to B8 below.
     - The pytest cases named there.
   * - V5
     - No bench drove a storage cell from its real ``level_up``.
     - degrades code error
     - B11 below. None needed in the circuit.
     - ``storage`` and row ``held_step_residual``.

5 Faults found with the benches
===============================

Running the project's own benches brought out the faults below, in the
measurement code and in one circuit. Each row names the test or run that now
covers it. The figures of B9 and B10 are from ``signoff sim
signoff/corvid_ramp.toml conversion --corner tt --samples 2`` at commit
8273ff5 and from the operating-point runs described in
``doc/notes/mismatch-operating-point.md``, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A ``nan`` in simulator output passed ``read_wrdata`` and became a
       figure. A NaN slope passed the positive-slope check, and
       ``settle_time`` counted NaN samples as settled.
     - voids any figure
     - The wrdata reader, the ramp fit, ``deviation_at``, ``settle_time``
       and ``start_lag`` refuse values that are not finite.
     - ``test_nan_in_wrdata_fails``, ``test_nan_ramp_gives_no_slope``,
       ``test_nan_is_never_settled``, ``test_nan_ramp_has_no_start_lag``.
   * - B2
     - A failed measure in the ramp sweep left ``fs_code`` at 0, which would
       give a trim reach of 100%.
     - voids trim figures
     - The trim search of the command benches starts with no code and no
       full scale, ranks only codes whose ramp reached 1.5 V, and refuses
       a setting without a finite full scale.
     - ``test_code_that_misses_the_top_is_never_best``,
       ``test_setting_refuses_a_code_without_full_scale``.
   * - B3
     - The offset runs never checked ``fired``, so a cell that never fired
       gave an offset from its preset code 255.
     - voids code error
     - Every offset run is refused unless all sixteen cells converted.
     - ``test_offset_run_refuses_an_unfired_cell``,
       ``test_offset_run_refuses_a_cell_at_an_end``.
   * - B4
     - A code error was printed from a sixteen-level run in which a cell did
       not convert.
     - voids code error
     - ``code_error_lsb`` is printed only when all sixteen cells converted.
       Otherwise the bench names the cells and exits with 1.
     - ``test_code_error_needs_every_cell_converted``.
   * - B5
     - The kick check took 1.2 V as dvdd when ``SIGNOFF_DVDD`` was unset.
     - wrong threshold at other corners
     - The corner's dvdd and vdd are required.
     - ``test_corner_without_dvdd_fails``.
   * - B6
     - ``make typical VIN=1.5`` took 256 as the ideal code.
     - wrong figure at the top
     - The ideal code is limited to 0 to 255.
     - ``test_ideal_code_stays_inside_eight_bits``.
   * - B7
     - The supply mean, the centring step, the ramp dip and the log parser
       had no known-answer test, and the crossing tests passed on errors
       other than the one each meant.
     - hides faults
     - Known-answer tests with unequal values and both signs. Every crossing
       test matches the message it means.
     - ``test_channel.py``, ``test_conversion.py``, ``test_crossing.py``.
   * - B8
     - The ladder test checked a typed copy of the DAC unit counts, so a
       change of the netlist went unseen.
     - hides faults
     - The ladder is read from the DAC devices of ``spice/ramp_gen.spice``
       (fingers times copies, one finger size a mirror).
     - ``test_ladder.py``, including ``test_netlist_change_moves_the_ratios``.
   * - B9
     - The trim search ran the ramp alone in another deck, so with mismatch
       it saw other draws of ``ramp_gen``. At seed 1 it chose code 6 for
       0.988 V while the channel's ramp was 3.6% slow, centring moved
       ``vramp0`` to 0.474 V and 15 of 16 cells converted.
     - blocks code error with mismatch
     - The search runs the channel deck with every cell at 1.0 V and only
       ``.param`` values changed. It fits the ramp over 0.5 to 1.5 V, runs
       code 8, the predicted code and its neighbours, and centres
       ``vramp0`` from the run at the chosen code.
     - ``conversion --samples 3`` at tt (row ``code_error_mismatch``) and
       ``make mismatch``.
   * - B10
     - With mismatch the channel's operating point fell back to a transient
       one at 6 of 10 seeds (at seed 2 with a singular matrix at
       ``xramp.comp``), and the runner let the fallback pass.
     - blocks code error with mismatch
     - Clamps XKP5 and XKP6 tie the OTA nodes ``top_left`` and
       ``top_right`` to avdd while powered down. The runner refuses a
       transient operating point.
     - ``test_fallback_of_a_failed_operating_point_voids_a_run``,
       ``conversion --samples 3`` and ``make mismatch``. The seed table is
       in ``doc/notes/mismatch-operating-point.md``.
   * - B11
     - The charge dummies of the storage cell assume that ``smp`` falls as
       ``smp_b`` rises, but ``level_up`` releases ``smp_b`` 0.8 to 0.9 ns
       before ``smp`` falls. A share of the switch charge that depends on
       the level would bend the held step, and the channel fit cannot
       remove a bend.
     - degrades code error
     - None needed. Driven by the real shifter with its 16-cell load, the
       held step runs from -2.0 mV at 0.5 V to -0.46 mV at 1.5 V at tt and
       departs from its straight line by 0.018 LSB at most (slow_cold).
     - ``storage`` prints the step at eleven levels from 0.5 to 1.5 V and
       its largest residual from a line, held under 0.1 LSB at every corner
       by the row ``held_step_residual``. ``make records-storage`` keeps
       the table (schematic, commit 5766658). Exists.
   * - B12
     - At ss, 3.63 V, -40 C (wcs and bcs passives) the stability deck's
       operating point failed, and the transient fallback left the servo
       that holds the integrator where it started: no margin was printed.
       At ff, wcs, 2.97 V, -40 C the level_up deck's operating point ran
       into NaN and ngspice exited with an error.
     - voids the margin and the shifter figures at those crossings
     - Both decks set ``rshunt=1e12`` (1 Tohm from every node to ground),
       which lets gmin and source stepping converge. The margins at the
       locked corners move by under 0.01 deg; the shifter's leakage
       figure ``static_ua`` reads about 1.3 nA more at tt.
     - ``make crossings``; ``doc/notes/crossing-operating-points.md``.
   * - B13
     - The noise deck named the DAC's and the reference's devices one by
       one. The redesign and the extracted ramp, whose transistors are
       numbered, removed the names, and ``code_noise_stretch`` went
       unmeasured.
     - voids the code-noise estimate
     - ``noise`` is a command bench that lists the DAC's transistors by
       their nets in the netlist signoff gives and every device of
       ``bias_ref``, and the deck checks that ngspice found each.
     - ``noise`` at every corner; ``doc/notes/noise-bench-devices.md``.
   * - B14
     - The trim decks held vramp0 at 0.41 V while the channel runs centred
       at 0.444 to 0.455 V. The full scale rises 0.15% for 10 mV of vramp0
       through the output resistance of the DAC's last stage, so the trim
       bench read it 0.3 to 0.5% below the channel's own search at the
       same code, and chose code 15 instead of 14 at slow_cold.
     - biases trim_full_scale and the spare codes
     - The trim decks and the channel's trim search run at vramp0 = 0.45 V.
     - ``trim`` at every corner and ``make crossings``;
       ``doc/notes/trim-vramp0.md``.
   * - B15
     - Under a mismatch seed the trim bench took its code and error from
       real-load decks, which draw their devices in another order than the
       sweep, so the printed code and error were not those of one die
       (sample 2 of ``trim --corner tt --samples 5`` at commit a431ad7:
       1.045 V at code 9 on the sweep, 0.998 V on the real load).
       Its own sweeps showed every sample with a step above 4% (4.06 to
       4.69% at tt), and at the two extreme crossings two of the five dice
       outside the reach of trim_full_scale (+2.81% at code 0, -4.51% at
       code 15).
     - misleads trim figures under mismatch; trim full scale over the
       stated range with mismatch is missed
     - A mismatch sample prints its sweep alone: every code, the largest
       step, the nearest code and its error on the stand-in load. The
       ladder's limits are open in ``signoff/pending``; no ladder of 16
       codes holds them against the kit's passive spread and mismatch.
     - ``tests/test_trim.py``; ``doc/notes/trim-ladder-limits.md``.

6 Findings of the review of the bench guards
============================================

The fourth review fed the project's benches and readers inputs that no
design should pass (traces of a channel that never woke, cells that never
fired, edges outside a measure's window) and read the records against the
limits. Its eight findings are below. Every bench and reader was then read
once for the same kind of hole; what was found is listed in
``doc/notes/bench-code-faults.md``, section 8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W5
     - Fed traces with pwr and rst high at 25 ns, the ramp flat at 0 V and
       vbp_cmp flat at avdd, the wake-up reader printed wake_ns = 0.00 and
       exited 0: the controls were compared with half their own maximum,
       and the ramp's offset from vramp0 (-410 mV) was printed, not judged.
     - passes a channel that never woke
     - pwr must rise through 0.5 x avdd after en and be low before it (rst
       is held high while idle); the ramp must end within 20 mV of vramp0;
       vbp_cmp must leave avdd by 0.5 V; a signal already settled before en
       is refused.
     - ``tests/test_wakeup.py`` (the dead channel, controls stuck low or at
       their own half, the ramp 25 mV off, vbp_cmp left at avdd).
   * - W6
     - The typical bench printed no fired bit. An unfired cell reads 255 and
       passed the 4 LSB code-error row from VIN = 1.481 V; a comparator high
       when armed reads 0 and passed up to 0.5156 V. At 1.5 V it printed
       typical_conversion = 0 LSB with no cell converted.
     - passes a dead comparator near either end
     - Every fired bit is printed. An unfired cell below ideal code 255, a
       cell read as 0 above ideal 0 and an unfired cell off the preset word
       are refused and named; an input beyond either end is reported as
       over range, and with no cell converted no code error is given.
     - ``tests/test_typical.py``; ``make typical`` at 0.5, 1.0 and 1.5 V
       (runs listed in section 6.1).
   * - W7
     - ``benches/comparator_offset.sp`` took ``rise=1`` of the output, so a
       rise at power-up while the ramp was flat would read as a trip, and a
       sample of such trips would collapse the offset sigma.
     - can pass offset_sigma on a fault
     - The trip is taken only between the ramp's start and end; a sample
       whose output is high before the ramp starts, or rises only before
       it, is refused. ``comparator_delay`` takes the same window.
     - ``tests/test_deck_guards.py`` with the stand-in comparators of
       ``tests/cases/offset/``.
   * - W8
     - The crossings record judged neither trim_largest_step nor trim_reach:
       it showed largest steps of 4.003 to 4.054% at ff_wcs, sf_wcs and
       fs_wcs, -40 C, with "rows missed: none".
     - hides a missed row over the stated range
     - The record judges every row of each bench it runs against the limits
       in ``signoff/``, and a run folder is used again only at the same
       commit of the circuits, benches and their Python.
     - ``tests/test_crossed_corners.py``; the rerun record (section 6.2).
   * - W9
     - trim_reach and trim_largest_step came from the schematic ramp while
       every other row ran on the extraction, and the bench named neither;
       standin_difference_pct mixed the two differences.
     - figures of another netlist than stated
     - The sweep runs on the netlist that signoff gives (the extraction in
       ``signoff run``) and prints which. At tt on the extraction: largest
       step 3.966%, reach 26.68%, stand-in difference -0.008%.
     - ``tests/test_trim.py``; ``signoff sim signoff/corvid_ramp.toml trim
       --corner tt`` at commit c7a28cd.
   * - W10
     - The middle-code test asserted a constant; ``make mismatch`` stamped
       its commit without a dirty flag; the mismatch record predated the
       present trim search.
     - record of another design
     - The test finds the code whose ladder reaches furthest both ways in
       the netlist; the stamp is ``git describe --always --dirty``; the
       record was run again (section 6.2).
     - ``test_middle_code_is_the_centre_of_the_netlist_ladder``;
       ``doc/records/mismatch.md``.
   * - W11
     - The active power was taken with every cell at 0.75 V (1.78 mW); at
       1.5 V, where no comparator decides, it was 1.23 mW, so the power
       depends on where the cells lie.
     - figure at a kind input
     - The typical bench runs a second conversion with every cell at
       0.52 V, where every comparator decides in the first clocks, and
       active_power_mw is the larger of the two: 1.8811 mW at tt, against
       1.7767 mW at 0.75 V (clean-clone run of 62da496, extracted ramp). A comparator draws 11.1 uA before its decision
       and 24.0 uA after (XMPA 11.3 uA, XML 1.5 uA).
     - ``tests/test_typical.py``;
       ``doc/notes/comparator-current-after-decision.md``.
   * - W12
     - In the clean-clone run of 9e84949 the operating point of
       ``ramp_alone`` at slow_cold converged only by the transient fallback.
     - a node of the bench left to leakage
     - The sixteen comparator input stand-ins had no power-down clamps, so
       their tails floated while en was low. The stand-ins now carry the
       clamps of the blocks they copy; no run of the bench falls back.
     - ``tests/test_ramp_decks.py``;
       ``doc/notes/ramp-alone-operating-point.md``.

6.1 Typical runs at the ends of the range
-----------------------------------------

``make typical`` (``signoff sim signoff/corvid_ramp.toml typical --corner
tt``, circuits and benches of commit c7a28cd, extracted ramp) at three
inputs gave the lines below. The row typical_conversion is judged only at
the 0.75 V of ``signoff run``; at 0.5 and 1.5 V signoff lists it as not
measured, because no code error is printed.

.. list-table::
   :header-rows: 1
   :widths: 10 10 15 40 25

   * - VIN (V)
     - ideal code
     - cells fired
     - what the bench says
     - active_power_mw (typical, worst)
   * - 0.5
     - 0
     - 16
     - ``over_range: low, every cell reads 0``; no code error is given
     - 1.8811 (1.8635, 1.8811)
   * - 1.0
     - 128
     - 16
     - ``cells_converted = 16``, ``code_error_lsb = 1.000``
     - 1.8811 (1.5996, 1.8811)
   * - 1.5
     - 255
     - 0
     - ``over_range: high, every cell reads 255``; no code error is given
     - 1.8811 (1.2349, 1.8811)

In each run the second conversion, every cell at 0.52 V, read code 4 in all
sixteen cells with every cell fired.

6.2 Records run again
---------------------

``make crossings`` at commit 4a55433 (``doc/records/crossings.md``,
schematic) judged every row of the benches it runs. trim_largest_step is
missed at six of the sixteen sims: 4.054, 4.035, 4.022, 4.011 and 4.003% at
ff, wcs, sf, wcs and fs, wcs, all at -40 C (the step of bit 3, code 7 to 8),
and 4.001% at ss, bcs, 2.97 V, 125 C (code 13 to 14). trim_spare_code is
missed at ff, bcs and fs, bcs, 3.63 V, -40 C, where code 0 is chosen (1.64%
and 1.88% from 1 V). trim_reach is met everywhere (26.43% at the least), and
so are trim_full_scale (1.88% at the most), the start-up, stability, delay
spread and held-step rows; the channel converts all sixteen levels at the
two crossings with the largest untrimmed error (0.450 and 0.493 LSB), where
cells_converted_trim_low is not measured because code 0 has no code below
it. The misses stand in ``signoff/pending`` (trim_step_crossings,
trim_spare_code_crossings).

``make mismatch`` at commit 4a55433 (``doc/records/mismatch.md``, ramp_gen
extracted) converted all sixteen levels at each of ten seeds at tt, with
code errors of 0.406 to 0.850 LSB, low-end clearances of 3 to 6 LSB and
high-end clearances of 2 to 6 LSB.

7 Findings of the review of the trim with mismatch
==================================================

The fifth review ran the trim bench with device mismatch at the extreme
crossings and the ramp core at the lowest start level that the centring
gives. It found that the slope trim could not hold with mismatch, and the
reference and the trim DAC were redesigned for matching
(``doc/notes/trim-dac-matching.md``). Figures in the Fix column come from
the runs named in the Covered by column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The untrimmed slope moved with a sigma of 3.5% over five samples of
       the trim sweep at tt, and the ladder's reach left about 4% to
       mismatch at the extreme crossings. Two of five dice missed
       trim_full_scale at ff, bcs, 3.63 V, -40 C or ss, wcs, 2.97 V,
       -40 C. Each of the three DAC mirrors ran at gm/ID 17 to 22 and added
       about 2%, and the reference about 1.9%.
     - critical
     - The DAC is one NMOS mirror of 9 um devices at gm/ID 6 to 8 with a
       diode four times its output, and the reference's pair and PMOS units
       were enlarged and its current raised to 20 uA. The untrimmed sigma
       over ten samples is 0.59% at tt (extracted) and every sample at tt
       and at the four extreme crossings meets trim_full_scale.
     - ``make trim-mismatch`` (``doc/records/trim_mismatch.md``);
       ``startup --samples 10`` gives iramp's sigma (0.43%).
   * - W2
     - Every one of five dice had a trim step above 4% (4.06 to 4.69% at
       tt): the step from code 7 to 8 switched all four bits, whose units
       were 4 to 17 um2 in weak inversion.
     - high
     - Each code takes one segment out of the diode through a chain of
       link switches, so no code switches more than one segment, and the
       nominal step is 3.8%. The largest step over ten samples is 3.859 to
       3.949% at tt.
     - ``make trim-mismatch``; ``trim_largest_step`` with the planted
       segment fault (XD8 twice its width).
   * - W3
     - Mismatch seed 7 kept 2 LSB at the low end at tt, and a trim residual
       of -2% moves each end out by about 2.5 codes, so a die could read
       8'h00 for the 0.52 V cell at slow_cold or fast_hot, where no seed
       had been run.
     - high
     - The untrimmed sigma is now a sixth of what it was, so the chosen
       code's residual is set by the step. ``make mismatch`` runs ten
       seeds at tt and the same first five at slow_cold and fast_hot. At
       commit f4704b0 (extracted ramp) every seed converted all sixteen
       levels with at least 2 LSB of clearance at each end, and code errors
       of 0.41 to 0.82 LSB.
     - ``make mismatch`` (``doc/records/mismatch.md``).
   * - W4
     - The trim search ran at vramp0 = 0.45 V and the centring then moved
       vramp0 to 0.43 to 0.46 V; the DAC's last stage, with no cascode,
       moved the full scale 0.15% per 10 mV.
     - medium
     - The DAC's output device is 9 um long; the conversion bench prints
       the full scale at the centred vramp0 and its difference from the
       search, -0.027% at tt for a move of 5.8 mV (extracted).
     - ``conversion`` (full_scale_centred_v);
       ``tests/test_conversion.py``.
   * - W13
     - ramp_alone at fast_hot gave 1.65 mV on the extracted core from a
       start of 0.41 V against 0.034 mV on the schematic: inv stepped
       15 mV at the release and settled in about 40 ns.
     - medium
     - The step is the Miller OTA's input error at the ramp's slope (Cc
       at 3.1 mV/ns needs about 15 mV across the pair) plus the charge of
       XSR and dac_out, and settles in about 20 ns on the re-drawn core.
       ramp_alone runs the chosen code from 0.45 V and from 0.40 V and
       judges the worse: 0.292, 0.605 and 0.066 mV from 0.45 V and 0.024,
       0.064 and 0.023 mV from 0.40 V at tt, slow_cold and fast_hot
       (``make layout``, extracted).
     - ``ramp_alone``; ``doc/notes/ramp-release-step.md``.
   * - W14
     - Datasheet and README described the circuit before f4704b0 (1.88
       against 2.18 mW), labelled trim end rows as holding the code, and
       omitted supplies before en.
     - medium
     - Regenerated from the clean-clone run of 831e896; rows relabelled;
       conditions stated.
     - ``make datasheet``.

7.1 Records run again
---------------------

``make crossings`` at commit f4704b0 (``doc/records/crossings.md``,
schematic) met every row of the benches it runs but trim_spare_code: the
largest trim step is 3.882% at the most and trim_full_scale 1.82%, and code
0 is chosen at the eight bcs crossings at -40 C and code 15 at five wcs
crossings at 125 C. The code-0 full scale spans 0.5827 to 0.9888 V, a ratio
of 1.697 against 1.714 before. Between -40 and 125 C the full scale of one
crossing moves by up to 2.6% (ss, bcs, 2.97 V) against 2.5% before, and at
the wcs crossings by 0.7% against 0.1%. iramp starts within 139 ns at every
crossing.

``make trim-mismatch`` at commit f4704b0 (``doc/records/trim_mismatch.md``)
ran ten samples at tt (extracted) and at the four extreme crossings
(schematic). Every one of the fifty samples met trim_full_scale (1.84% at the
most) with its largest step at 3.949% or less. The untrimmed full scale lies
from -22.32% to +34.64% of 1 V, with a sigma of 0.59% at tt and 0.60 to
0.85% at the crossings.
