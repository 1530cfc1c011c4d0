# First cells of the CI sample

This report records one run of `.ci/run`, which calls `make check`, on a clean clone of commit 080391e on 2026-12-20. The run was pinned to two cores, so WORKERS was 2, and HOME was an empty folder. It characterised INVx2_ASAP7_75t_R and NAND2xp5_ASAP7_75t_L at tt_0p70 and ss_0p50, with NLDM and LVF tables on the full grid, and then ran the tests on the built sample, `signoff run signoff/phase1_sample.toml` and the pending-list check.

## Time

`make check` took 5 min 6 s. Characterisation took 267 s of it (30 jobs, 3,402 transients), and signoff about 30 s, of which 20 s went to the planted fault.

## Cost per transient

Each figure is the wall time of a cell's ngspice runs at a corner over the number of transients, with two runs in parallel on the two cores. A transient here includes its `reset` and measurements, and every deck adds one calibration transient.

| cell | corner | jobs | transients | seconds | seconds per transient |
|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | tt_0p70 | 5 | 509 | 64.6 | 0.127 |
| INVx2_ASAP7_75t_R | ss_0p50 | 5 | 635 | 96.9 | 0.153 |
| NAND2xp5_ASAP7_75t_L | tt_0p70 | 10 | 1,018 | 156.6 | 0.154 |
| NAND2xp5_ASAP7_75t_L | ss_0p50 | 10 | 1,270 | 201.7 | 0.159 |

These costs are two to three times the plan's figures for INVx2 and NAND2xp5. The transients use Gear integration with a largest step of a thousandth of the stop time, and each one includes a `reset`. Five of the 3,402 transients stopped short with "timestep too small" at the NAND2xp5 stack node and finished on their first retry with a finer step.

## Sign-off

The verdict was SIGNOFF OPEN. The arcs check passed all 54 items. Its largest error was 3.6% (15.3 ps) on the INVx2_ASAP7_75t_R fall slew at ss_0p50 between grid points (1,920 ps input, 8.64 fF). The kit median error at tt_0p70 was 2.5% against the plain-netlist bound of 25%. ss_0p50 was not compared with the kit, because the kit ships no tables at 0.50 V. The eight open items are the four sample cells that are not built yet, which stand on signoff/pending. The lock check found no locked folder beside the clone, so it compared nothing in this run.

signoff simulates no LVF table. The bench's own checks of figures that signoff does not re-simulate gave these results.

| check | point | second run | bench |
|---|---|---|---|
| INVx2_ASAP7_75t_R cell_fall sigma | ss_0p50, 40 ps, 5.76 fF | 2.730 ps | 2.729 ps (decks), 2.724 ps (Liberty) |
| INVx2_ASAP7_75t_R pin A capacitance, rise and fall | tt_0p70, 40 ps, 5.76 fF | 1.1740 and 1.1741 fF | 1.1739 and 1.1738 fF |

In signoff's run of the planted fault shift_wrong_polarity on a copy, the bench's sigma at the same point was 1.910 ps, 0.699 of the hand value, and the test failed as it must.
