Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and read only the requirements and the plan. They worked concrete cases by
hand, recomputed the budgets, and reported the faults that they could show.
The plan was fixed for each finding, and a second reading of the plan added
the two bench cases at the end of the table. Each row names the case, its
severity, the fix, the test or run that covers it, and its result as run now.

Results come from the schematic (every cell is transistors, with estimated
wire loads), through ``signoff sim`` at the named corner or from the whole run
that the README's results table names (commit adf7422, "whole run" below).
Runs marked "make review" are design review runs outside CI, recorded here.
Review runs that were made before the comparator and trim bias revision
(continuous tail, current-sensing start-up) say so, and have not been
repeated since unless a figure names a later run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 18 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result as run now
   * - R1
     - Trim currents that copy the PTAT tail make the injected part PTAT, so a
       die with -4 mV of offset drifts 6.2 mV at 125 C after trim.
     - serious
     - The tail stays on the constant-gm PTAT current, and the slices take a
       temperature-flat current (a PTAT copy plus Vgs/R on the same resistor
       type), with 255 Iu set to about 0.9 Itail at -40 C.
     - trimmed_drift row; ``make review`` trim_curve at -40, 27 and 125 C, which
       prints the injected part against its 27 C value; ``make drift-mismatch``.
     - trimmed_drift is met without mismatch (clean-clone run). The
       injected part is not flat: against 27 C it is 1.19 at -40 C and 0.94
       to 0.95 at 125 C at codes 64 and 192 (trim_curve, tt, schematic, LVT
       cascode stack). ``make drift-mismatch`` on 10 dies at the four
       extremes of temperature and supply: nine dies within 6.0 mV, one at
       9.75 mV at -40 C and 1.62 V (Figures over mismatch).
   * - R2
     - Slice drain capacitance on the integrating nodes reverses the trim at
       high codes.
     - serious
     - Slices reach the drains through one cascode on each side, so both
       drains carry the same capacitance at every code.
     - ``make review``: trim_curve at codes 0, 64, 127, 128, 192 and 255, and
       decision_time at ss_cold at codes 0, 128 and 255.
     - Met. The curve is monotonic with the right sign at -40, 27 and 125 C.
       At 27 C the ends are +83.7/+84.7 mV and -83.1/-83.9 mV from mid-code,
       13 to 15 % above the formula with n = 1.4, 255 Iu = 0.70 Itail and
       alpha = 0.852 (73.7 mV). Decision time with 5 mV overdrive at ss_cold is
       2.64 ns at worst, against 30 ns.
   * - R3
     - The tail node floats up in reset and gives the slices a head start, so
       the trim sets the threshold instead of the pair's gm.
     - serious
     - The tail node is held at a replica's level through reset. The slices
       run continuously with the cascodes holding their summing nodes.
     - ``make review``: trim_curve against the formula, and duty (mid-code
       thresholds at 40 % and 60 % clock duty).
     - Duty: met, 0.03 mV against 0.2 mV (tt). Formula: missed, the curve is
       27 % steeper than the formula at codes 64 and 192 (tt, 27 C). The
       clock switch sits above the tail source, so the tail node shares its
       charge with the discharged source drain at the edge and the pair draws
       a burst that the slices do not share (doc/attempts on the trimmed
       drift).
   * - R4
     - Standard-Vt mid-rail gates are off at ss_cold with a +200 mV shift.
     - serious
     - Top reset and mux gates are LVT devices on both sides.
     - common_mode row at every corner; the bench prints the bus-minus-top
       difference just ahead of the CLKC edge.
     - Met: the buses sit within 0.013 mV of the tops at tt, 0.011 mV at
       ss_cold and 0.008 mV at ff_hot ahead of the edge (whole run), and the
       common_mode row is met at every corner.
   * - R5
     - Reset gates sized for the bus alone leave 5 % of the previous symbol.
     - serious
     - Top reset gates sized for Cs plus the buses within the reset window.
     - ``make review``: previous_symbol at ss_cold, threshold after a -30 mV
       and after a +30 mV symbol.
     - Met for both comparators: 0.03 and 0.02 mV against 0.2 mV
       (previous_symbol, ss_cold, schematic, with the top reset at W 2 and
       the LVT cascode stack). The first circuit gave 2.69 mV. See R26 for
       the cause that was removed.
   * - R6
     - INVALID misses a comparator that never decides.
     - serious
     - DEC, the NAND of the raw comparator outputs, is registered with the
       latches, and INVALID is also set when either DEC is low.
     - startup bench with the encoder in Icarus, reset released part way up
       the 1 us ramp; encoder test with both outputs held high.
     - Met at tt: no valid trit before the bias reached half its current
       (first valid trit 2.2 us into the 1 us ramp, bias half way at 1.6 us).
       The encoder test passes.
   * - R7
     - A single inverter before the NAND latch makes every reset phase a
       forbidden state.
     - serious
     - The NAND latch is driven directly by the comparator outputs; the
       encoder registers on the falling CLK edge and CLKC falls at least 3 ns
       later.
     - pattern bench: both latches read on the falling edge and on the next
       rising edge over 20 periods, and INVALID over the 100 symbols.
     - Met at every corner in the whole run: no disagreement between the
       two edges over 20 periods, no INVALID sample over the 100 symbols, and
       no trit error.
   * - R8
     - A supply-step bench that writes LINEP = VDD + d/2 turns the step into
       signal.
     - serious
     - Lines come from VSS-referred sources, and the step is on the VDD pin
       alone, landing 2.5, 10 and 20 ns into the comparison.
     - supply_step row; ``make review`` supply_step_tied, with LINEP tied to
       the VDD pin, to show the hazard.
     - The row is met at tt (0.47 mV) and ff_hot (0.52 mV) and missed
       at ss_cold (7.52 mV) in the whole run. The bench's step falls back at
       every falling clock edge, and at ss_cold that return edge lands in the
       next network's preparation: a waveform of one slot showed 6.5 mV on the
       buses instead of 13.2 mV for 15 mV at the lines. The ss_cold figure
       therefore mixes the return edge with the landing the row asks for. With LINEP tied to the VDD pin
       and the step landing after the tops are released, the thresholds moved
       by 99.9 and 99.0 mV (``make review`` supply_step_tied, tt), which is
       the hazard.
   * - R9
     - Search rounding and unit matching eat the step budget.
     - moderate
     - A last search step keeps the nearer of the found code and the next by
       their vote fractions; unit current sigma at most 3 %.
     - trim_logic bench around the model.
     - Not runnable yet: the model and the trim search logic are not built.
       The benches' own search has the last step (pytest). The unit slice is
       about 3.3 um2, an estimated 5 to 6 % sigma, above the 3 % budget.
   * - R10
     - CI time leaves out the fault phase.
     - moderate
     - Faults are aimed at short rows, and the measured time of a whole run is
       recorded.
     - README, measured times.
     - Recorded in the README. The fault now reruns the 10 s start-up
       bench, 8 minutes of the whole run's wall time including its own
       build.
   * - R11
     - The common-mode budget had no margin.
     - moderate
     - alpha_p - alpha_n below 0.5 % through equal top-node parasitics.
     - common_mode row; the bench prints alpha on each side.
     - Met: alpha_p - alpha_n is 0.10 % at tt, -0.07 % at ss_cold and
       -0.25 % at ff_hot, and common_mode_shift is met at every corner
       (whole run).
   * - Bench case 1
     - At mid-code a symmetric circuit shows no shift, so the common-mode and
       supply-step benches can pass while a die trimmed 28.5 mV away moves.
     - serious
     - Both benches trim by successive approximation to +-28.5 mV, the
       trim of a die 3 sigma off target.
     - common_mode and supply_step rows.
     - In the whole run of commit d6425a8 both benches ran at +-15 mV and at
       +-28.5 mV, and the +-28.5 mV trim moved more in all six runs (at
       ss_cold common mode 1.31 and 2.48 mV, the supply step 5.34 and
       6.38 mV), so the benches now run at +-28.5 mV alone to stay within
       the run-time budget. The common-mode row is met at every corner and
       the supply-step row is open at ss_cold.
   * - Bench case 2
     - A bias that never starts sits at a constant leakage, which is within
       5 % of its own final value, so the start-up bench passes it.
     - serious
     - A second bias at full supply, started by a nodeset, is the conducting
       reference. A current that ends more than 10 % away from it has not
       reached its level and counts as never settled.
     - startup row and its fault.
     - The reference now also bounds the final value: a current that ends
       more than 10 % away from it counts as never settled. The planted
       fault draws the start-up injector's gate on the inverted start-up
       node. With the patch applied to a copy, the bias never reaches its
       level in any window at any corner, so bias_startup has no value and
       fails (``signoff sim`` at tt, ss_cold and ff_hot on the patched
       netlist), and the fault phase of the whole run counted it as caught.
   * - R13
     - The start-up node is held by a MIM capacitor with no discharge path,
       so it keeps its charge through a 17 us power-down at ss_cold and the
       bias restarts 10.36 us after the ramp.
     - serious
     - The start-up senses the core's current (a copy of VBN pulls the
       start-up node down against a weak pull-up) and injects into the
       mirror gate while that current is absent. The node holds no charge
       of its own, and a small capacitor to VDD only lifts it with a
       rising supply.
     - startup row: ramps of 1 us, 1 us after a 3 us power-down, and 100 us,
       on trim_bias with both comparators as its load.
     - Met: 2.63 us at tt, 3.09 us at ss_cold, 2.11 us at ff_hot
       (``signoff sim``, schematic). The restart after the power-down takes
       no longer than the first start.
   * - R17, R25
     - The Vgs/R loop has no stability shown, and with little current in
       its resistor its margin falls to 13 to 18 degrees.
     - serious
     - The loop is compensated by a MIM of about 100 fF on the Vgs device's
       drain, with no capacitor on the resistor node. A metal link at the
       follower's gate lets the stability bench open the loop.
     - stability row: loop gain broken at the follower's gate by a large
       inductor and capacitor, both comparators as load.
     - Met: 82.1 degrees at tt, 83.7 at ss_cold, 79.3 at ff_hot, unity gain
       at 1.3 to 1.8 MHz (``signoff sim``, schematic).
   * - R20, R27
     - VBT carries the slice gates and settles slowly, and INVALID clears at
       a 0.91 V supply before the bias has started.
     - serious
     - VBT and VBC each get a start-up drive, a PMOS that a current detector
       turns on while its branch carries less than half of its share.
       READY rises 3 to 6 us after the core current is present, both
       detectors are satisfied and a supply detector in the bias reads the
       supply above its trip point, and the encoder holds INVALID while
       READY is low.
     - startup row on the slice current behind a cascode on VBC, and its
       ready_before_settled count; power_up bench, trits registered valid
       before the slice current settles.
     - bias_startup is met (above). READY rises after the currents have
       settled after every ramp at every corner (ready_before_settled 0 at
       tt, ss_cold and ff_hot, clean-clone run of commit a3f7b2f,
       schematic). On the 100 us ramp it rises at 1.60 V at tt, 1.57 V at
       ff_hot and 1.65 us after the ramp at ss_cold, and after the 1 us ramp
       within 6.5 us at tt and ff_hot and later than 9.9 us at ss_cold
       (listed as pending).
       The power_up bench (2 us ramp, clock from the start, no reset pulse,
       codes 144 and 97 on the ramping supply) registers no valid trit in
       its 5 us at any corner, so no trit reads valid before the slice
       current has settled. It stops before READY rises.
   * - R12
     - The comparator decides 2.5 to 3.5 ns after the CLKC edge, inside the
       tail node's 200 mV charge-sharing dip and the comparators' kick on
       the buses, both of which follow VDD and the input common mode.
     - serious
     - The tail runs continuously through the pair, and the drain precharge
       devices carry it in reset, so no tail switch or replica remains. The
       tail current is 4.7 times lower (2.13 uA at tt), matched 2 um by
       2 um MIM capacitors load the drains, and the latch devices are LVT.
     - common_mode_shift, trimmed_drift and supply_step_shift at the three
       corners; ``make review`` edge_waveform at tt and ss_cold and
       decision_time at ss_cold.
     - Met on the extracted comparators in the clean-clone run of commit
       e03f3a6: common_mode_shift 1.50, 3.00 and 1.63 mV at tt, ss_cold and
       ff_hot, supply_step_shift 1.50, 2.63 and 0.56 mV, and trimmed_drift
       6.56 mV at worst (tt, -40 C, 1.62 V). supply_step_shift had been
       missed at ss_cold (6.38 mV), because the return of the step was
       carried into the next sample through the top reset, and the top reset
       at W 2 removed it. At the
       100th edge the tail node moves 2.4 mV (tt) and 3.3 mV (ss_cold) in
       the first 1.5 ns, and decisions come 12 to 18 ns after the edge
       (edge_waveform). Decision time with 5 mV of overdrive at ss_cold is
       16.96 ns at worst (decision_time).
   * - R14
     - Thresholds are taken within 0.5 us of the operating point, before the
       bias nodes have settled under the clock.
     - serious
     - Thresholds come from one transient with a staircase of line levels
       after four periods at the centre. The drift bench clocks for 2 us
       before its thresholds.
     - ``make review`` warmup at tt and ss_cold.
     - Met. At ss_cold, with the revised comparator, the top reset at W 2
       and the VBC stack at four times i_n, the thresholds at 0.5 us, in the
       benches' staircase and after 10 us agree within 0.03 mV (codes 154
       and 100). On the first comparator ss_cold missed by 0.5 mV for
       comparator B. The tt run (0.07 mV) was made on the first comparator
       and has not been repeated.
   * - R15
     - The slice current flows through the drain precharge devices in reset,
       so the drains start 5.7 mV apart at code 144.
     - moderate
     - Slice and tail currents five times lower and wider precharge devices.
       The net current through the precharge devices vanishes at the
       comparator's threshold.
     - trimmed_drift; ``make review`` edge_waveform, drain difference ahead
       of the edge.
     - Met: the comparator at its threshold starts with its drains 0.08 mV
       (tt) and 0.22 mV (ss_cold) apart (edge_waveform, schematic).
   * - R16
     - Power is twice the plan's budget, 44.9 uW at tt.
     - serious against the budget
     - R12's cut of tail and slice currents.
     - power row and the energy figure.
     - Met: 42.0 uW at tt (clean-clone run of commit e03f3a6, extracted
       comparators). The energy figure, a stretch row, is 2.90 to 8.02 pJ
       against 2 pJ.
   * - R18, R24
     - CI takes 309 CPU minutes and 65 minutes on 8 cores, over the 2-hour
       limit on 2 cores.
     - moderate
     - Start-up ramps on trim_bias with its loads, a separate short clocked
       power-up, one transient per threshold, offset samples without the
       encoder and trim path.
     - the README's run-time table.
     - Met. The start-up bench takes about 10 s a corner and its fault
       reruns only that, and the pattern and power_up benches replay the
       encoder after the transient. The clean-clone run of .ci/run of
       commit a3f7b2f took 16.6 minutes on 8 cores and 102 CPU minutes, and
       its longest run 3.7 minutes. The runs of commits e03f3a6 and 902d93a
       took 218 and 258 CPU minutes on the machines of their time.
   * - R19
     - The schematics are written by scripts, not drawn.
     - moderate
     - Drawn xschem schematics with the kit's standard cells in the phase
       generator.
     - reading the schematics; every bench on the drawn cells.
     - Open. Four cells are still written by the generators in xschem/gen.
       The phase generator's divider stays in the project's own
       transistors, because the kit's flop and latches lost their state at
       the whole-circuit time steps (R43).
   * - R21
     - Slice nodes that do not refill in reset make the injection follow
       temperature.
     - serious
     - Units of W 0.42 and L 7.9 with a unit current of 5.5 nA at tt.
     - trimmed_drift; a slice refill run at ff_hot.
     - Met: the refill time constant is about 3.4 ns at ff_hot, code 255,
       against 4.9 ns (a 400 ns run of the comparator, schematic).
   * - R22
     - A tail steered away in reset leaves the pair's source floating at a
       level that follows the shift.
     - serious
     - The continuous tail of R12.
     - common_mode_shift at the +-28.5 mV trim.
     - Met: 3.00 mV at the +-28.5 mV trim at ss_cold, 1.50 mV at tt and
       1.63 mV at ff_hot (clean-clone run of commit e03f3a6, extracted
       comparators), with no margin at ss_cold.
   * - R23
     - The flat quantity was misstated.
     - moderate
     - dI flat, dI/Itail falling as 1/T.
     - ``make review`` trim_curve at -40, 27 and 125 C.
     - Missed: against 27 C the injected part is 1.19 at -40 C and 0.94 to
       0.95 at 125 C at codes 64 and 192, and 1.33 and 0.90 at codes 0 and
       255 (trim_curve, tt, schematic, revised comparator and LVT cascode
       stack). Before the comparator revision it was 1.08 to 1.10 and 0.90
       to 0.92 at codes 64 and 192, and the bias's own share was then flat
       within 4 %, so the rest comes from the integration.
   * - R26
     - The latch's state loads the comparator outputs.
     - moderate
     - Two identical inverters on each comparator output ahead of the NAND
       latch and the DEC gate.
     - ``make review`` previous_symbol at ss_cold.
     - Met: 0.03 mV for comparator A and 0.02 mV for B against 0.2 mV
       (previous_symbol, ss_cold, schematic, revised comparator with the LVT
       cascode stack, on the mended deck). Output pull-downs that were tried
       for the comparator decisions raised it to 0.47 and 0.50 mV and were
       not kept (note Output pull-downs, tried and not kept).
   * - R43
     - A 200-symbol whole-front-end transient at tt swapped the networks at
       rising clock edges, inside comparisons, and read 2 of 200 trits wrong.
       The divider's clock and its complement came one inverter apart, and
       its slave node flipped within one solver step of about 330 ps.
     - serious
     - The divider is a master latch and a slave latch on non-overlapping
       phases, each opening one delay cell after the other has closed, with
       about 9 fF on each storage node and a separate master output to the
       slave. The kit's flop and the kit's latches were tried first and not
       kept, because their state did not survive the whole-circuit time steps
       (note Missed divider toggles in the pattern transient). Every
       whole-circuit bench counts the network swaps against CLK and fails on
       one at a rising edge.
     - the rising-swap rows of pattern, offset, trim_range, drift, power,
       common_mode, supply_step and power_up; the phase_gen_long review run
       of 2,000 periods at the three corners and the four crossed corners;
       the pattern transient's deck at tt with each divider and solver
       setting; phase_edges at tt, ss_cold and ff_hot.
     - Met. In the clean-clone runs of commits 902d93a and a3f7b2f none of
       the 60 runs of the whole-circuit benches swapped at a rising edge,
       and every falling edge in them (22 to 156 a run) carried exactly one
       swap, but for the first edge of one drift transient in the later run
       (listed as pending). Pattern: 0
       errors of 100 at tt, ss_cold and ff_hot; trimmed_drift at its worst
       condition (tt, -40 C, 1.62 V): 6.38 mV. The phase generator alone swapped once after every
       falling edge and never at a rising edge over 2,000 periods at a 1 ns
       step at all seven corners (note Phase generator over 2,000 periods). The pattern transient with the kit's flop
       missed 1 to 5 of 102 to 104 toggles at the 0.5 and 1 ns steps; the
       final divider missed none at either step with no more time points,
       so no maximum step is set for it. The phase edges after the falling
       clock edge come 1.1 to 1.4 ns later at tt and ff_hot and 2.9 ns later
       at ss_cold, in the same order (note Phase generator divider racing at
       the rising edge).
   * - R44
     - With VDD falling from 1.8 to 1.3 V in 1 us at tt, READY fell 0.29 us
       and about 150 mV after the detector's trip, at 1.353 V, and two trits
       registered valid and wrong at 1.50 and 1.40 V.
     - serious
     - A supply detector whose PMOS has the supply on its source and a PTAT
       reference (the core current on a resistor of the core's type) on its
       gate, compared with two core currents, with hysteresis and a NAND
       that also holds it low while the core is off (note Supply detector).
       Its falling trip lay above the lowest static supply at which the
       front end decodes at each corner until R47, which gave that margin
       up at ss_cold for the supply range.
     - the lowest_supply review run at tt, ss_cold and ff_hot; the
       detector_trip review deck at five corners; the supply_dip review run
       at tt, ss_cold and ff_hot; bias_startup, ready_after_settling and
       power_up_early_trits.
     - Met at tt and ff_hot, missed at ss_cold. The front end decodes down
       to 1.43 V at tt, 1.535 V at ss_cold and 1.325 V at ff_hot (static
       supply, schematic with extracted comparators, earlier divider and
       detector). With the replica-fed detector (R47) the rising trip is
       1.490 to 1.571 V and the falling trip 1.478 to 1.562 V over the
       corners without mismatch, and READY falls 53 to 114 ns after the
       falling trip at 0.5 V/us, at 1.512 V at ss_cold (detector_trip review
       runs, schematic). In the supply dip of commit 902d93a, with the
       earlier detector, READY fell at 1.509, 1.530 and 1.520 V,
       INVALID stayed high through the dip, no trit read valid below the
       floor, and all symbols after READY's return decoded (note Supply dip
       through the whole front end). Eight trits at each corner were
       sampled while the supply moved within its range, and three of them
       read wrong; that is the supply slope of R45, counted apart. READY
       comes later after a fast ramp at ss_cold than the start-up bench's
       9.9 us window, and is listed as pending.
   * - R46
     - READY never rose on one die in ten: the trim-current detector's 15 %
       margin lay inside its copies' mismatch.
     - serious
     - Whole-finger copies at a ratio of two.
     - ready_start row.
     - Met, every die at tt and ss_cold (run a3f7b2f).
   * - R47
     - The supply detector's rising trip exceeded 1.62 V on two dice in ten
       at ss_cold.
     - serious
     - SG fed from a replica of the core branch; trip lowered.
     - detector_trip row.
     - Met, at most 1.569 V (run a3f7b2f).
   * - R48
     - READY can be high below the detector's trip, where the replica mirror
       is off and SG stays low.
     - minor
     - Documents narrowed: READY shows the bias up, not the supply in range.
     - None.
     - Documented; no row binds below 1.62 V.

