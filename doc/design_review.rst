Design review
=============

This table keeps the findings of the plan's design review (R1 to R15), the cases of the second plan review (S1 and S2), the findings of the review after the first cells (T1 to T6), those of the review before the near-threshold library that are built (U1 to U4 and U6 to U8), those of the review of the step rule's cost (V1 to V7), those of the review of the input edge (W1 to W5), and of the budgets for Monte Carlo and the release run the one that is built (X3). Each row gives the failing case in short, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering part is not built yet, the row names its row in signoff/pending.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A path through a221oi_1 C1 with its side inputs tied low is 25 to 37% faster than the worst-side-state table, so a timed path misses by more than 10%.
     - high
     - Each timing group records, per point and per table, which side state was the worst. Timed-path netlists tie their side inputs to that state.
     - The record is written by char_cells and the worst selection is tested in tests/function.test. a221oi_1 is in the library with the worst of its side states at each point, and signoff's arcs check passes it against the slowest state (reports/library.md). bin/chillvt check_path ties the side ports of every timed path to the state that ROOT.states.tcl records as worst at the grid point nearest to each stage's point, in CI at both sample corners and in the committed library, where and_or_inputs passes through each input of a221oi_1 and adder_sum_a, adder_sum_b and adder_carry through every group of fa_2. tests/path.test path-state picks the state off the grid in both axes and in the last interval, and fails with the state of the table's first point (fault path_state in signoff/chillvt.toml).
   * - R2
     - A disable arc timed by a pull resistor cannot serve every supply. A small resistor holds Z short of the 10% move at 0.89 V, and a large one makes the 1.8 V disable delay the fixture's RC.
     - high
     - A voltage source holds Z, and the disable time is taken from the driver's lag against its on current (U2), which needs no resistor at any supply. S2 corrects the rail at which Z is held.
     - decks/disable_point.sp and char::three_state_values. tests/proof.test fails a point whose current is not below 10% at the end, and covers the on-current rule of S2. bin/chillvt check_three_state sets the disable tables against direct runs at three off-grid points and against a capacitor hold at one grid point in CI, and reports/sample.md sets one 1.8 V point beside the kit's disable table. The earlier rule, the last fall of the current to 10% of its on value, jumped at 0.76 V and left that arc out until U2.
   * - R3
     - Sigma from 50 samples against 200 differs by 11.3% in ratio spread, so a 20% bound fails by chance on some arc classes, and fixed seeds make the failure permanent.
     - high
     - 100 samples, sigma pooled per arc class, and the bootstrap spread reported beside the bound.
     - Pending as sow:build:mc_delay and sow:proof:sigma.
   * - R4
     - A subthreshold current anchored on Ioff overstates pfet_01v8_hvt current by 3 to 18 times, because Ioff is junction and GIDL leakage. Transition grids would end too low.
     - medium
     - The subthreshold current is anchored at the fitted threshold.
     - estimate::current anchors the subthreshold current at the fitted threshold, and tests/estimate.test requires it continuous there and a decade down at 0.1 V below a 100 mV/decade threshold. reports/estimate.md sets the estimate beside ngspice from 1.8 V down to 0.61 V. The estimate sets every transient window and the transition index of tt_025C_0v76, where the sample is built in CI with no retried point (reports/sample.md).
   * - R5
     - The kit header's default_operating_conditions names tt_025C_1v80 in every written library, and OpenSTA warns at a near-threshold corner.
     - medium
     - write_liberty sets default_operating_conditions to the corner's own operating_conditions group.
     - tests/writer.test on a corner named tt_025C_0v90, and signoff's liberty check at tt_025C_1v80 and at the near-threshold corner tt_025C_0v76, where OpenSTA reads the sample's library with no warning.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R6
     - This ngspice build ignores OMP_NUM_THREADS and runs two threads, so parallel runs stall a 2-core machine.
     - high
     - Every run folder has a .spiceinit with ``set num_threads=1``.
     - tests/spice.test spice-threads reads the Threads line of a running ngspice process of the pool and requires one, and the same deck with ``num_threads=2`` shows two. The earlier test held user time to wall time within 10% and failed once in CI on a busy 2-core machine.
   * - R7
     - pfet_01v8_lvt has no model bin below L = 0.35 um, so a sweep at 0.15 um fails to load, and an lvt and hvt exchange of nfets can only crash. At 125 C a Vgs sweep from 0 V leaves no point in the swing window.
     - high
     - L comes from the instantiated model's bins, Vgs starts at -0.5 V, and the fault exchanges only the pfet names.
     - kit::smallest_length reads the bins of the model that each subcircuit instantiates, and tests/device.test requires 0.35 um for pfet_01v8_lvt and 0.15 um for the other four flavours. The same file runs pfet_01v8_lvt at 0.15 um and requires ngspice's "could not find a valid modelname". bin/chillvt devices sweeps every flavour at -40, 27 and 125 C in CI. At 125 C the saturation swing window of pfet_01v8_lvt holds 23 points, all at negative gate voltages (reports/fits.md). The lvt_hvt_exchange fault exchanges the pfet names and is caught on Vth.
   * - R8
     - The enabled driver's current falls from 38 uA at 1.8 V to 9 nA at 0.61 V, so no holding resistor serves all supplies. A part that missed afresh had no way out of the library.
     - high
     - As R2. A table whose points still fail after two retries stops the build and names the table. The release run moves a missing part onto the pending list.
     - The retry test in tests/spice.test, with a measure that never crosses. A timing group that still misses between grid points after its extra round of refinement is left out of the written library, and the left_out stage of scripts/check.sh fails unless each such group stands on signoff/pending (tests/pending.test). The release move is pending as sow:build:present_rows.
   * - R9
     - With one seed for every sample both sigmas are zero, so a relative check passes or divides by zero. Seeds S0 and S0 + 1 share 49 of 50 samples.
     - high
     - Reference seeds start at S0 + 1000, and the check fails on a zero sigma, repeated values, or a sigma below half a Pelgrom estimate.
     - Pending as sow:fault:one_seed and sow:proof:sigma.
   * - R10
     - At 0.61 V nor3_4 fall has sigma/mean 44% and skew 0.9, so a symmetric sigma gives a negative early 3-sigma delay.
     - medium
     - Early and late sigma are written separately from the lognormal quantiles.
     - Pending as sow:build:mc_delay.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - The CI plan, recounted, costs about 69 minutes on 2 cores.
     - high
     - CI Monte Carlo measures one interior point per timing group. CI prints each stage's CPU and wall time.
     - scripts/check.sh prints each stage's times, and the closing note of each issue records them. Monte Carlo is pending as sow:build:mc_delay.
   * - R12
     - A fixed 20 ps step gave a nor3_4 fall transition 21% off at 1.8 V, and a fixed step makes a near-threshold table cost seven times more.
     - high
     - The maximum step starts at the window divided by 1000, and U1 adds a rerun where that is coarse against the output edge.
     - The step test in tests/spice.test, which runs three nor3_4 points at the window's step and at a ten times smaller one and requires agreement within 0.5%, and the step tests of U1.
   * - R13
     - A near-threshold transition index with a ratio of 3.6 between points missed by 11% between them.
     - high
     - Near-threshold transition indices keep the ratio between neighbours at 2.3 or less and gain points where signoff shows a miss.
     - tests/estimate.test requires a span of exactly three ratios of 2.3 to take four points and one just past it five. The sample at tt_025C_0v76 starts from the estimated index of 14 points and gains points where refinement asks, and signoff arcs passes there (reports/sample.md). The library at all three near-threshold corners, built at 76fe549, has its grids and refinement in reports/library.md, and signoff arcs fails there only on ebufn_2 items that stand as 'tool:' rows.
   * - R14
     - The sigma proof at 50 against 200 samples fails by chance in 27 to 38% of seed choices, and a one-seed patch makes both sigmas zero.
     - high
     - As R3 and R9.
     - As R3 and R9.
   * - R15
     - The release run was budgeted at 10,000 CPU s but is nearer 33,000 to 63,000 s.
     - low
     - The release figure is restated at about 33,000 CPU s.
     - Pending as sow:release:run.

