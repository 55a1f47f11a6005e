# chill-vt

chill-vt characterises sky130_fd_sc_hd cells with ngspice 45 and writes Liberty that OpenSTA and Yosys read. It is built for supplies near and below the transistor threshold, where the kit ships no Liberty. It sweeps the kit's devices and fits their subthreshold figures. The library holds inv_1, buf_1, nand2_1, nor3_4, xnor2_1, mux2i_1, a221oi_1, fa_2 and the three-state buffer ebufn_2 at tt_025C_1v80 and at the near-threshold corners tt_025C_0v92, tt_025C_0v76 and tt_025C_0v61, on the kit's plain netlists. The near-threshold supplies are 1.2, 1.0 and 0.8 times the fitted saturation threshold of pfet_01v8_hvt, and flows/sample.tcl commits them with that threshold. A fixed sample of inv_1, buf_1, nand2_1, nor3_4, xnor2_1 and ebufn_2 is built at tt_025C_1v80 and tt_025C_0v76 in CI. Transient windows and near-threshold grids come from a delay estimate, and a point whose step was coarse against an output edge that it measured runs again at a finer step. Each deck of a cell loads only the kit's model subcircuits of the devices that the cell instantiates. Every bench drives its inputs with the corner's written edge, edges/CORNER.tcl, which a driver matrix of the library's cells chooses and which each library carries as normalized_driver_waveform. Every table comes from the project's own ngspice runs.

## Commands

Two commands do all set-up on a fresh machine, from the repository's root.

| command | what it does |
|---|---|
| `make library` | installs the Debian packages it uses, checks the tools, sweeps and fits the devices, characterises the library's cells at its four corners and writes build/library/CORNER/chillvt_CORNER.lib, then checks the pin figures of the build against their second methods, runs the ngspice checks of the build at each corner (the ebufn_2 timing groups against direct runs, the timed paths of sta/paths.tcl and the sensitized path of synth/small.v mapped by Yosys), which stop it on a miss as in CI, and runs the disable study at the three near-threshold supplies into build/reports/disable_study.md |
| `make check` | the same set-up, then the tests, the device sweeps with their fits and fit proof, the fixed sample built afresh at both corners with its pin checks, the ebufn_2 timing groups against direct runs and the timed paths of sta/paths.tcl through every timing group against ngspice, in the sample and in the committed library at tt_025C_1v80, the driver matrix of the input edge in the sample and in the committed library at tt_025C_1v80, synth/small.v mapped by Yosys onto the sample's libraries and each corner of the committed library with its SDF, and its sensitized path against ngspice in the sample and in the committed library at tt_025C_1v80, each cell's slowest delay at a fanout of four in the committed library with one figure against ngspice, the cases of tests/cases/steps against the sample's tables, `signoff run signoff/chillvt.toml` on what was just built with signoff's input edge set beside the bench's, and `signoff run signoff/library.toml` on the committed library at its four corners |

`make library JOBS=4` limits the number of ngspice runs at once. JOBS takes a positive whole number, and by default it is the processor count. A build writes into build/library.partial and replaces build/library only when it is complete, so a stopped build leaves the last library, its tables and its runs as they were. A build that fails or is stopped keeps only the ngspice runs of its partial folder and says that the folder is incomplete. .ci/run calls `make check`.

## Tools

| tool | version | used for |
|---|---|---|
| tclsh with tcllib | Tcl 8.6, tcllib 2.0 | the package, its flows and tests |
| ngspice | 45 | every simulation |
| OpenSTA (`sta`) | 3.1 as installed | reading the written Liberty, through signoff, the delay calculation that the lookup test compares with, the timed paths, and the SDF of the mapped design |
| Yosys | 0.69 as installed | reading the written Liberty, through signoff, and mapping synth/small.v onto each written library with abc |
| signoff | as installed | the project's sign-off |
| GNU time, coreutils, procps, util-linux, git, patch | Debian packages | run times of each ngspice run, stdbuf for line-buffered ngspice output, pkill to stop the other runs when one fails, setpriv so that each ngspice run ends with the flow that started it, the source revision, planted faults |
| TclX | Debian package tclx8.4 | the flow's trap of SIGINT, SIGTERM and SIGHUP, which ends its ngspice runs |
| gnuplot | Debian package gnuplot-nox | the plots of reports/fits.md, reports/estimate.md and reports/library.md, drawn by `bin/chillvt fits_report`, `estimate_report` and `library_report` only. Set-up does not install it, because CI draws no plot. |

The kit is read where it is installed, from `$PDK_ROOT/sky130A`. Set-up installs tcl, tcl8.6, tcllib, tclx8.4, time, coreutils, procps, util-linux, git and patch with apt when they are missing and it runs as root. It stops with a message naming the tool when ngspice 45, sta, yosys or signoff is not on PATH, when ngspice is not version 45, or when `$PDK_ROOT` does not hold sky130_fd_sc_hd. Nothing is built or checked after such a stop.

## Sign-off

`signoff` is a tool that the project needs. `signoff run signoff/chillvt.toml` simulates the written library again and judges it. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failed item stands on the pending list.

signoff/pending lists every part of the statement of work that is not built yet and every figure not yet met. `make check` prints it first. A row for an accuracy gate (the kit median, the tables between grid points, the timed paths) fails the check. The one exception is a signoff arcs item of ebufn_2 that signoff times at a heavier load than the table's, because its bench places the whole index value on the three-state output. Such an item stands as a 'tool:' row, and `bin/chillvt check_three_state` stands in for it. A timing group that misses between grid points is left out of the written library, and the check fails unless it is listed.

## Results

The library is committed as libs/library/chillvt_CORNER.lib, one file a corner, and reports/library.md gives its cost, grids, signoff figures, own checks, the median error of each cell against the kit at tt_025C_1v80, and each cell's slowest delay at a fanout of four against supply. The written libraries of the fixed sample are committed as libs/chillvt_tt_025C_1v80.lib and libs/chillvt_tt_025C_0v76.lib, and signoff compares them with the ones just built. Beside each library, ROOT.states.tcl records the side state that was worst at each point of each delay table, which the timed paths tie their side inputs to. reports/sample.md gives their figures with the driver matrix and the ring, reports/edge_choice.md the choice of the input edge, and reports/step_study.md the step convergence behind the step rule. reports/ holds the short reports, each naming the run that made it. doc/manual.rst describes the method, and doc/design_review.rst the review findings and what covers each.