Crossed corners of the trim bias
--------------------------------

The trim bias was run outside CI at four corners that cross supply, temperature
and the resistor and capacitor corner against the process, with both
comparators as its load: the startup and stability benches of
``review/trim_bias_corners.toml`` (``signoff sim``, schematic, with the supply
detector in the ready path, the cascode bias at four times the core current
and the LVT cascode stack). Times are in microseconds, and the ready times are
counted from the end of each ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us
     - READY after the 1 us ramp
     - READY after the 100 us ramp
     - ready_before_settled
     - phase margin (deg)
   * - ss, 1.98 V, -40 C, R and C high
     - 3.64
     - 8.74
     - -15.67
     - 0
     - 83.5
   * - ff, 1.62 V, 125 C, R and C low
     - 3.03
     - 5.33
     - -3.70
     - 0
     - 79.5
   * - ss, 1.62 V, -40 C, R and C low
     - 3.19
     - 6.37
     - 0.45
     - 0
     - 82.1
   * - ff, 1.98 V, 125 C, R and C high
     - 3.52
     - 7.12
     - -20.31
     - 0
     - 80.7

bias_startup (10 us) and bias_loop_stability (45 degrees) hold at every
crossed corner. Both come from the trim bias with the replica-fed supply
detector (note Supply detector). With an earlier detector READY rose on the
100 us ramp at ss with 1.98 V and -40 C before the tail and slice currents
came within 5 % of their final values (ready_before_settled 1). With the
present detector READY rises after them at all four corners. Over ten
mismatch samples the rising trip of the supply detector stays at or below
1.600 V at the crossings of temperature and of the passive corner against
the process, and READY rises on every die at both crossed supplies (Figures
over mismatch).