Second plan review
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A sigma written as a ratio times the nominal delay is zero where the nominal delay is zero, and negative where the delay is negative. The case put nor3_4 fall at 0.74 V, 74 ns input ramp and light load, at such a point. The run in reports/review_cases.md gives 23.3 ns for cell_fall and 53.2 ns for cell_rise there, so the case does not hold at that point. The rule is kept for points where a delay nears zero.
     - medium
     - Early and late sigma are taken in time units from points that span the grid, with a fit that accepts negative delays, and the written sigma is checked against a separate run at a slow-input, light-load point.
     - Not built yet. The rule stands in sow:build:mc_delay.
   * - S2
     - The disable arc of ebufn_2 held Z at the driven rail, where the conducting network has no voltage across it. The run in reports/review_cases.md gives a holding current of 0.25 pA at the driven rail against 121 uA at the opposite rail (1.8 V, A = 1), and 0.09 pA against 137 nA at 0.74 V. The case holds.
     - high
     - Z is held at the rail opposite the driven one, and the on current before TE_B switches must exceed 1000 times the current with the driver off.
     - char::three_state_values fails a point whose on current is not 1000 times its off current, or flows the wrong way for the driven level. tests/proof.test covers both, just short of and just past the ratio. bin/chillvt check_three_state runs the disable arcs a second time at off-grid points.

