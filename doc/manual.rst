chill-vt reference manual
=========================

Design
------

chill-vt is a Tcl 8.6 package, lib/chillvt, driven from tclsh by bin/chillvt. A flow script in flows/ is one command. Each step reads the files of the one before from build/ and writes its own, so any step can be rerun alone.

The built steps are the kit reader, the deck templates and run pool, device sweeps and their subthreshold fits with the fit proof, the delay estimate and its report, the cell and arc definitions with three-state arcs, table and pin characterisation with grid refinement and transient windows from the estimate, the library of nine cells at tt_025C_1v80 and at the three near-threshold corners, the fixed sample at tt_025C_1v80 and tt_025C_0v76, and the Liberty reader, writer and lookup. The timed paths through every timing group of each written library, mapping with Yosys, and the SDF and SPEF checks are built. Every bench drives the corner's written input edge, which a driver matrix of the library's cells chooses and which each library carries as normalized_driver_waveform. The later steps of the architecture (Monte Carlo, the command set and the release run) stand on signoff/pending.

Every table comes from ngspice 45 runs of the kit's device models (libs.tech/combined/sky130.lib.spice, the plain tt section) on the kit's plain cell netlists (libs.ref/sky130_fd_sc_hd/spice). The kit is read where it is installed, under ``$PDK_ROOT/sky130A``. No value is copied from a shipped Liberty file. A point that fails gives no value.

Commands
--------

``bin/chillvt ?-jobs N? ?-build FOLDER? FLOW ?ARGUMENT ...?`` runs flows/FLOW.tcl. The options of bin/chillvt may also stand after the flow or among its arguments.

.. list-table::
   :header-rows: 1

   * - flow
     - reads
     - writes
   * - library
     - cells/, the kit, build/reports/fits.tcl
     - build/library/CORNER/chillvt_CORNER.lib at tt_025C_1v80 and the three near-threshold corners, with its tables in build/library/tables, its runs in build/library/runs and its run record build/library/run.tcl, for the library's cells, and the model subset build/models/SECTION/DEVICES.spice
   * - library_report ?PATH? ?-before REVISION?
     - build/library/run.tcl, build/library/tables, build/signoff/library, and at each corner of the library build/reports/pins_library_CORNER.tcl, three_state_library_CORNER.tcl, paths_library_CORNER.tcl, matrix_library_CORNER.tcl and synth_library_CORNER.tcl, build/reports/fanout_library.tcl, build/library, and with -before the libraries and report committed at REVISION
     - reports/library.md and reports/library_fanout.png, or PATH and the plot beside it. gnuplot must be on the PATH.
   * - fanout
     - libs/library/chillvt_CORNER.lib and chillvt_CORNER.states.tcl at each corner of the library, and the kit
     - build/reports/fanout_library.tcl, and fails when nor3_4's chain at the lowest supply misses its table by more than 10% or the table of the other output edge lies within 10% as well
   * - check_cases
     - tests/cases/steps, build/lib/CORNER/chillvt_CORNER.lib at the corner of each case
     - build/reports/cases_lib.tcl, and fails when a table misses its fine-step case by more than 0.5%
   * - step_study ?PATH?
     - tests/cases/steps/buf_1_fall_transition.tcl, the kit, build/reports/fits.tcl
     - reports/step_study.md, or PATH
   * - disable_study ?PATH?
     - cells/, the kit, build/reports/fits.tcl
     - reports/disable_study.md, or PATH, with its runs in build/study/disable/runs and its sweeps in build/study/disable/sweeps.tcl, and fails when the lag misses the continuity bound or its capacitor hold at a near-threshold supply
   * - check_pins ?library?
     - build/lib/tables at each corner of the sample, or build/library/tables at each corner of the library, and the kit
     - build/reports/pins_CORNER.tcl, or pins_library_CORNER.tcl, and fails when a pin figure misses its second method
   * - check_path ?CORNER LIBRARY NAME?, check_path library, or check_path built
     - sta/paths.tcl, sta/paths, build/lib/CORNER/chillvt_CORNER.lib and chillvt_CORNER.states.tcl at each corner of the sample, or LIBRARY and the states beside it, or libs/library/chillvt_CORNER.lib and its states at each corner of the library with NAME library, or for built build/library/CORNER/chillvt_CORNER.lib and its states with NAME library, and the kit
     - build/reports/paths_lib_CORNER.tcl, or paths_NAME_CORNER.tcl, and fails when a path misses ngspice by more than 10% or a timing group lies on no path
   * - check_synth ?CORNER LIBRARY NAME?, check_synth library, check_synth built, or check_synth library mapping
     - synth/small.v, build/lib/CORNER/chillvt_CORNER.lib at each corner of the sample, or LIBRARY, or libs/library/chillvt_CORNER.lib at each corner of the library with NAME library, or for built build/library/CORNER/chillvt_CORNER.lib with NAME library, and the kit
     - build/reports/synth_lib_CORNER.tcl, or synth_NAME_CORNER.tcl, and fails when Yosys warns or maps onto a cell that the library lacks, OpenSTA warns, the SDF misses the tables, or the mapped path misses ngspice by more than 10%. The word mapping runs every step but the ngspice run of the mapped path.
   * - choose_edge
     - cells/, the kit, build/reports/fits.tcl
     - edges/CORNER.tcl at tt_025C_1v80 and the three near-threshold supplies, reports/edge_choice.md and build/reports/edge_choice.tcl, with its runs in build/study/edge/runs
   * - driver_matrix ?CORNER LIBRARY NAME?, or driver_matrix library
     - build/lib/CORNER/chillvt_CORNER.lib at each corner of the sample, or LIBRARY, or libs/library/chillvt_CORNER.lib at each corner of the library with NAME library, edges/CORNER.tcl, signoff/pending and the kit
     - build/reports/matrix_lib_CORNER.tcl, or matrix_NAME_CORNER.tcl, with the ring, and fails when a stage outside 5% is not listed, a listed stage gives another error or is within 5%, or the library's waveforms differ from the corner's edge
   * - check_edge ?CORNER DECK?
     - build/signoff/chillvt/models/sky130_fd_sc_hd__inv_1/tt_025C_0v76/arcs1-0.sp, or DECK, and edges/CORNER.tcl
     - build/reports/edge_CORNER.tcl, and fails when signoff's input edge differs from the bench's by more than 0.1% of its span
   * - check_three_state ?CORNER LIBRARY NAME?, check_three_state library, or check_three_state built
     - build/lib/CORNER/chillvt_CORNER.lib at each corner of the sample, or LIBRARY, or libs/library/chillvt_CORNER.lib at each corner of the library with NAME library, or for built build/library/CORNER/chillvt_CORNER.lib and the parts that build/library/run.tcl names as left out, with NAME library, and the kit
     - build/reports/three_state_lib_CORNER.tcl and disable_hold_lib_CORNER.tcl, or three_state_NAME_CORNER.tcl and disable_hold_NAME_CORNER.tcl, and fails when a timing group of ebufn_2 misses its direct runs or a disable table misses its capacitor hold
   * - ci
     - cells/, the kit, build/reports/fits.tcl
     - build/lib/CORNER/chillvt_CORNER.lib, with its tables in build/lib/tables, its runs in build/lib/runs and its run record build/lib/run.tcl, for the fixed sample at each of its corners, and the model subset build/models/SECTION/DEVICES.spice, then as check_pins
   * - report ?PATH? ?-before REVISION?
     - build/lib/run.tcl, build/lib/tables, build/signoff/chillvt/report.json, build/reports/pins_CORNER.tcl, three_state_lib_CORNER.tcl, paths_lib_CORNER.tcl, matrix_lib_CORNER.tcl, synth_lib_CORNER.tcl and cases_lib.tcl, and with -before the libraries and report committed at REVISION
     - reports/sample.md, or PATH
   * - review_cases
     - the kit
     - reports/review_cases.md
   * - devices
     - the kit's device models
     - build/devices/DEVICE_TC.tcl, build/devices/fresh/DEVICE_TC.tcl, build/reports/fits.tcl, and fails when a fit fails, a figure misses its fresh sweep, or the fits round to other near-threshold supplies than flows/sample.tcl commits
   * - device_sweep ?DEVICE ...?
     - the kit's device models
     - build/devices/DEVICE_TC.tcl
   * - fits
     - build/devices
     - build/reports/fits.tcl, and fails as devices does
   * - fits_report ?PATH?
     - build/reports/fits.tcl, build/devices
     - reports/fits.md and reports/fits/DEVICE.png, or PATH and its fits folder
   * - estimate_report ?PATH?
     - build/reports/fits.tcl, build/devices, the kit
     - reports/estimate.md and reports/estimate.png, or PATH
   * - round_trip INPUT OUTPUT ?CELL ...?
     - a Liberty file
     - OUTPUT in the project's layout, only when it reads back to an equal structure
   * - liberty_report ?PATH?
     - the installed SG13G2 standard-cell Liberty, the kit's tt_025C_1v80 Liberty
     - reports/liberty.md, or PATH
   * - tables CORNER CELL ...
     - cells/, the kit, build/reports/fits.tcl
     - the tables records build/tables/CORNER/CELL.tcl and their runs in build/runs/CORNER, for each CELL given by its full name or without the prefix sky130_fd_sc_hd\_\_

``-jobs`` sets the number of ngspice runs at once and takes a positive whole number, and any other value stops bin/chillvt before a flow starts. By default it is the processor count from ``nproc``. ``-build`` moves build/.