Crossed corners of the comparator and the front end
---------------------------------------------------

The drawn comparator alone (decide bench, ``review/comparator_corners.toml``,
extracted layout) and the front end on its shortest benches (offset at
mid-code without mismatch and the noise estimate at -40, 27 and 125 C,
``review/front_end_corners.toml``, extracted comparators) ran at the same four
corners with ``signoff sim``, with the LVT cascode stack in the trim bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - decide errors
     - thresholds at codes 0, 128, 255 (mV)
     - offset A, B (mV)
     - worst noise (mV)
   * - ss, 1.98 V, -40 C, R and C high
     - 0
     - -48.9, 2.1, 46.6
     - 2.5, 2.5
     - 1.05
   * - ff, 1.62 V, 125 C, R and C low
     - 0
     - -48.1, -0.1, 45.9
     - 0, 0
     - 1.19
   * - ss, 1.62 V, -40 C, R and C low
     - 0
     - -54.1, 1.9, 51.6
     - 2.5, 2.0
     - 1.11
   * - ff, 1.98 V, 125 C, R and C high
     - no value
     - stopped at code 0
     - 0.5, 0.5
     - 1.14

The decide bench stops at ff with 1.98 V and R and C high, at code 0 on the
first step of its coarse staircase (-160 mV), where the low output RN reads
0.496 V 45 ns after CLKC against the bench's 0.2 VDD (0.396 V). There the tail
node sits near 0.54 V in reset (input common mode 0.99 V, DC operating point
at ff_hot). After the decision the low side then most likely falls only as
fast as the tail current empties both drains and the tail node together, and
the high MIM corner adds to the drain capacitance. This was not traced in a
waveform. At ss with 1.98 V the lower
trim sums removed the earlier stop, and its worst low output read 0.30 V
against 0.396 V. The untrimmed thresholds at mid-code, 0 to 2.5 mV with the
offset bench's 1 mV steps and no mismatch, and the decide bench's -0.1 to
+2.1 mV at code 128, show a systematic offset of the drawn comparator of a
few millivolts. The extraction gives about 167 fF of wiring on the SN, DP,
SUMP and bit-net side against 20 fF on the other, which is the likely
source. The noise row holds at every crossed corner.