Review after the first cells
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The arc deck timed the second edge of a point after a 1 ns settle, so the stacked nodes of nor3_4 still held the first edge's charge. nor3_4 A to Y rise at 0.122 ns and 0.5 fF was 114.7 ps in the table against 121.8 ps from the DC state.
     - high
     - Every edge is its own transient from the DC state of its own initial input vector, in the same deck.
     - tests/spice.test spice-dc-start (the table deck against a one-edge deck from the DC state, within 0.5%) and spice-settle-free (settles of 1 ns and 100 ns, within 0.5%). Both fail on the deck before the change, with 114.7 ps, 120.0 ps and 121.8 ps. The rebuilt sample and its figures before and after are in reports/sample.md.
   * - T2
     - With the driver off, ebufn_2 Z floats at 0.75 VDD or 0.25 VDD, so an enable edge started from the DC state begins past its own 50% point and every measure fails.
     - high
     - The enable edge holds Z at the opposite rail through the operating point and releases it when the edge starts.
     - decks/three_state.sp holds Z through a switch that opens as TE_B starts to move. tests/spice.test spice-enable-released runs both enable edges of ebufn_2 at 1.8 V and requires Z within 1% of the held rail then, and tests/proof.test requires a point to fail just past 1%.
   * - T3
     - OpenSTA adds the capacitance of a three-state output pin to its own net, so a bench that places the index value on Z counts it twice. A to Z rise is 100.8 ps against 76.5 ps for the real net.
     - high
     - The bench of a three-state output places the index minus the written Z capacitance. signoff's ebufn_2 A to Z and enable items stand as 'tool:' rows with the project's own runs standing in.
     - tests/spice.test spice-bench-load. bin/chillvt check_three_state runs every ebufn_2 timing group at off-grid points with the corrected load, and bin/chillvt check_path times ebufn_2 driving inv_1 in OpenSTA against ngspice of the same two cells within 10%, at both corners of the sample. In reports/sample.md OpenSTA puts 0.004897 pF on the net at 1.8 V, the written Z capacitance plus inv_1's A capacitance. The 'tool:' rows are in signoff/pending, and scripts/pending.tcl accepts them only on arcs items that name bin/chillvt check_three_state (tests/pending.test).
   * - T4
     - The shifted lognormal has no maximum when the sample skew is zero or negative, which 62% of 100-sample subsets of nor3_4 fall at 0.74 V show.
     - medium
     - Below twice the skew's standard error, early and late sigma come from a normal fit, and the report names the family.
     - Not built yet. The rule stands in sow:build:mc_delay.
   * - T5
     - The budgets counted one transient a point and four Monte Carlo points a group. Recounted, the release run is about 51,000 CPU s.
     - medium
     - The budgets are restated from the measured model load and point cost.
     - The CPU and wall time of each CI stage, printed by scripts/check.sh and given in each issue's closing note. The release run's CPU is pending as sow:release:run.
   * - T6
     - The kit's grid is too coarse for the 5% bound between its points. nand2_1 A to Y fall at 1.171 ns and 0.01236 pF interpolates to 256.6 ps against 273.1 ps from a direct run (6.1%).
     - high
     - Each table is refined where its own second differences predict more than half of the bound, and the centres of the worst cells are run directly.
     - tests/refine.test: the estimate on a quadratic surface against the true error at cell centres inside and in the last interval, splits just past and just inside the margin on each axis, the choice of the largest estimates in both orders, the round limit, and the case itself on the committed sample (within 5% of 273.1 ps). The refinement of every table and its cost are in reports/sample.md.