bin/chillvt checks its command line against the forms of the table above before a flow starts and before it makes any folder. An unknown flow, an option that neither bin/chillvt nor the flow takes, a missing argument and an argument past the flow's last one each stop it with exit status 2 and a message that names the word or the missing argument, followed by the flow's usage. flows/sample.tcl holds the cell lists and corners that the other flows source and is not a flow.

A flow that receives SIGINT, SIGTERM or SIGHUP stops its ngspice runs and waits for each to end, says on stderr that it was stopped and how many runs it ended, and exits with status 130, 143 or 129, as a shell reports a process ended by that signal. Each run and its timer also receive SIGTERM from the kernel when their parent ends, so a flow killed by SIGKILL leaves no ngspice running either. OpenSTA and Yosys are started in the same way. Tcl handles a trapped signal between commands, so a signal that arrives while the flow waits on OpenSTA, Yosys or gnuplot takes effect when that program ends.

Corners
-------

A corner is named as the kit names its libraries, PROCESS_TEMPERATUREC_VOLTS, for example tt_025C_1v80, tt_n40C_0v74 or ff_100C_1v95. The temperature has three digits, or n and two digits below zero, and the supply has two decimals. A name is accepted only when the name made again from the process, temperature and supply that it gives is the same string, so tt_025C_01v8 and tt_25C_1v80 are refused. The process must be a plain section of the kit's model file. A temperature outside -40 to 125 C, the span of the device sweeps and the kit's corners, is extrapolated, and the library's comment, the build's output and the run table of every report of that corner say so.

Builds and files
----------------

Every file that the flows write, from device tables and fits to tables records, run records, reports and libraries, is written under a temporary name, NAME.PID.partial in the same folder, and renamed over NAME when it is complete. A failed or interrupted write leaves the previous file or none. A write that fails stops the flow with the file's name.

The library and ci flows build into build/FOLDER.partial, with FOLDER library or lib. It holds the library of each corner, CORNER/chillvt_CORNER.lib, the tables records in tables/CORNER/CELL.tcl, the run folders in runs/CORNER and the run record run.tcl. When every corner is complete, build/FOLDER is renamed to build/FOLDER.previous, the new folder is renamed to build/FOLDER, and the previous one is deleted. A build that stops before then leaves the last libraries, their tables, their runs and their run record as they were. The next build deletes the partial folder, and puts build/FOLDER.previous back when it stopped between the two renames. Each build has an identifier, FOLDER-TIME-PID-COUNT, which every library that it writes gives in its comment and the run record gives as run. A build that fails or is stopped deletes everything in its partial folder but runs/, so that no library, tables record or run record there can be taken for a result, and its message names the partial folder as incomplete. The run folders stay for their logs. tests/build.test build-interrupted stops a build with a stand-in ngspice that exits with status 3 at its fourth run, and requires every file of the previous build unchanged, only runs/ left in the partial folder and a clean rerun to replace the build. build-stopped sends SIGTERM to the tclsh of ``bin/chillvt ci`` alone while a stand-in ngspice sleeps, and requires exit status 143, the message, no stand-in left running, the previous build unchanged and only runs/ in the partial folder. build-stopped-signals does the same with SIGINT and SIGHUP, and build-killed sends SIGKILL and requires no stand-in left running.

A run that exits with a status other than 0 stops the flow with its folder and the first line of its run.log that reports an error, such as ngspice's "Error:" and "Fatal:" lines, "timestep too small", "singular matrix" and "no convergence". Warning lines are passed over, because ngspice warns of each step that failed before the one that ended the run. A log that names no error is quoted by its last line, and an empty or missing log is named as such.

Cells and arcs
--------------

Each cell has a script cells/SHORT.tcl with one ``define_cell`` line. The script is sourced in the ::chillvt namespace, and a script of a user's own calls the same commands as ::chillvt::define_cell and ::chillvt::define_arc. The line gives the Liberty function of each output and, for a three-state output, its three_state condition.

.. code-block:: tcl

   define_cell sky130_fd_sc_hd__nor3_4 -function {Y "(!A&!B&!C)"}

The ports come from the kit's subcircuit. Inputs are the ports that are neither a supply (VPWR, VGND, VPB, VNB) nor an output. For each output and input, the side states are the vectors of the other inputs under which the output depends on that input, and each has a sense. One timing group is formed for each related pin and sense. Its tables are the pointwise worst over the side states of that sense, and the state that was worst at each point is kept in the tables record. ``-index_1`` and ``-index_2`` add points to the kit's grid of an output. ``define_arc`` adds an arc, or replaces a derived arc of the same output, related pin, sense and type.

.. code-block:: tcl

   define_cell sky130_fd_sc_hd__ebufn_2 -function {Z "A"} -three_state {Z "TE_B"}

A three-state output keeps only the side states under which its driver is on, so ebufn_2 A to Z is positive_unate with TE_B low. Each pin of the three_state condition gives a three_state_enable and a three_state_disable timing group. Their side states are the vectors of the other inputs, and the function under a state gives the level the output is driven to. An enable state gives cell_rise and rise_transition where that level is 1, and cell_fall and fall_transition where it is 0. A disable state gives cell_rise where the level is 0 and cell_fall where it is 1, as Liberty takes cell_rise of a disable arc for the arc from 0 to high impedance. The enable sense is the opposite of the condition's sense in the pin and the disable sense is the same, as the kit writes them, so TE_B gives a negative_unate enable and a positive_unate disable. A pin in both the function and the condition is refused.

Decks and runs
--------------

A deck is filled from a template in decks/ by replacing ``@KEY@`` fields. A field left unfilled stops the build. Every deck loads one model section, includes the cell's subcircuit, and carries ``.option scale=1e-6`` because the kit gives sizes in microns. In a table deck of a combinational timing group each input that the group holds at its side level is a DC source, and only the related pin drives the written edge through a pwl source. Each point of a pwl source is a breakpoint at which ngspice cuts its step, so the 35 points of a held input cost steps and move nothing. The moving input stays a pwl source. A B source that follows the same points through ngspice's pwl function sets no breakpoints, and at a coarse maximum step ngspice stepped over a fast input edge with it and lost the delay measure of nor3_4 at 0.76 V, so it is not used.

A deck of a cell's tables, pins, output capacitance or path includes the model subset of its section, which ::chillvt::kit::cell_models writes once a build to build/models/SECTION/DEVICES.spice. The subset holds the section's own parameters and every statement of its files in their order, with their includes read in place, except the device subcircuits that the cell's transistors do not instantiate, directly or through another subcircuit. Loading the whole tt section takes about 3.3 CPU s, nearly all of it in the 22 device subcircuits of continuous/models_fet.spice, and the subset of nfet_01v8 and pfet_01v8_hvt loads in about 0.1 s. A deck on the subset prints the same measures as on the whole section to the last printed digit, and tests/spice.test spice-model-subset holds that on two nor3_4 points. The device sweeps and the second methods of the checks (the AC capacitance sweeps, the device leakage and the fresh device sweeps) load the whole section with ``.lib``, so a fault in the subset cannot reach the methods that check the tables.

.. list-table::
   :header-rows: 1

   * - template
     - use
   * - arc.sp, point.sp, point_edge.sp
     - one side-state table of one arc. point.sp is repeated for each grid point, and point_edge.sp within it for each input edge that the point runs, with ``alterparam`` and ``reset``, so the models load once a table. Each input's source line is the corner's written edge (Input edge).
   * - pins.sp, capacitance.sp, leakage.sp
     - the pin capacitance and leakage points of one cell
   * - capacitance_ac.sp, capacitance_ac_point.sp, device_leakage.sp
     - the second methods for pin capacitance and leakage
   * - three_state.sp, enable_point.sp, disable_point.sp
     - one side-state table of a three_state_enable or three_state_disable arc
   * - output_capacitance.sp with capacitance.sp
     - the capacitance of each three-state output with its driver off
   * - held_output.sp, held_output_point.sp
     - the held-output runs of the second plan review
   * - device_sweep.sp, device_fresh.sp
     - the device sweeps and the fresh sweeps of the fit proof

Every output edge of a table point, and every edge of a capacitance point, is a transient of its own. It starts from the DC operating point of its own initial input vector, with the related input at its starting level. A second edge after a first would start from internal nodes that still hold the first edge's charge, and its delay would depend on how long the bench waited. Both transients of a point share one deck and one model load. The settling time after the input edge stays, as the check that the output reached its rail. The held-output and AC decks and the leakage points time no edge, and the device decks are DC sweeps.

A three-state output is the exception. With its driver off it floats at a leakage balance. At tt_025C_1v80 ebufn_2 Z sits near 0.75 VDD with A high and 0.25 VDD with A low, a level that does not hold at the near-threshold corners. An enable edge started from that DC state would begin past its own 50% point. three_state.sp therefore holds the output at the rail opposite to the one it is driven to, with a source behind a switch of 1 ohm on and 1e15 ohm off. For an enable edge the switch opens as the related input starts to move, and the point fails unless the output is then within 1% of the supply of the held rail. For a disable edge the switch stays closed.

OpenSTA adds the capacitance of a three-state output pin to its own net, so a table of ebufn_2 is looked up at the external load plus the capacitance of Z. The bench of a three-state output therefore places the index value less the capacitance that the library writes for the output at that corner, and an index value that does not exceed it stops the build. The output capacitance decks run first at each corner for this reason.

