# Cost of the table benches

This report sets the table benches of revision d79d0e2 beside those of f6cf186, the revision before the cost repair. The commits after d79d0e2 change the benches only where a point fails, and no point failed in the runs below. Three-state points keep the first step and the held pwl sources of f6cf186, so the runs of cells without a three-state output give the cost of the repair.

## Changes

| change | what it saves |
|---|---|
| An input that a table deck holds at its side level is a DC source, not a pwl source of the written edge. | the 35 breakpoints of each held input in every transient |
| A window ends four estimated delays and transitions after the input crosses its upper slew threshold, and never before the last point of the input edge. Settling was counted from that last point. | the flat tail after a falling input near threshold, whose last 1% of swing takes most of its span |
| A first run takes a two-hundredth of its window as its maximum step, in place of a thousandth. The step rule reruns a point whose step was coarse against its output edge. | most of the first run, which at 0.76 V nearly every point repeats |
| A rerun leaves out a transient of the point whose step was already fine against its edge, and keeps that transient's measures from the run before. | the rerun of the edge that did not need it, which at tt_025C_1v80 is about a quarter of the rerun transients |
| A chain of the driver matrix or the fanout check takes a two-hundredth of its window as its first step, in place of a two-thousandth. Its step rule reruns a chain whose step was coarse against its shortest edge. | most of the first run of each chain, whose window the estimate makes several times too long near threshold |

The first and third change are made at combinational points only. At three-state points they moved ebufn_2's disable times, the integral of the holding current over the window, by up to 2.1 ps, as the last section gives.

## Paired runs

Each pair ran `bin/chillvt -jobs 2 tables CORNER nor3_4 xnor2_1 buf_1` at both revisions at once, with the fits of tests/cases/devices/fits.tcl as build/reports/fits.tcl, on an 8-core AMD EPYC host, each run held to 2 cores of its own by taskset. The first pair at tt_025C_1v80 ran while tests ran on two other cores for part of it, the pair at tt_025C_0v76 while a build of the library used the host's other cores, and the second pair at tt_025C_1v80 with the rest of the host idle. The figures are those that each run printed at its end. A table point counts each grid point once. The points that a run prints also count each rerun.

| pair | corner | revision | ngspice CPU (s) | table points | points rerun at a finer step | CPU a table point (s) |
|---|---|---|---|---|---|---|
| first | tt_025C_1v80 | f6cf186 | 386.5 | 876 | 72 | 0.441 |
| first | tt_025C_1v80 | d79d0e2 | 246.4 | 864 | 854 | 0.285 |
| second | tt_025C_1v80 | f6cf186 | 380.1 | 876 | 72 | 0.434 |
| second | tt_025C_1v80 | d79d0e2 | 232.2 | 864 | 854 | 0.269 |
| first | tt_025C_0v76 | f6cf186 | 973.0 | 1838 | 1667 | 0.529 |
| first | tt_025C_0v76 | d79d0e2 | 635.6 | 1838 | 1838 | 0.346 |

| pair | corner | CPU against f6cf186 | CPU a table point against f6cf186 | goal |
|---|---|---|---|---|
| first | tt_025C_1v80 | 0.638 | 0.646 | at most 0.70, met |
| second | tt_025C_1v80 | 0.611 | 0.619 | at most 0.70, met |
| first | tt_025C_0v76 | 0.653 | 0.653 | at most 0.75, met |

At tt_025C_0v76 both revisions refined every timing group to the same grid. At tt_025C_1v80 the refinement of nor3_4 A to Y ends with one load value fewer than at f6cf186, 12 points, so the point counts differ there by 1.4%, and the ratio a table point stands beside the ratio of the runs.

Earlier pairs of the same command show how far the ratio moves from run to run. Their revisions differ from d79d0e2 only in that a rerun ran both transients of a point again.