Review before the near-threshold library
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The maximum step was a thousandth of the window, and the window follows an estimate that is 58% slow at 0.76 V. buf_1 A to X fall_transition at 388.2265 ns and 0.0514623 pF was 17.557 ns in the table, run at a step of 5.27 ns, against 16.671 ns at any step of 0.2 ns or less. The slow-input fall transitions of buf_1 and ebufn_2 were 4 to 5% high across that corner, and fa_2 SUM at 1.8 V was 1.5% high.
     - high
     - A point whose step was coarser than a twentieth of an output edge that it measured runs again at a fortieth of that edge (char::finer_steps), in every transient of the build and its checks. reports/step_study.md gives the convergence that sets both shares.
     - tests/step.test step-middle-corner and step-nominal run slow-input and fast-input points of buf_1 and ebufn_2 A to Z at 0.76 V and of fa_2 CIN to SUM at 1.8 V under the rule, and again at a tenth of their steps, within 0.5%. With the rerun taken out they fail (fault window_step in signoff/chillvt.toml): buf_1 at 1881 ns gives 61.14 ns against 58.26 ns, ebufn_2 64.91 ns against 63.12 ns, and fa_2 rise_transition 24.83 ps against 24.38 ps. step-case holds the U1 grid entry to 17.741 ns from tests/cases/steps in a direct run, the fine-step value with the written edge (16.671 ns with the ramp before it), and bin/chillvt check_cases holds the sample's table there in CI. The rebuilt sample and its figures before and after are in reports/sample.md.
   * - U2
     - The disable time ran until the holding current last fell to 10% of its on value. At 0.76 V that level lay in the tail in which the node between the pull-up pfets discharges into Z, and a bump in that tail moved the last crossing by about 4 ns between neighbouring input transitions. ebufn_2's cell_fall at 6.98 ns interpolated to 3.77 ns against 1.96 ns from a direct run, 18.5 times the bound, and the arc was left out of the 0.76 V sample.
     - high
     - The disable time is taken from the driver's lag, the integral of one less the holding current over its on value, which is continuous in the input transition (doc/manual.rst, Disable time). The definition is the same at every corner. The arc is written in the 0.76 V sample again, and the 1.8 V sample and library were rebuilt with it.
     - reports/disable_study.md, run at d6af75c, sweeps both disable tables at 0.92, 0.76 and 0.61 V from 32 input transitions each, adds midpoints where a point misses, and measures the old rule and the last fall to 50% in the same transients. The lag stays within 5% or 2 ps of the line through its neighbours at every point (worst share 0.90, at 0.61 V). The old rule jumps on cell_fall at all three supplies (shares 15.94, 17.39 and 10.66), and the last fall to 50% at 0.92 V (1.05). make library runs the study into build/reports. CI no longer runs it, because the sample's tt_025C_0v76 corner in CI and each near-threshold corner of the library's build in make library check the same tables by their refinement, their direct runs between grid points and their capacitor hold. bin/chillvt check_three_state sets both disable tables at one grid point against a capacitor hold, at both sample corners and in the committed library at tt_025C_1v80 in CI, and at each corner of the library's build in make library. tests/disable.test runs the measure on the waveforms of tests/cases/disable: a tail bump just above or below 10% moves the old rule by more than 1 ns and the lag by less than 20 ps, a driver that stops at once is timed at its stop within 2 ps of the hand figure, and a current that never falls or a garbled measure line fails its point (fault disable_lead in signoff/chillvt.toml).
   * - U3
     - A step of a twentieth of the estimated output transition is too costly, because the estimate ignores the input ramp. buf_1 fall at 388.2 ns and 0.5 fF is estimated at 0.204 ns against 10.38 ns in the table, which would force 215,000 steps on that point and take CI on 2 cores past 60 minutes.
     - high
     - Each point runs at the window's step first and is rerun only where that step was coarse against the edge that it measured, and a rerun ends one edge after that edge. Table points count each grid point once, with the CPU of every rerun.
     - The count of rerun points and the CPU per table point before and after, at each corner, in reports/sample.md and reports/library.md, and the CI stage times in the closing note of the issue.
   * - U4
     - A timed path through ebufn_2 TE_B to Z started from the DC state has Z floating, so the inv_1 after it is already at its final rail and the path has no edge. A disable arc moves nothing downstream.
     - high
     - The path bench holds the output of an enable stage at the rail opposite its edge through the operating point and releases it as the input ramp starts, with the cell bench's 1% test. A disable arc is not a path arc and keeps its own checks.
     - The path buffer_enable in bin/chillvt check_path at both sample corners and in the committed library, both output edges. tests/path.test path-spice-failed fails a held net 1.01% of the supply off its rail and passes one at 0.99%, and path-bind refuses a disable arc as a stage and an enable stage that is not the first.
   * - U6
     - pfet_01v8_hvt's saturation threshold is 0.7649 V, 0.1 mV from the rounding edge between 0.76 and 0.77 V. CI refits on every landing, and rounding at run time would rename tt_025C_0v76 while signoff/chillvt.toml, libs/ and the pending rows still name it.
     - medium
     - flows/sample.tcl commits the three supplies with the device and the threshold that they came from, and the library's corners follow them. bin/chillvt devices, bin/chillvt choose_edge, bin/chillvt disable_study and bin/chillvt estimate_report fail with a message naming both thresholds and both sets of supplies when the fits round to other supplies (estimate::check_supplies).
     - tests/estimate.test estimate-supplies-committed keeps the supplies at 0.7649 and 0.7645 V and fails at 0.7651 V, on the pfet and on the nfet, and estimate-supplies-garbled fails a committed record without its threshold or device. bin/chillvt devices runs the check in CI on every refit.
   * - U7
     - Yosys 0.69's abc prints a notice that the network is combinational for any combinational design, and one that fa_2 is a multi-output cell for any library holding it, so a rule of no warning fails every library or invites a blanket filter.
     - medium
     - fa_2 is passed to abc as a cell not to use, and the one known notice is matched by its exact line. Any other warning fails.
     - tests/synth.test sets a made-up warning line beside the known notice and fails when every abc warning passes (fault abc_warnings in signoff/chillvt.toml), and bin/chillvt check_synth maps synth/small.v onto both sample libraries and the committed library in CI.
   * - U8
     - Every bench drove its input with a linear ramp. One inv_1 stage driven by the real rising output of another inv_1 is slower than with a ramp of the same 20 to 80% transition by 18.9% at 0.92 V, 22.5% at 0.76 V and 24.0% at 0.61 V, against 0.4% at 1.8 V, and an 11-stage inv_1 ring had a period 7.1% short from the 0.76 V library.
     - high
     - Every bench drives the corner's written edge, chosen on the driver matrix, rising and falling separately, scaled to the index transition, and written in the library as normalized_driver_waveform for signoff.
     - bin/chillvt driver_matrix at both sample corners and in the committed library in CI, with the ramp and each candidate beside every stage, and the ring before and after in reports/sample.md and reports/library.md.