Each point echoes ``point TAG`` before its measures and ``end TAG`` after them. A point fails when its tag is missing or not ended, when a measure prints failed or a value that is not a number, when ngspice warns that a vector is not available, or when the output has not settled within 2% of the supply of its rail at the end of each edge. ngspice gives only that warning when an expression in the ``.control`` block reads a measure of an earlier plot after the next ``tran``, and then goes on with the expression's else branch (tests/cases/decks/missing_vector.sp, finding V2).

Each run has its own folder under the runs folder of its build, holding the deck, the cell netlist, the log, time.txt with the user, system and wall time, and a .spiceinit with ``set num_threads=1``. This ngspice build ignores OMP_NUM_THREADS and runs two threads by default, which stalls a 2-core machine. tests/spice.test spice-threads runs a deck that prints the Threads line of its own ngspice process after a transient, and requires one thread from the pool's .spiceinit and two from one that sets ``num_threads=2``. ngspice runs under ``stdbuf -oL``, because a note that it writes to stderr once landed inside a result line of its buffered stdout. A run fails when ngspice exits non-zero or leaves no run time in time.txt. ngspice also exits with 1 when the last analysis of a deck was aborted, as a transient that fails to converge is, although the deck ran to its end. Such a run is judged point by point when every point of its deck ended in the log and the last point holds the aborted analysis, and the point with that analysis fails (tests/spice.test spice-run-aborted-last). The first such run stops the pool at once: no further run starts, the running ones are stopped, and the build fails with the run's folder. A run that ends frees its place at once, while runs started before it go on. ngspice, stdbuf, pkill and /usr/bin/time are looked up before any run folder is written.

After the tables of a corner are built, each timing group's grid is refined. In each grid cell the error of bilinear interpolation is estimated along each axis as one eighth of the squared step times the largest second difference at the cell's corners, on the axis values that lookup interpolates. Where that estimate passes half of the bound between grid points (2.5% or 1 ps, whichever is larger) in any of the group's tables, the midpoint of that interval is added to the axis, and the new row or column is run for every side state. A disable table has one load and is refined along its transition index alone. There are at most 3 rounds, and a group that still passes its margin after them is logged by name. Then the centres of the 3 cells with the largest estimates and of the last cell of both axes are run directly for every side state, and the worst over the states must lie within 5% or 2 ps of the lookup there. A cell that misses gains the midpoints of both axes at its centre for one more round, and the centres of the four cells around that point are run again. A timing group that still misses after that is left out of the library written at that corner. The build prints it with the point and both values, and keeps it in the tables record and the run record. ``tclsh scripts/pending.tcl signoff/pending build/lib/run.tcl`` fails unless each part left out stands on signoff/pending under the key sow:left_out:CELL/CORNER/RELATED-OUTPUT/TYPE/SENSE, and unless each such row of a cell and corner that the record built names a part that it left out. All tables of one timing group keep the same indices, each written table carries its own index_1 and index_2, and every index starts and ends at the kit's values.

Each edge settles for four times the estimated delay and output transition of the slower edge of its point, and at least 50 ps, so the windows follow the supply and the load. At a point of a combinational timing group the settling time runs from the moment that the input edge crosses its upper slew threshold, and the window never ends before the last point of the input edge. At a three-state point it runs from the last point. Near threshold the falling edge spends most of its span within 1% of its rail (Input edge), and settling counted from its last point made the window of a falling input up to five times that of a rising one. A point of a three-state arc takes the estimate of its enabling edge, because the estimate finds no path for an output left floating. The estimate needs the fits, so bin/chillvt devices runs before the library.

Each transient of a combinational point first runs with a maximum internal step of a two-hundredth of a straight ramp of its transition, from 0 to 100%, and its settling time. Until the cost repair it was a thousandth, and three-state points keep a thousandth and pwl sources on their held inputs, because a disable time is the integral of the holding current over the window and moved by up to 2.1 ps with either change (reports/cost.md). The step rule below reruns a point whose step was coarse against its output edge over a window that ends one edge after its last crossing, so a coarse first run that only measures the edges and shows the output settled costs less than a fine run over the whole window, even where the fine run would have kept its values. reports/cost.md gives the runs behind the choice. The written edge's span does not enter the step, because its tail within 0.5% of the rail lasts up to ten slew times near threshold and would make the step coarser on the edge itself. With a thousandth of the span instead, nor3_4 A to Y cell_fall at 1.8 V at the slowest transition and smallest load moved by 0.50% between 1000 and 10000 steps, and tests/spice.test spice-steps failed. On a slow input that window is long against the output edge that a cell of two stages regenerates. At 0.76 V, buf_1 A to X at 388.2 ns and 51.5 fF falls in 16.7 ns within a window of 5.3 us. The window's step of 5.27 ns left about three steps on that edge, and the table's fall_transition was 5.3% high (finding U1 in doc/design_review.rst). After a point has run, each output edge that it measured is set beside the step of its transient. An output edge is the time between the slew thresholds. Where the step was coarser than a twentieth of the edge, the point runs again with that transient's step at a fortieth of the edge. Its other transient, where its step was fine, is not run again, and its measures stand from the run before. A rerun of that transient at the same step gave the same values to within 0.002% (reports/cost.md). reports/step_study.md runs the U1 point at fixed shares of its edge. In its run at a4138ec, driven by the written edge, a tenth of the edge is 0.78% off the converged value, a twentieth 0.18% and a fortieth 0.05%. A point kept at its first step is therefore within about 0.2%, and a rerun point within about 0.05%. The rerun's step also stays within a twentieth when the first run measured the edge up to twice too long. A point is rerun for its step at most twice, and a point that would need a third rerun fails its table. The estimate cannot set the step in advance, because it ignores the input ramp. It gives buf_1's fall at 388.2 ns and 0.5 fF as 0.204 ns against 10.38 ns in the table, and a twentieth of that would force about 215,000 steps on the point (finding U3).

A rerun transient of a table or enable point ends one edge after the later of its last slew crossing and its input's upper slew threshold, and not after its first window. The written edge's tail past that threshold moves no output threshold that the rerun measures. Only the edge is measured again, and the first run already showed the output settled at the end of the whole window, so the rerun takes that run's settled check. A disable point's rerun keeps its whole window, because its delay ends at the last crossing of the driver's lag and its final check is made at the end of the window.

At 0.76 V nearly every point of the sample is rerun. With whole windows the sample at revision 7188fa2 cost 0.87 CPU s a table point at 0.76 V, and with the shorter reruns at 2014a9a 0.34 s, against 0.19 s before the rule at 8054d62 (reports/sample.md at each revision). The model load was then 3.3 CPU s of each deck, and the sample loads the models in 225 decks. The model subset removes that load and moves no value. The sample built at e829f48 and at 67c7a0f, side by side on the developers' host with 4 runs each at once, gave the same libraries to the last digit, and CPU per table point of 0.577 s and 0.360 s at 0.76 V and 0.501 s and 0.267 s at 1.8 V. The run of e829f48 ended about 9 minutes after the other, with the host to itself. The host was slower during that run than at 2014a9a, since a deck that only loads the whole section took 3.3 CPU s in an earlier measurement and 6.5 s in one just before it, so only the ratio carries over. Scaled by it, the 0.34 s of e829f48 becomes 0.21 s at 0.76 V. The sample built alone at a892c4e took 0.23 s a table point at 0.76 V and 0.21 s at 1.8 V, and the nine-cell library built at a4ca4c3 took 0.28 s at 1.8 V against 0.42 s at e829f48 (reports/sample.md and reports/library.md). The points rerun for their step are as many as before, 3119 of 3643 at 0.76 V, because no value moved. The written edge's longer span raised the cost again: the sample built at 3d573dc, with 7 runs at once, took 0.49 s a table point at 1.8 V and 0.60 s at 0.76 V, against 0.28 s and 0.39 s at 5a17d1d (reports/sample.md). The cost repair, with held inputs on DC sources, windows that settle from the input's upper slew threshold, coarser first runs and reruns that leave out a transient whose step was fine, took 0.653 of f6cf186's ngspice CPU at 0.76 V and 0.638 at 1.8 V at d79d0e2 on nor3_4, xnor2_1 and buf_1, run side by side, and moved no table value of theirs by more than 0.33% but one delay of nearly zero (reports/cost.md). The library built by make library at 76fe549, with 8 runs at once, took 0.40 CPU s a table point at 0.76 V and 0.31 s at 1.8 V, and 17,649 CPU s of ngspice in 3007 s of wall time. The build at a7aaa38, with 7 runs at once, took 0.83 s and 0.68 s, and 37,329 CPU s in 6232 s (reports/library.md at each revision).

reports/step_study.md also runs ngspice's truncation error control at the window's step, at the U1 point and at the smallest load of the same input. trtol 0.1 gives +0.32% and +0.16% from the converged value, at the cost of the window's run alone. It is not used. The step rule compares the maximum step with the edge, and a control by trtol would need a rule on the steps that ngspice took instead, with a convergence run over every cell and corner, while +0.33% leaves little of the step test's 0.5%. Two other ways were not run: a first step taken from the measured edges of a point's neighbours, which finding V3 costs at 3.5 to 6 times the two runs of the rule where the run keeps its whole window, and a first pass over part of the start grid to seed the rest.

The rule holds for every transient of the build and of its checks: table and refinement points, the direct runs between grid points, the charge points of the pin and three-state output capacitances, the three-state points and the path check. A charge point measures the output that its input moves. Where one of its edges moves no output, as on the enable pin of a three-state output or on that output with its driver off, it measures its own pin. A disable point keeps its output held, so its edge runs from the first time that the holding current falls to half of its on value to the moment at which its lag reaches t_C (Disable time). That edge is never taken shorter than the input's own transition, because the input can couple a step of current into the holding source at a corner of its edge, and ngspice places a time point at each such corner. A path run measures the edge of every net of its path and takes the shortest. The estimate report and the review cases run their points under the rule too.