| revision | runs at once | corner | CPU against f6cf186 |
|---|---|---|---|
| 36265d7 | four, both corners of both revisions | tt_025C_1v80 | 0.721, 464.9 s against 645.0 s |
| 36265d7 | four, both corners of both revisions | tt_025C_0v76 | 0.668, 1054.0 s against 1578.3 s |
| 2749a12 | four, with two trials of other rerun steps | tt_025C_1v80 | 0.666 |
| 2749a12 | two, three pairs in turn | tt_025C_1v80 | 0.701, 0.663 and 0.698 |
| 2749a12 | two | tt_025C_0v76 | 0.651 |

A run of the change that leaves out fine transients, beside a run of 2749a12 at tt_025C_1v80, took 278.1 CPU s against 288.5 s. Its reruns took 126.3 s against 136.7 s, and no table value moved by more than 0.002%.

## Table values

Every value of the three cells' tables at each grid point that both revisions hold, d79d0e2 against f6cf186, from the paired run at tt_025C_0v76, and at tt_025C_1v80 from the run of the change that leaves out fine transients, whose table benches are those of d79d0e2. The values are those of 36265d7 to the digits given.

| corner | cell | values | median change | worst change | at |
|---|---|---|---|---|---|
| tt_025C_1v80 | nor3_4 | 1488 | 0.0088% | 0.86% | C to Y cell_fall at 0.863 ns and 0.0005 pF, -0.877 ps against -0.885 ps |
| tt_025C_1v80 | xnor2_1 | 1536 | 0.0088% | 0.33% | B to Y cell_fall at 1.5 ns and 0.0005 pF |
| tt_025C_1v80 | buf_1 | 280 | 0.0072% | 0.14% | A to X fall_transition at 0.282 ns and 0.00319 pF |
| tt_025C_0v76 | nor3_4 | 3000 | 0.0018% | 0.11% | B to Y rise_transition at 1076 ns and 0.0013 pF |
| tt_025C_0v76 | xnor2_1 | 3480 | 0.0016% | 0.12% | A to Y cell_rise at 0.092 ns and 0.0005 pF |
| tt_025C_0v76 | buf_1 | 720 | 0.0007% | 0.07% | A to X cell_rise at 0.092 ns and 0.0005 pF |

tests/step.test step-middle-corner and step-nominal hold five points at each corner of the sample, two-stage cells at slow and fast inputs among them, within 0.5% of runs at a tenth of the step that the rule took them at.

## The sample against f6cf186

The fixed sample was built with `bin/chillvt ci` at f6cf186 and at af2cae1, each from the same fits, and every value of their tables records was compared at each grid point that both hold. The sample was not built again after the change that leaves out fine transients, which moved no value of the three cells above by more than 0.002%. Each change stands against its earlier value, in that order.

| corner | cell | values | median change | worst change | at |
|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | 720 | 0.010% | 1.99% | A to Y cell_fall at 1.075 ns and 0.000918 pF, 0.196 ps against 0.192 ps |
| tt_025C_1v80 | buf_1 | 280 | 0.0072% | 0.14% | A to X fall_transition at 0.282 ns and 0.00319 pF |
| tt_025C_1v80 | nand2_1 | 1152 | 0.013% | 0.16% | B to Y rise_transition at 0.053 ns and 0.00132 pF |
| tt_025C_1v80 | nor3_4 | 1488 | 0.0088% | 0.86% | C to Y cell_fall at 0.863 ns and 0.0005 pF, -0.877 ps against -0.885 ps |
| tt_025C_1v80 | xnor2_1 | 1536 | 0.0088% | 0.33% | B to Y cell_fall at 1.5 ns and 0.0005 pF |
| tt_025C_1v80 | ebufn_2 | 700 | 0.0053% | 0.14% | A to Z fall_transition at 1.5 ns and 0.0527 pF |
| tt_025C_0v76 | inv_1 | 1200 | 0.0018% | 0.11% | A to Y fall_transition at 1175 ns and 0.0005 pF |
| tt_025C_0v76 | buf_1 | 836 | 0.0008% | 0.07% | A to X cell_rise at 0.091 ns and 0.0005 pF |
| tt_025C_0v76 | nand2_1 | 2440 | 0.0019% | 0.13% | B to Y rise_transition at 2587 ns and 0.0005 pF |
| tt_025C_0v76 | nor3_4 | 3000 | 0.0018% | 0.12% | B to Y rise_transition at 1175 ns and 0.0013 pF |
| tt_025C_0v76 | xnor2_1 | 3576 | 0.0017% | 0.13% | A to Y cell_rise at 0.200 ns and 0.0005 pF |
| tt_025C_0v76 | ebufn_2 | 1702 | 0.0011% | 0.07% | A to Z cell_rise at 1175 ns and 0.0904 pF |