Review of the step rule's cost
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A target of a quarter of the points rerun cannot be met. Every group at 0.76 V starts from 14 x 7 points, so 1400 of 3643 table points are start points with no measured neighbour, and at the measured share of 86% they alone would be rerun at about 33%.
     - high
     - The target is CPU per table point at 0.76 V, at most 0.25 s on the developers' host, with the points rerun reported beside it. It is met by loading a model subset of the cell's devices, which moves no value, so the share rerun does not change.
     - The cost table of reports/sample.md, with the change from revision e829f48, and the paired run of both revisions in the closing note of the issue.
   * - V2
     - A rerun decided inside the deck's .control block after the next tran reads a vector of the previous plot. ngspice printed only "Warning from checkvalid: vector second1 is not available or has zero length" and took the else branch, so the coarse 17.557 ns would have stood.
     - high
     - No deck decides a rerun. The runner decides in Tcl after each pass, and the log parser fails a point on that warning.
     - tests/spice.test spice-missing-vector runs tests/cases/decks/missing_vector.sp, which reads a measure of an earlier plot, and requires the point to fail with the warning.
   * - V3
     - A first step taken from the neighbours' edges, run over the whole window for the settled check, needs about 12,650 time points at U1 against 1049 and 1409 for the two runs of the rule, 3.5 to 6 times the CPU.
     - medium
     - Not taken. The model subset met the target without a first step from the neighbours, so no run ends early and no settled check moves.
     - reports/step_study.md gives the cost of each way that was run at U1 and at the smallest load.
   * - V4
     - A tighter reltol does not remove the step bias, because chgtol = 1e-16 sets the floor on small nodes, and trtol 1 and reltol 1e-6 fail on a 0.5 fF load.
     - medium
     - reltol stays 1e-4 and trtol stays at ngspice's default. trtol was run at the window's step at the U1 point and at the smallest load of the same input, and is not used.
     - reports/step_study.md, section Ways to cut the cost, and the step test, which keeps its 0.5% against a tenth of the steps.
   * - V5
     - Restated from the stage times at e829f48 with the lines of the open issues, CI on 2 cores came to about 59 minutes before the ring and the input-edge drivers.
     - high
     - The cost repair comes first, and each later issue reports its stage times on 2 cores.
     - The stage times of .ci/run on a clean clone with 2 processors in the closing note of the issue.
   * - V6
     - OpenSTA links an instance to the first library read that defines its cell but times it with the last one read, so a flow that reads the kit's library beside the written one can be timed with the kit's tables while it reports the written one.
     - high
     - The timed paths read the written library alone, and each stage's delay in OpenSTA's report is set against the own lookup of the written table at OpenSTA's transition and load.
     - bin/chillvt check_path fails a stage more than 0.1% from its lookup, and tests/path.test path-lookup fails a stage 0.11% off and passes one 0.09% off. path-second-library times nand_nor_b with the kit's tt_025C_1v80 library read after the written one, and every stage then fails its lookup, while each passes with the written library alone.
   * - V7
     - OpenSTA carries into a pin the worst transition of every arc into it. Case analysis does not stop it. In a run of the path check without the disabled arcs, on the sample built at 15dea24, with A held high at 0.76 V, xnor2_1's output took the 21.5 ns rise transition of A to Y at a zero input transition instead of 9.2 ns on B to Y, and the path xnor_b was 16.3% slow against ngspice.
     - medium
     - The path script disables each stage's arcs from its side inputs and its arc of the other sense with set_disable_timing, so every timed path is the single-arc chain that the tables describe. The mapped design's path is timed the same way, and its critical path without case analysis is reported beside it.
     - bin/chillvt check_path at both sample corners and in the committed library, and bin/chillvt check_synth, whose report gives the critical path's arrival beside the chosen path's.