One runner, ::chillvt::char::step_runs, takes every point of the build and of its checks through the rule. Its callers give it batches of points, each point with its maximum step for each transient, a command that writes the deck of a batch's pending points, and a command that judges one point from its measures. The judge passes the point with its values and the output edge of each transient, asks for a retry with a changed point, or fails it. The runner runs every batch's pass in one pool, compares each passed point's steps with its edges, and reruns the coarse ones. run_tables judges table, refinement and direct points, charge_measures the charge points of the pins and of three-state outputs, and ::chillvt::path::simulate the runs of every timed path of a library in one pool, or of a mapped design.

A failed table point is run again with four times the settling time, at most twice. A point that ran at steps of its own, not the window's, retries at nine tenths of them, because ngspice can fail to converge at one exact step and pass at any other. A refinement point of fa_2 at 1.8 V stopped make library at d79d0e2 so, and tests/step.test step-retry-converges runs it. Each later pass of a batch runs in the folder passN of its folder, with its retried and its rerun points together. A point that still fails after its retries, or that still needs a finer step after two reruns, stops the build, and the message names the table. The build logs each pass's retried points to stderr as points to retry, with the first one's reason, and names them again when their retry passes. Only a point lost after its retries is logged as failed. Table points count each grid point once, and their CPU includes every rerun, so the CPU per table point in the reports compares with earlier runs.

Input edge
----------

Every bench drives its inputs with the written edge of its corner, edges/CORNER.tcl. The record holds the times at which the edge reaches 33 levels of the swing that it travels, from 0 to 1, with its first point at time 0 and its time from the lower to the upper slew threshold equal to 1. The rising and the falling edge have records of their own over the same levels. A bench stretches the record so that its slew time is the index transition times slew_derate_from_library, which is how signoff stretches a written waveform, and its source is a pwl line through those points. The deck parameter ramp holds the time from the first to the last point, and the source takes the rising or the falling record by the direction of its levels.

The written library carries both records as normalized_driver_waveform groups, input_edge_rise and input_edge_fall, each a single row at an input transition of 1 ns over the record's levels, and every input pin names them with driver_waveform_rise and driver_waveform_fall. ::chillvt::edge::check refuses a record whose levels do not start within 0.1% of one rail and end within 0.1% of the other, whose times do not rise with its levels, or whose slew time is not 1. Near threshold the receiving stage switches when its input is near 90% of the swing, so the part of the edge above the upper slew threshold, which the index leaves free, sets the delay, and a shape cut at 95% and stretched back to the rail moves a delay by 6% at the same index value (finding W3). The ends of a record at 0 and 1 are extrapolated from the two levels next to them, because a real edge reaches the rail only in the limit.

OpenSTA's delay calculation for table models does not read normalized_driver_waveform (finding W4). The waveform records how the tables were characterised, and signoff reads it and drives the same edge in its arcs check. bin/chillvt check_edge sets the edges of signoff's inv_1 deck at tt_025C_0v76 beside the bench's points at the same transition, rising and falling, and fails where a point differs by more than 0.1% of the edge's span. bin/chillvt driver_matrix fails where a library's waveforms differ from its corner's record.

The written edge also sets the load that a gate input presents to its driver. Near threshold the receiving transistor's channel forms above the input threshold, and the driver's delay ends before that charge flows, so the charge over the whole swing overstates the load that the delay sees. A receiver whose own output moves within the driving edge takes its gate to drain charge above its threshold, inside the driver's slew thresholds, so the charge to the threshold alone understates the transition that the driver hands on, and the next stage runs fast. rise_capacitance and fall_capacitance are therefore the mean of the charge to the input threshold and the charge to the far slew threshold (Measurements). In make library at b9e6a3b, inv_1 A at 0.76 V takes 1.221 fF to its threshold and 1.414 fF to 80% of the swing on a rising edge, so its rise_capacitance is 1.317 fF, against 1.519 fF over the whole swing. The timed paths, among them inv_1 chains whose nets drive four and eight inputs, set this load against ngspice at every corner (Timed paths). capacitance stays the charge over the whole swing.

Choice of the edge
~~~~~~~~~~~~~~~~~~

A linear ramp holds at 1.8 V and not near threshold, where the receiving transistor turns on near the top of the swing and a real edge slows there (finding U8). No one shape serves every driver, because the time from an edge's 50% level to its last 0.1% depends on the driver and its load (finding W1). bin/chillvt choose_edge therefore runs the driver matrix (below) of the nine library cells, with no library, at tt_025C_1v80 and at the three near-threshold supplies of the supply rule, writes edges/CORNER.tcl for each and writes reports/edge_choice.md.

The candidates are a straight ramp, the edge of inv_1 driving inv_1 at the light load, and the median and the middle of the range of every stage's edge at the corner, level by level. Each edge is taken from its crossing of the input threshold before the median or the middle of the range is formed, because the delay starts there, and the middle of the range is the shape that centres the spread of the tails. A candidate's stage error is its receiver bench's delay against the driven stage. The candidate with the least worst stage error over the rows of the three near-threshold supplies is chosen, then the one with the least median error, then the first by name, so the order in which candidates are given does not matter. Each corner then writes the chosen candidate as formed from its own edges.

.. list-table:: The choice at source revision 8855330 (reports/edge_choice.md), 360 stages at tt_025C_0v92, tt_025C_0v76 and tt_025C_0v61
   :header-rows: 1

   * - edge
     - worst stage error
     - median stage error
   * - middle of the range (chosen)
     - 13.71%
     - 2.86%
   * - median
     - 13.96%
     - 2.16%
   * - inv_1 driving inv_1
     - 18.37%
     - 2.40%
   * - ramp
     - 26.80%
     - 6.45%