Two values moved by more than 0.5%, both delays of nearly zero at tt_025C_1v80, by 4 fs and 8 fs. They stand on signoff/pending. Each point was run again alone with the benches of the revision that landed, then at a tenth and at a fortieth of the steps that the rule took it at, over the same windows. At a fortieth, inv_1's cell_fall is 0.1978 ps and nor3_4's -0.8740 ps. The repair's values, 0.1963 ps and -0.8775 ps, lie 0.73% and 0.40% from them, and f6cf186's, 0.192 ps and -0.885 ps, 2.9% and 1.3%, so both values moved toward the converged ones. The pin capacitances moved by at most 0.084%, ebufn_2 TE_B's fall_capacitance at tt_025C_1v80.

## Chains

Each chain ran at revision 2749a12, with a two-thousandth, and with the change alone, both at once, each held to 2 cores of its own while other runs used the host's other cores.

| command | CPU at 2749a12 (s) | CPU with a two-hundredth (s) | largest change of a stage's error |
|---|---|---|---|
| `bin/chillvt -jobs 2 driver_matrix tt_025C_1v80 libs/library/chillvt_tt_025C_1v80.lib library` | 124 | 120 | 0.09 percentage points, fa_2 COUT fall into inv_1 at the light load, +9.83% against +9.92% |
| `bin/chillvt -jobs 2 driver_matrix tt_025C_0v76 libs/chillvt_tt_025C_0v76.lib sample` | 106 | 83 | 0.01 percentage points |
| `bin/chillvt fanout`, its chain of nor3_4 at tt_025C_0v61 | 1.76 | 1.17 | none, 275.03 ns both ways |

The same stages of the matrix miss both ways. The driven stages' delays moved by at most 0.087%.

## Other ways

These ran beside a run of bd32293, whose benches are those of f6cf186, at the same time on the same host.

| change | run | ngspice CPU (s), against bd32293 | result |
|---|---|---|---|
| the moving input as a B source that follows the written points through ngspice's pwl function, which sets no breakpoints | the first table deck of nor3_4 A to Y at tt_025C_0v76 from a run of bd32293, with its inputs rewritten so, against the same deck unchanged | 52.8 against 63.5 | not used. With the B source and a maximum step of a two-hundred-fiftieth of the window, ngspice stepped over a fast input edge and lost the delay measure of nor3_4 at 0.76 V. |
| the first run at a two-hundredth only where the estimated output edge was shorter than forty times the window's step of a thousandth | revision 80abb99, with the first two changes above and this one, at tt_025C_1v80 | 575.8 against 677.9, 0.85 | not used. A first run at the finer step over the whole window costs more than a coarse first run and a rerun over the shorter window. |
| the first run at a hundredth | bd32293 with the first two changes above and this one, at tt_025C_1v80 | 450.3 against 627.2, 0.72 | not used, no better than a two-hundredth |

Two further builds of the sample, against the build of f6cf186 above, decided the three-state points. With a two-hundredth at three-state points too, ebufn_2 TE_B to Z three_state_disable cell_rise at tt_025C_1v80 moved by up to 2.1 ps, -15.86 ps against -13.76 ps at 0.863 ns, and 7 values moved by more than 0.5%. With a thousandth there but DC sources on the held inputs, its cell_fall at tt_025C_0v76 moved by up to 1.5 ps, 65.60 ps against 64.06 ps at 2.45 ns, and 2 values moved by more than 0.5%.