Review of the input edge
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - One rising shape cannot serve every driver near threshold. At 0.61 V the output edge of inv_1 gives from -0.4% to +10.2% on the stage after each driver, and the ramp from -2.5% to -24.0%. The time from 80 to 95% of an edge runs from 0.34 to 0.80 of its 20 to 80% time, by driver and load.
     - high
     - The edge is chosen on a driver matrix of every library cell, both edges, a light and a heavy load, into inv_1, nand2_1 and nor3_4, with the ramp and each candidate beside every stage. A stage outside 5% stands on signoff/pending with its measured error, and the timed paths gain nor_light, with inv_1 and nand2_1 after lightly loaded nor3_4 outputs.
     - reports/edge_choice.md, bin/chillvt driver_matrix in CI, which fails on a miss that is not listed, and tests/edge.test matrix-choose-order and matrix-misses.
   * - W2
     - The ring cannot fail, because it repeats the case of inv_1 driving inv_1, which a library built on that edge reproduces.
     - high
     - The driver matrix is the measure of the edge, and the ring is a report.
     - The ring section of reports/sample.md and reports/library.md, and tests/edge.test matrix-ring-hand for the library's period.
   * - W3
     - The 20 to 80% index leaves the tail free, and near threshold the receiver switches inside it. A shape cut at 95% and stretched back to the rail moves the stage by -6.0% at the same index value, and a test of the 20 to 80% time alone passes it.
     - high
     - Each written waveform runs to within 0.1% of both rails, every bench drives the written record stretched as signoff stretches it, and the window holds the edge to its last point.
     - tests/edge.test edge-rails (a shape cut at 95% or at 99.8% fails), edge-scaling and edge-source (ngspice crosses the record's levels where its points say), and bin/chillvt check_edge in CI, which sets signoff's deck edge beside the bench's.
   * - W4
     - OpenSTA's delay calculation for table models does not read normalized_driver_waveform, so a path bench driven by a ramp disagrees with tables built on another edge at its first stage, by +31.5% at 0.61 V.
     - high
     - Every path bench drives its input with the written edge, and the manual states that OpenSTA does not read the waveform while signoff does.
     - bin/chillvt check_path at both sample corners and in the committed library at tt_025C_1v80 in CI, and at each corner of the library's build in make library.
   * - W5
     - No cell makes the fast index values near threshold: at 0.76 V the fastest rising edge of any library cell is 2.59 ns, and inv_1's index starts at 0.0908 ns.
     - medium
     - A normalized waveform is scaled to every index value, so no row needs an active driver. The manual states that those rows have no matrix stage of their own.
     - The Input edge section of doc/manual.rst and the driver matrix report.

Review of the budgets for Monte Carlo and the release run
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X3
     - CI's planned stages left out two open parts, the clean run of the one-seed fault's command and the example script of the command set, and counted the sample's line on the cost repair before any run showed it. With the review host's stage times scaled to the development machine, CI came to about 75 minutes.
     - high
     - The cost repair comes before Monte Carlo and reports the sample's measured line. The ngspice checks of the committed library's near-threshold corners move to make library, and CI keeps them on the sample at both corners and on the committed library at tt_025C_1v80. Monte Carlo and the command set's example script are not built yet.
     - reports/cost.md, CI's stage times in each closing note, and the rows sow:build:mc_delay and sow:build:command_set on signoff/pending for the stages not built.