One method serves every corner. Taken corner by corner, the median has the least worst error at tt_025C_0v76 (10.13% against the middle of the range's 13.51%) and at tt_025C_0v61 (10.99% against 13.71%), and the edge of inv_1 at tt_025C_0v92 (12.11% against 13.50%), so a choice per corner would lower the worst stage error there by 1.4 to 3.4 points. It is not made, and the worst stage error of the written edge stays above 5% at every corner either way.

Each measured edge is taken at the last crossing of each level, because a driver's input couples a dip of more than 0.1% of the swing into its output before its edge starts (buf_1 at 0.76 V). Falling edges into nor3_4 at the light load stay within 0.5% of the rail for up to ten slew times, because the receiver's rising output couples back into its input, and the middle of the range keeps half of that tail. The written falling edge therefore spans 10.8 slew times at tt_025C_1v80 and 13.0 at tt_025C_0v76, against 1.67 for a ramp, and the windows of the tables grow with it. The window's maximum step stays a share of a straight ramp of the transition, and a rerun ends one edge after the input's upper slew threshold (Decks and runs), so the tail adds steps but coarsens none.

A normalized waveform is scaled to every index value, including the fast values near threshold that no cell makes: at 0.76 V the fastest rising edge of any library cell is 2.59 ns, while inv_1's index starts at 0.0908 ns (finding W5). Those rows are characterised with the same shape at that scale. The driver matrix reaches them only where a driver makes such an edge, so they have no measure of their own.

Driver matrix
~~~~~~~~~~~~~

bin/chillvt driver_matrix ?CORNER LIBRARY NAME? runs the matrix of a written library, of the fixed sample at both of its corners without arguments. Every output of every cell of the library drives, through its first combinational arc in its first side state, both output edges, at a light load (the receiver's input alone) and a heavy load (the receiver's input and 20 fF). The receivers are inv_1 A and the slowest input of nand2_1 and of nor3_4, with their side inputs at their one sensitising state, and each receiver's output drives one inv_1 input. The slowest input is the one whose two edges take longest in a ramp bench at inv_1's estimated transition. A chain in ngspice runs a 10 ps ramp through two inv_1 stages into the driver, so the driver's input is a real edge, and then the driver, the receiver and its inv_1 load. The driven stage is the receiver's delay in that chain, and the driver's transition is measured at the receiver's input.

Three figures stand beside each driven stage. The table figure is the receiver's delay table of its output edge looked up at the driver's measured transition and the inv_1 input capacitance of that edge. Each candidate figure is the receiver and its inv_1 load in a bench of their own, driven by that candidate scaled to the same transition. The differences from the driven stage show the cause of each error: the candidates differ only in the edge, and the table differs from the chosen candidate's bench by the capacitance that stands in for the inv_1 load and by interpolation.

A chain first runs over a window from the delay estimate at a two-hundredth of it as its step, and runs again at a fortieth of its shortest edge over twice the time to its last edge when that step was coarser than a twentieth of the edge. The ramp bench that finds a receiver's slowest input runs once, at a two-thousandth of its window. A chain whose nets have not settled within 2% of their rails runs again with four times the window, at most twice, and then fails. The benches run at a fortieth of the shorter of the input and output slew times over the input edge and four times the driven stage's delay and output transition.

A stage whose table figure misses by more than 5% stands on signoff/pending as sow:driver_matrix:NAME/CORNER/STAGE, with its measured error, as a figure not yet met. It is a limit of tables indexed by one transition and loaded by one capacitance, and the timed paths keep their 10% bound. The inv_1 input capacitance includes charge that flows after the receiver's own delay ends (Input edge), so the table figure at the light load tends to run slow. The flow fails on a stage outside 5% that is not listed, on a listed row whose error is more than 0.5 percentage points from the measured one, and on a listed stage of its library and corner that is within 5%. CI runs the matrix of the fixed sample at both corners and of the committed library.

The flow also runs a ring of 11 inv_1 in ngspice and sets its period beside the library's, eleven times the sum of inv_1's rise and fall delays at one inv_1 input where each stage's output transition equals its input's. The ring repeats the case of inv_1 driving inv_1, which the edge of inv_1 would reproduce exactly, so it is a report and not a measure of the edge (finding W2).

Measurements
------------

Thresholds, slew_derate_from_library and the supply names are read from the kit's tt_025C_1v80 Liberty header.

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - input edge
     - the corner's written edge (Input edge), stretched so that its time between the slew thresholds is transition x slew_derate_from_library
   * - delay
     - input crossing input_threshold_pct to output crossing output_threshold_pct
   * - transition
     - output time between the slew_lower and slew_upper thresholds, divided by slew_derate_from_library
   * - pin capacitance
     - charge delivered by the input source over each edge, divided by the supply, at the first side state of the pin's first arc, the middle transition of that arc's grid and its smallest load. capacitance is the mean of the rise and fall figures.
   * - rise_capacitance, fall_capacitance
     - in the same transients, the mean of two charges, each divided by the part of the swing up to its level: the charge delivered until the pin crosses its input threshold, and the charge delivered until it crosses the far slew threshold, slew_upper_threshold_pct_rise on a rising edge and slew_lower_threshold_pct_fall on a falling one. OpenSTA takes these for each edge as the load that the pin adds to its driver (Input edge).
   * - leakage
     - supply power at a DC operating point at every input state, with gmin 1e-15 S. The default gmin of 1e-12 S puts more current through the node shunts than the devices leak. cell_leakage_power is the mean over the states.
   * - enable delay and transition
     - as delay and transition, from the related input's threshold to the output's, with the output released from the opposite rail as the input starts to move
   * - disable delay
     - from the related input's threshold until the driver's lag reaches the time in which its on current moves the table's load by 10% of the supply, less that time, with the output held at the rail opposite to the driven one (Disable time below). The point fails unless the holding current before the edge flows out of the driven rail and exceeds 1000 times the current with the driver off, taken at a DC operating point with the related input at its disabling level, and unless it is below 10% of its value before the edge at the end of the window. A disable table has one index, the input transition, at the first load of the kit's index. Its rise_transition and fall_transition are scalar zero, as in the kit, because the output leaves for high impedance and has no edge, and OpenSTA warns on a disable arc without them.
   * - three-state output capacitance
     - charge delivered by a source on the output over each edge, divided by the supply, with the driver off, at every input state that turns it off, at the middle transition of the enable arc's grid. The written capacitance is the mean over those states and both edges.

Disable time
------------

Liberty's three_state_disable delay is the time from the enable pin's threshold until the output no longer holds its net. Logic data sheets time the same event as the output disable time. Their test load pulls the output toward the other level, and the time ends when the output has moved a fixed step from its driven level, about a tenth of the supply. chillvt holds the output at the opposite rail instead and takes the step from the holding current, so that the bench needs no test resistor whose value would set the result.

Before the edge the holding source carries the driver's on current I_on. The driver's lag at time t is the integral from the start of the transient to t of 1 - I/I_on, where I is the holding current. It is the time by which the driver has fallen behind its on current, and a test load drawing I_on would by then have taken I_on times the lag from the output. On the table's load C the output would have moved 10% of the supply when the lag reaches t_C = 0.1 VDD C / I_on. The disable time runs from the enable pin's threshold to that moment less t_C, the time in which the on current alone moves the load that far. A driver that stops at once at t_stop lags by t - t_stop, so its disable time is its stop at any load. A driver that fades is timed at the stop of the abrupt driver that leaves the same charge undelivered. C is the first value of the kit's load index, 0.0032537 pF, which includes the output's own capacitance. For slow inputs the driver stops before the enable pin reaches its threshold, and the disable time is negative, which Liberty allows.

The lag is the integral of a bounded current, so a step in the current only bends it, and once the current has fallen below its on value the lag only rises and crosses t_C once. Its crossing is therefore continuous in the input transition. A level of the current itself is not. The input ramp couples a step of current into the held output where it ends, and after the ramp the current decays in a slow tail as the node between the pull-up pfets discharges into the output. A level of the current can therefore be crossed more than once, and which crossing comes last changes between neighbouring input transitions. The rule before this one, the last fall of the holding current to 10% of its on value, put the end of ebufn_2's 1 to Z delay at 0.76 V in that tail, and its cell_fall at 6.98 ns interpolated to 3.77 ns against 1.96 ns from a direct run (finding U2).

The definition and its constants, ::chillvt::char::disable_step_share and the table's load, are the same at every corner. The deck disable_point.sp computes the lag with ngspice's integ, takes its last rising crossing of t_C, and prints the delay.

bin/chillvt disable_study sweeps both disable tables of ebufn_2 at the three near-threshold supplies and sets each point against the line through its neighbours, with the rule before this one and the last fall to 50% of the on value measured in the same transients. In its run at d6af75c (reports/disable_study.md) the lag is continuous at all three supplies. The rule before jumps on cell_fall at all three, and the last fall to 50% misses at 0.92 V near an input transition of 0.14 ns (share 1.05), still after 10 rounds of midpoints.

Timed paths
-----------

sta/paths.tcl lists the fixed paths, and sta/paths holds each path's structural netlist, laid out as Yosys's write_verilog lays out a mapped netlist, so that one reader, ::chillvt::synth::parse_netlist, reads both. A path starts at the input port in, passes through its stages in series and ends on the port out, which drives at least one inv_1 input. The list gives each stage as an instance, its input pin, its output pin and its timing sense. Every other input of a stage is an input port of its own, and every other output of a stage drives nothing. Every instance that is not a stage is an inv_1 load whose input is on a stage's net and whose output drives nothing. ::chillvt::path::bind refuses a netlist that breaks one of these rules, a stage that the library has no timing group for, and a disable arc, which moves nothing downstream (finding U4).

.. list-table::
   :header-rows: 1

   * - path
     - stages
   * - inverters
     - eleven inv_1 in an open chain, each loaded by the next one's input
   * - nand_nor_a, nand_nor_b, nor_c
     - nand2_1 A and B, nor3_4 A, B and C, buf_1 and inv_1
   * - nor_light
     - inv_1 and nand2_1 B each after a nor3_4 whose output drives that one input alone, the drivers whose edges the written edge fits worst (Driver matrix)
   * - xnor_a, xnor_b
     - xnor2_1 A and B in both senses, with inv_1 and buf_1
   * - buffer_data, buffer_enable
     - ebufn_2 A to Z, and TE_B to Z enabling, each into inv_1
   * - mixed
     - eight stages of inv_1, nand2_1, nor3_4, xnor2_1, buf_1 and ebufn_2
   * - and_or_inputs
     - a221oi_1 through A1, A2, B1, B2 and C1 in turn
   * - mux_inputs
     - mux2i_1 through A0, A1 and S in both senses
   * - adder_sum_a, adder_sum_b, adder_carry
     - fa_2 to SUM from A, B and CIN in both senses, and to COUT from each
   * - fanout_four, fanout_eight
     - eight inv_1 whose nets each drive the next stage and three or seven more inv_1 inputs, whose outputs are open, so that the receivers switch within the edge that drives them

bin/chillvt check_path times every path whose cells the library holds, and fails when a timing group of the library other than a disable arc lies on no path. The input is driven by the corner's written edge (Input edge) at the middle value of inv_1's A to Y transition index, and out carries three inv_1 A capacitances beside its inv_1 loads. Each path runs with the input rising and falling. A path whose first stage is an enable runs with the input edge that enables it, once with the other input high and once low, so that both output edges are timed.

OpenSTA reads the library and the netlist, sets the input transition, the load and the case analysis of the side ports, and reports the path from in to out for the run's two edges. OpenSTA carries into a pin the worst transition of every arc into it, including the arcs that case analysis disables. In a run of the check without the disabled arcs, on the sample built at 15dea24, with A held high, xnor2_1's B to Y rising output took the 21.5 ns transition of A to Y at a zero input transition at 0.76 V, against 9.2 ns on its own arc, and the next stage was then timed at 14.7 ns against 8.6 ns in ngspice, which put the path 16.3% slow. The script therefore also disables each stage's arcs from its side inputs and its arc of the other sense with set_disable_timing, so that every path is the single-arc chain that the tables describe (finding V7). Each stage's delay in the report is set against the own lookup of its table at OpenSTA's input transition and load, within 0.1%, so a stage timed from another library's table or read from the wrong line fails (finding V6).

The side ports are tied to the state that the tables record as worst. The build writes ROOT.states.tcl beside each library with each timing group's side states and, at each point of its cell_rise and cell_fall tables, which state was the worst. OpenSTA runs once with a state that gives each stage's edge, and each stage's state is then the worst at the grid point nearest to OpenSTA's input transition and load for that stage, each axis on a log scale. OpenSTA runs again with those states, and that report is the one compared (finding R1).

ngspice runs the same chain of kit netlists with the same input edge, loads and side levels, each run from its own DC state. OpenSTA's delay calculation for table models does not read the library's driver waveform, so a path bench driven by a ramp would set the first stage against tables built on another edge (finding W4). The output of an enable stage floats in its DC state, so it is held at the rail opposite its edge through the operating point and released as the input edge starts, and a run fails unless it is within 1% of that rail then, as in the cell bench. A run fails unless every net of the path crosses its threshold with its edge and settles within 2% of its rail. The path delay runs from the input's threshold to the threshold of out. The transient runs for four times OpenSTA's path delay and output transition after the input edge, under the step rule of the shortest edge of the path's nets. The bound is 10% of the ngspice delay, each path and run.

The mixed path is timed a second time with 2 fF on each of its nets. ::chillvt::path::spef_text writes the capacitances as a SPEF file that OpenSTA reads, with each net's capacitance on its driver pin and each other pin joined to it by a milliohm, because OpenSTA leaves out the pins that no resistor joins to the driver. ngspice places the same capacitances on the same nets.

Mapping, SDF and SPEF
---------------------

synth/small.v is a small combinational design of the project's own: a 4-bit ripple adder, a 2-to-1 mux stage that chooses between the sum and the a input, and an xnor comparator of the mux output with a reference. bin/chillvt check_synth maps it with Yosys (synth -flatten, then abc on the written library with fa_2 given as a cell not to use) onto each written library. The check fails on a Yosys warning other than abc's notice that the network is combinational, matched by its exact line (finding U7), on a mapped cell that the library lacks or that abc was told not to use, and on a constant that no tie cell of the library drives.

OpenSTA reads the mapped netlist with the library, with the middle value of inv_1's transition index on every input and four inv_1 A capacitances on every output, and reports the 20 slowest paths with no warning. It writes SDF for the design and reads it back with no warning. The first stage of the critical path whose arc is unate and whose cell_rise and cell_fall differ by more than 10% is set against its tables: the SDF's IOPATH rise and fall against the own lookup of cell_rise and cell_fall at that instance's input transition and load, within 1%, which catches rise and fall exchanged. OpenSTA writes the two arcs of a pin that is not unate, such as xnor2_1 A to Y, as two IOPATH lines without edges and reads the later one back for both, so the critical path read back with the SDF is slower than without it.

The slowest of the 20 paths that levels of the other inputs can make switch, with every net of the path moving as the report gives, is then timed again by OpenSTA with those levels as case analysis and the arcs off the path disabled, as on the timed paths, and against ngspice of the whole mapped netlist with the other inputs held at their levels. At 1.8 V the critical path itself cannot switch, because its xnor2_1 arc needs a level of b that stops the carry from moving, and the third path is taken. The bound is 10%.

Fanout of four
--------------

bin/chillvt fanout gives each cell's slowest delay at a fanout of four in the committed library at each of its corners, so that a user sees how each cell slows toward and below threshold. The load is four inv_1 A inputs, rise_capacitance for a rising output and fall_capacitance for a falling one, as OpenSTA takes them. The input transition is the one that inv_1 gives at that load when driven by inv_1 at that load. A rising output of inv_1 follows a falling input, so the two transitions are solved together by iteration from the first transition index value, until neither moves by more than a billionth, in at most 100 steps. Each combinational and enable timing group is looked up on both output edges, a negative unate arc at the transition of the opposite input edge, a positive unate arc at that of the same edge, and a non-unate arc at both. Disable groups move no load and are left out. The slowest delay is given with its arc and edge, and with its ratio to the cell's slowest delay at tt_025C_1v80. reports/library.md gives the table and a plot against supply.

One figure is set against a chain in ngspice of a 10 ps ramp, an inv_1, and an inv_1 that drives the cell's input and three more inv_1 inputs, with the cell loaded by four inv_1 and its other inputs at the worst state that the library records at the nearest grid point. The figure is nor3_4's slowest delay at the lowest supply, whose arcs are negative unate, as the chain needs. The table is looked up at the transition that the chain gave at the cell's input, because the first inv_1 of the chain is not itself at a fanout of four. The bound is the timed paths' 10%, and the table of the other output edge at the same point must miss by more than that, so that an exchanged edge fails.

Device sweeps and fits
----------------------

The kit reader lists the model sections of libs.tech/combined/sky130.lib.spice from their .lib and .endl lines, with the files each includes, and classes each as process Monte Carlo (MC_PR_SWITCH set to 1), mismatch (MC_MM_SWITCH set to 1) or plain. For a device it finds the subcircuit in the section's files, the model that its one transistor instantiates and that model's bins. The smallest L at a width is the least lmin of the bins with wmin <= W < wmax, which is how ngspice selects a bin.

device_sweep runs one deck, decks/device_sweep.sp, for each device and temperature, with one model load. The devices are nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt in the plain tt section, at -40, 27 and 125 C, W = 1 um and the smallest L of their bins. The gate sweeps from -0.5 to 1.8 V in 10 mV steps at each drain voltage of 0.05 V and 0.1 to 1.8 V in 0.1 V steps, with bulk and source at 0 V and the signs mirrored for pfets. The sweep starts below zero so that the swing window of a leaky device at 125 C holds points. Each table is written to build/devices as a Tcl dictionary of device, subcircuit, section, temperature, width, length, the gate and drain voltages as magnitudes, and one row of drain currents for each drain voltage, positive where the device conducts. The kit has no nfet_01v8_hvt model, and the flow says so rather than sweeping one.

::chillvt::fit::subvt gives the figures of one table.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - residuals
   * - Vth lin, Vth sat
     - gate voltage at which Id = Icc = 100 nA x W/L, at Vds = 0.05 V and 1.8 V, interpolated in log10 Id between the two points around Icc. The crossing nearest the top of the sweep is taken, so leakage at negative gate voltages does not move it.
     - of the interpolating line at the two points on each side, in decades
   * - swing lin, swing sat
     - inverse slope of log10 Id against Vgs, least squares over the contiguous points below the crossing with Icc/1000 <= Id <= Icc/10, in mV/decade. A window of fewer than 5 points fails and names the device, temperature and drain voltage.
     - of the fitted line, in decades
   * - DIBL
     - (Vth lin - Vth sat) / (1.8 V - 0.05 V), in mV/V
     - none, it is derived
   * - Ion, Ioff
     - Id at Vgs = Vds = 1.8 V, and at Vgs = 0 and Vds = 1.8 V, per um of width
     - none, they are read from the table

The proof runs a second deck for each device and temperature, decks/device_fresh.sp. It spells the subcircuit from the device name it is given and takes L from that subcircuit's own bins, so a mix-up of flavours in device_sweep does not reach it. It sweeps the gate at 1 mV steps at Vds = 0.05 and 1.8 V and runs two operating points for Ion and Ioff. ::chillvt::proof::measure measures Vth and swing on it by the same definitions in code of its own. Every figure of every device and temperature is compared with its fresh value within 3%, and each miss is printed by name with both values.

Corners and grids
-----------------

The library is built at tt_025C_1v80 and at the three near-threshold corners. The fixed sample, inv_1, buf_1, nand2_1, nor3_4, xnor2_1 and ebufn_2, is built at tt_025C_1v80 and at tt_025C_0v76 in CI. The near-threshold supplies are 1.2, 1.0 and 0.8 times the larger of the fitted saturation thresholds of nfet_01v8 and pfet_01v8_hvt at 27 C, rounded to 10 mV, at 25 C, and corners are named as the kit names its own. With the fits of reports/fits.md the larger threshold is pfet_01v8_hvt's 0.7649 V, which gives tt_025C_0v92, tt_025C_0v76 and tt_025C_0v61.

That threshold lies 0.1 mV from the rounding edge between 0.76 and 0.77 V. flows/sample.tcl therefore commits the three supplies with the device and threshold that they came from, and the library's corners follow the committed supplies. bin/chillvt devices, which CI runs on every landing, fails with a message that names the refit threshold, the supplies that it rounds to and the committed ones when they differ, and so do the flows that take the supplies from the fits. Renaming a corner is a change of its own, to flows/sample.tcl, edges/, libs/, signoff/ and signoff/pending together. At tt_025C_1v80 each arc starts on the kit's grid. At a corner where the kit ships no Liberty the load index is the kit's, and the transition index runs from half the shortest to twice the longest output transition that the cells being built give there by the estimate, over their kit load indices and both edges, in geometric steps no more than 2.3 apart. Refinement then adds points on either grid where interpolation needs them.

Delay estimate
--------------

::chillvt::estimate::arc gives the delay and output transition of one arc, side state and input edge at a supply and a load from the fitted device currents alone. The cell's transistors are read from the kit's netlist, and a switch-level solution before and after the edge gives the nodes that switch. Each switching node that drives a gate or the output is a stage, taken in the order the switching reaches it, so buf_1 has two. A stage's pulling network is the set of devices that conduct in the final state and join the node to its rail, nfets to ground for a falling node and pfets to the supply for a rising one. Its effective width is that of a conductance network with each device weighted by W times the fitted L over its own L, so series devices add as 1/W and parallel ones add their widths.

The current a um is taken at Vgs = Vdd and Vds = Vdd / 2. The threshold at that drain voltage is Vth lin - DIBL (Vds - 0.05 V). Below it the current is Icc 10^((Vgs - Vth) / swing sat), anchored at the fitted threshold and never at Ioff. Above it the current is Icc + B (Vgs - Vth)^alpha, where ::chillvt::fit::subvt fits alpha by least squares of log(Id - Icc) against log(Vgs - Vth) at Vds = 1.8 V from Vth + 0.1 V up, and B puts the curve through the current at Vgs = 1.8 V. The two laws meet at Vth. The fits at 27 C serve a corner at 25 C. A supply below the bottom of the swing window of a fit used (3 decades of swing below its saturation threshold), or above 1.8 V, stops the estimate and names the device.

A stage's delay is C Vdd / (2 I) and its output transition is C Vdd / I times the share of the swing between the slew thresholds. A ramp input adds (1/2 - (1 - Vth / Vdd) / (1 + alpha)) of its 0 to 100% time, the alpha-power law delay of a ramp input of Sakurai and Newton, and each later stage takes the previous stage's transition as its input. The capacitance of a node is the load where it is the output, 1.25 fF a um of gate width on it, scaled by the gate length over 0.15 um, and 0.3 fF a um of width for each drain or source on it. Both capacitances are judgements. The gate figure is inv_1's written A capacitance, 0.0020564 pF, over its 1.65 um of gate width. The kit's plain netlists give no drain or source areas, so a diffusion node holds about the overlap capacitance, and 0.3 fF a um is taken for it. ::chillvt::estimate::arc with the source table takes each current from the swept table instead, by interpolation, so that the fit's share of the error can be told from the method's.

The worked point is inv_1 A rising, Y falling, at 0.76 V and 0.00337533 pF, with the nfet_01v8 fits at 27 C of reports/fits.md and a step input.

.. list-table::
   :header-rows: 1

   * - step
     - value
   * - Vth at Vds = 0.38 V: 0.69281 - 0.054211 x 0.33
     - 0.67492 V
   * - current a um: 6.6667e-7 + 3.3533e-4 x (0.76 - 0.67492)^1.8906
     - 3.8446e-6 A
   * - current of the 0.65 um nfet
     - 2.4990e-6 A
   * - capacitance: 0.00337533 pF + 0.3 fF/um x (0.65 + 1.0) um
     - 0.00387033 pF
   * - delay: 0.00387033 pF x 0.76 V / (2 x 2.4990e-6 A)
     - 0.5885 ns

tests/estimate.test requires the estimate to give this figure within 1%. reports/estimate.md sets the estimate beside ngspice at nine supplies from 1.8 V down to 0.8 times the larger threshold. It is made by ``bin/chillvt estimate_report``, which names its run.

Liberty reader and lookup
-------------------------

::chillvt::liberty::read parses a Liberty file into nested lists. A group is a list of its type, its arguments, its attributes and its subgroups. A simple attribute is ``simple NAME VALUE QUOTED`` and a complex attribute or define statement is ``complex NAME ARGUMENTS QUOTED``, where QUOTED records which values were written in quotes. Every group and attribute is kept, including those the reader has no meaning for, and ::chillvt::liberty::write prints them back in the kit's layout with the attributes of a group before its subgroups. Comments and line continuations are read and not kept. ``-cells NAMES`` skips the other cells by brace matching, which still finds an unclosed brace or string in them.

A garbled input stops the reader with the file name and line number. This covers an unbalanced brace, an unterminated string or comment, a missing semicolon in the middle of a line, an entry of index_1 to index_4 or values that is not a number, and a value that is not a number in an attribute read as one (area, the capacitances, max_transition, cell_leakage_power, a leakage_power value, the nominal and operating conditions, the thresholds and the header's defaults). A number past the range of a double, such as 1e999, is not a number here. A statement may end at the end of its line without a semicolon.

Every table of a cell, a group holding values, is checked as it is read against its own indices and those of its template, which must be defined before it. Each index of a table or a template must strictly increase, and an index whose template variable is a transition or a capacitance, such as input_net_transition or total_output_net_capacitance, must hold no negative entry. An index may start at 0. The voltage indices of noise tables run below 0 and are not checked for sign. An index that a table gives must have as many entries as the template's index of the same number. An index that the table leaves out is the template's. The rows of values run over every index but the last, index_1 slowest, and the values of a row over the last index. A fault stops the reader with the file, the line of the row or index at fault (or of the table's opening when the number of rows is wrong), and the cell, pin, timing group and table, as in ``small.lib:30: cell ("one"), pin ("Y"), timing (related_pin "A"), cell_rise ("del_1_2_2"): row 1 has 1 value, expected 2``. bin/chillvt round_trip then exits non-zero and writes nothing. OpenSTA 3.1 as installed reads a table index longer than its template's without a warning, so the reader is stricter there. ::chillvt::liberty::read at revision fe35a4b read each of the 18 Liberty files of the kit's sky130_fd_sc_hd, the two ccsnoise files with tables of three and four indices among them, with no fault, in about 6 s a file and 26 s a ccsnoise file. At revision c4a761d, which added the sign check of the indices, it read all 18 again with no fault, in 12 to 18 s a file and 68 s a ccsnoise file on a host where the reader of f6cf186 took the same time for tt_025C_1v80.

A statement of a type that Liberty knows only as a group, such as cell_rise or timing, must be followed by a brace, and a cell must stand directly in the library group. When a parse fails for a brace, the reader sets each closing brace that starts its line beside the line of the brace that opened its group. At the first that is indented less, it reports the group that is never closed at the line where it opens. A cell found inside another group has the braces of the whole text judged in this way, so a cell that lost its closing brace is named at its opening on a read of the whole file as on a read with ``-cells``. A stray character is reported at its own line. At the first that is indented more, it reports the extra brace at its own line. Where the indentation gives no answer, the message stands where the parse stopped.

::chillvt::liberty::lookup takes a table as ::chillvt::liberty::table returns it and one value for each index. It interpolates bilinearly between the four entries around the point, and outside the grid it extrapolates linearly from the two nearest points of each axis, as OpenSTA's table model does. An axis of one point holds the value along it. ::chillvt::liberty::table_value looks a timing or power group up at a point given by template variable, such as input_net_transition and total_output_net_capacitance, so the template decides which value goes on which index. A table that leaves out an index takes it from its template, and the scalar template holds one value. An index that does not increase, a template that the library lacks and a point without one of the template's variables each stop the lookup.

The reading of the whole tt_025C_1v80 library of the kit is timed in reports/liberty.md, which also holds the SG13G2 example point of "The Liberty File".

Written Liberty
---------------

::chillvt::write_liberty writes build/lib/CORNER/chillvt_CORNER.lib. The header keeps the kit header's values except those it replaces: its own operating_conditions group named after the corner, default_operating_conditions naming that group, nom_process, nom_voltage, nom_temperature, voltage_map at the corner's supply, default_max_transition at the largest transition index, and one lu_table_template for each grid size. Each cell carries area from the kit's LEF, cell_leakage_power, leakage_power with when for each state, pg_pin groups, input pins with capacitance, rise_capacitance and fall_capacitance, and output pins with function, max_capacitance at the largest load index and the timing groups. A three-state output also carries three_state and its capacitance with the driver off. A disable group's tables use a template of one variable, input_net_transition. A comment at the top of the file names the command and the source revision of the run. A missing table or pin figure stops the writer, and no file is written.

Verification
------------

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - checked by
   * - tables against the kit's tt tables at 1.8 V, over the whole library and over the fixed sample
     - median 25% with plain netlists
     - signoff reference, run by CI on signoff/library.toml and signoff/chillvt.toml
   * - tables against signoff's own runs on and between grid points
     - 5% or 2 ps
     - signoff arcs
   * - OpenSTA and Yosys read the library
     - no warning
     - signoff liberty
   * - inv_1 A capacitance against the mean of a 181-point AC sweep at 1 kHz, at both corners of the sample in CI and at every corner of the library's build
     - ratio within 1.10 either way
     - bin/chillvt check_pins
   * - inv_1 A rise_capacitance and fall_capacitance against a second bench that charges the pin from a step through a resistor giving about the charge point's transition, by the same mean of charges, at both corners of the sample in CI and at every corner of the library's build
     - ratio within 1.10 either way
     - bin/chillvt check_pins
   * - inv_1 leakage at A = 0 and A = 1 against the off device alone at the same bias
     - ratio within 1.10 either way
     - bin/chillvt check_pins
   * - ebufn_2 Z capacitance with the driver off against the mean of 181-point AC sweeps at 1 kHz, at A = 0 and A = 1, at both corners of the sample in CI and at every corner of the library's build
     - ratio within 1.10 either way
     - bin/chillvt check_pins
   * - every ebufn_2 timing group (A to Z, enable and disable) of the sample at both corners and of the committed library at tt_025C_1v80 in CI, and of the library's build at each of its corners in make library, at three points between grid points, one in the last interval of both axes, against direct runs of every side state with the written Z capacitance taken off the bench load. These stand in for signoff's ebufn_2 items and for the disable arc, which signoff does not simulate.
     - 5% or 2 ps
     - bin/chillvt check_three_state
   * - ebufn_2's disable tables at the third value of their index, both side states, against a second bench that leaves Z on a 0.1 pF capacitor from the start of the TE_B edge and takes the driver's charge from the move of Z, at both corners of the sample and of the library in the same runs as the row above. The other table's figure must miss the second figure by more than the bound, so that the point catches exchanged tables.
     - 5% or 2 ps
     - bin/chillvt check_three_state
   * - continuity of ebufn_2's disable tables at 0.92, 0.76 and 0.61 V, each of at least 32 input transitions against the line through its two neighbours, with midpoints added where a point misses, for at most 10 rounds
     - 5% or 2 ps
     - bin/chillvt disable_study, run by make library into build/reports/disable_study.md
   * - the disable measure on the waveforms of tests/cases/disable. A tail bump that ends just above or just below 10% of the on value must move the lag by less than 20 ps. A driver that stops at once is set against its hand figure, and a current that never falls and a garbled measure line must fail. The capacitor hold's arithmetic is set against a hand figure driven high and low.
     - 2 ps against the hand figures
     - tests/disable.test
   * - OpenSTA's delay of each fixed path through every timing group but the disable arcs, side inputs at the worst recorded state, against ngspice of the same chain of kit netlists, the input rising and falling, at both corners of the sample and in the committed library at tt_025C_1v80 in CI, and at each corner of the library's build in make library, and the mixed path again with the capacitances of a SPEF file
     - 10% a path and run
     - bin/chillvt check_path
   * - each receiver's table at the driver's measured transition against the driven stage in ngspice, every cell output of the library as driver into inv_1, nand2_1 and nor3_4, at both corners of the sample and in the committed library at tt_025C_1v80 in CI, and at each corner of the committed library with bin/chillvt driver_matrix library
     - 5% a stage, a miss stands on signoff/pending with its error
     - bin/chillvt driver_matrix
   * - the input edge of signoff's inv_1 deck at tt_025C_0v76 against the bench's written edge at the same transition, rising and falling
     - 0.1% of the edge's span at every point
     - bin/chillvt check_edge
   * - OpenSTA's stage delays on every path against the own lookup of the same tables
     - 0.1%
     - bin/chillvt check_path
   * - synth/small.v mapped by Yosys and abc onto each written library, and read by OpenSTA with its critical path reported
     - only the library's cells, no warning but abc's notice of a combinational network
     - bin/chillvt check_synth
   * - the slowest path of the mapped design that its other inputs can switch, OpenSTA against ngspice of the whole mapped netlist, at both corners of the sample and in the committed library at tt_025C_1v80 in CI, and at each corner of the library's build in make library
     - 10%
     - bin/chillvt check_synth
   * - the SDF that OpenSTA writes for the mapped design, read back with no warning, and one instance's IOPATH rise and fall against the lookup of its tables
     - 1%
     - bin/chillvt check_synth
   * - nor3_4's slowest delay at a fanout of four at the lowest supply, from the committed library at inv_1's own transition at that fanout, against a chain in ngspice of a 10 ps ramp, two inv_1 (the second loaded by the cell and three more inv_1 inputs) and the cell loaded by four inv_1, looked up at the transition that the chain gave. The table of the other output edge at the same point must miss, so that an exchanged edge fails.
     - 10%, the timed paths' bound
     - bin/chillvt fanout
   * - the fixed point of inv_1's transitions at a fanout of four, each cell's delays at that load and the slowest of them, on a library of affine tables against hand values, the slowest in both orders, a library without inv_1 or without a pin capacitance, and a gain that has no fixed point
     - 1e-8 relative, and the failures named
     - tests/fanout.test
   * - the near-threshold supplies of the refit against the committed ones, a threshold of 0.7649 V and 0.7645 V against one of 0.7651 V on the pfet and on the nfet
     - the same supplies, and a named failure past the rounding edge
     - bin/chillvt devices and tests/estimate.test
   * - delay and transition at a ten times smaller step, three nor3_4 points at the window's step
     - 0.5%
     - tests/spice.test
   * - delay and transition of slow-input and fast-input points of buf_1 and ebufn_2 A to Z at 0.76 V and fa_2 CIN to SUM at 1.8 V, against runs at a tenth of the steps that the step rule took them at
     - 0.5%
     - tests/step.test
   * - buf_1 A to X fall_transition at the U1 grid entry against 17.741 ns from a fine-step run, tests/cases/steps, in a direct run and in the sample's library at 0.76 V
     - 0.5%
     - tests/step.test and bin/chillvt check_cases
   * - threads of a running ngspice process of the pool, from its own Threads line, and of the same deck with two threads set
     - one, and two
     - tests/spice.test
   * - measures of two nor3_4 points on the model subset against the same deck on the whole tt section
     - equal to the last printed digit
     - tests/spice.test
   * - the step runner on an RC edge of 138.6 ps: a point at 50 ps rerun at a fortieth of its edge, a point at 1 ps kept, a retry while retries are left, a point still coarse after its reruns, a failed measure and an unknown verdict
     - within 5% of a fortieth, and the verdicts named
     - tests/step.test
   * - a point whose deck reads a measure of an earlier plot
     - fails on ngspice's warning
     - tests/spice.test
   * - lookup against OpenSTA's delay calculation on inv_1 of libs/chillvt_tt_025C_1v80.lib, at six points inside, in the last interval and outside the grid
     - 0.1%
     - tests/lookup.test
   * - round trip of the kit header with a221oi_1 and ebufn_2, of a full test library and of the committed written library
     - equal structure
     - tests/liberty.test
   * - fitted Vth, swing, DIBL, Ion and Ioff of every device and temperature against a fresh sweep at 1 mV steps
     - 3%
     - bin/chillvt devices
   * - fit code against hand calculations on a made-up exponential sweep, tests/cases/devices/synthetic.tcl
     - 1 nV for Vth and 1e-6 mV/decade for the swing
     - tests/fit.test

signoff's own runs carry a step bias at slow inputs near threshold. At buf_1 A to X fall_transition at 1015 ns and 43.69 fF, between grid points of the sample at 0.76 V, signoff's arcs item in its run on the sample built at 2014a9a gives 31.93 ns. reports/step_study.md gives 30.469 ns at a maximum step of 0.05 ns and 30.483 ns under the step rule there, so signoff's figure is 4.8% high. Its items at such points pass with less margin than the 5% bound suggests, and the table is the nearer of the two to the converged value.

The figures of the last build of the sample are in reports/sample.md, and those of the library in reports/library.md, each naming its run. Only SIGNOFF PASS, the last line of ``signoff run signoff/chillvt.toml``, is signed off.

Planted faults
--------------

Each planted fault is a patch under tests/faults/ whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project, as a [[fault]] entry of signoff/chillvt.toml names it, and runs the entry's command, which must fail on the value that the patch moves.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - command and what it prints
   * - lookup clamps to the last entry inside the last interval of an axis
     - tests/faults/lookup_clamp.patch
     - ``tclsh tests/all.tcl lookup``, which fails lookup-last-interval and the OpenSTA comparison at the point in the last interval
   * - the swing fit takes the natural log where log10 is meant
     - tests/faults/swing_ln.patch
     - ``bin/chillvt fits``, which prints every swing as a miss against its fresh sweep
   * - device_sweep exchanges the pfet_01v8_lvt and pfet_01v8_hvt models
     - tests/faults/lvt_hvt_exchange.patch
     - the entry sweeps the two pfets again with the patch, and ``bin/chillvt fits`` prints their thresholds as misses. Only the pfet names can be exchanged, because the kit has no nfet_01v8_hvt and a run that crashes is no catch.
   * - the bench of a three-state output places the whole index value on it
     - tests/faults/three_state_load.patch
     - ``tclsh tests/all.tcl spice``, which fails spice-bench-load
   * - a disable state names its table by the level it is driven to, which swaps cell_rise and cell_fall
     - tests/faults/disable_swap.patch
     - ``tclsh tests/all.tcl cell``, which fails cell-three-state-tables
   * - no point is rerun at a finer step, so every transient keeps the window's step
     - tests/faults/window_step.patch
     - ``tclsh tests/all.tcl step``, which fails step-middle-corner
   * - the disable delay does not take off the time in which the on current moves the table's load by 10% of the supply
     - tests/faults/disable_lead.patch
     - ``tclsh tests/all.tcl disable``, which fails disable-abrupt
   * - a timed path takes the side state that was worst at the first point of each delay table, whatever its stage's transition and load
     - tests/faults/path_state.patch
     - ``tclsh tests/all.tcl path``, which fails path-state
   * - the mapping check passes every warning line of abc, not only the known notice
     - tests/faults/abc_warnings.patch
     - ``tclsh tests/all.tcl synth``, which fails synth-log
   * - every bench source drives a falling input with the rising edge's shape
     - tests/faults/edge_swap.patch
     - ``tclsh tests/all.tcl edge``, which fails edge-source
   * - a negative unate arc at a fanout of four is looked up at inv_1's transition of the output's own edge
     - tests/faults/fanout_edge.patch
     - ``tclsh tests/all.tcl fanout``, which fails fanout-delays

Open items
----------

signoff/pending holds one row for each part of the statement of work not built yet and each figure not yet met. A row keyed on an accuracy gate (reference, arcs or paths as the check) fails the check stage, with one exception. signoff's arcs check places the whole index value on a three-state output, on top of the output's own capacitance, so its ebufn_2 A to Z and enable items time a load heavier than the table's by the Z capacitance. Each such item that misses stands as a row keyed on that one item, whose reason starts with 'tool:', gives both loads and both delays, and names bin/chillvt check_three_state, which stands in for it. signoff also sets rise_capacitance and fall_capacitance against the charge over the whole swing, within a factor of 1.35, while the library writes the mean of the charges to the input threshold and to the far slew threshold (Measurements). Such an item that misses would stand as a 'tool:' row that names bin/chillvt check_pins, which sets ebufn_2 TE_B's rise_capacitance and fall_capacitance against a second bench. No such item misses in the sample or in the committed library. scripts/pending.tcl accepts only such rows on arcs items, a delay or slew item naming the three-state check and a capacitance item naming the pin check, and only on items of ebufn_2, the cell that those checks run.

A sow:driver_matrix row names a stage of the driver matrix whose table misses its driven stage by more than 5%, with that error first in its reason (Driver matrix). bin/chillvt driver_matrix fails on a miss that has no row, on a row whose error is more than 0.5 percentage points from the measured one, and on a row of its library and corner whose stage is within 5%.
