# Cost per transient of the CI sample

This report records one run of `.ci/run`, which calls `make check`, on a clean clone of commit 86cff6f on 2026-12-20. The run was pinned to two cores with WORKERS=2 and an empty HOME. The figures are build/report/costs.csv of that run. Seconds are the wall time of each job's ngspice process with two jobs running side by side, and a transient includes its `reset` and its measurements. The nominal jobs add one calibration transient each.

| cell | corner | step rule | jobs | transients | accepted points per transient | seconds per transient | microseconds per accepted point |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | tt_0p70 | nominal | 1 | 57 | 1,520 | 0.149 | 97.6 |
| INVx2_ASAP7_75t_R | ss_0p50 | nominal | 1 | 71 | 1,521 | 0.149 | 97.9 |
| INVx2_ASAP7_75t_R | ss_0p50 | shifted | 4 | 560 | 512 | 0.073 | 142.4 |
| NAND2xp5_ASAP7_75t_L | tt_0p70 | nominal | 2 | 114 | 1,520 | 0.161 | 105.6 |
| NAND2xp5_ASAP7_75t_L | ss_0p50 | nominal | 2 | 142 | 1,521 | 0.198 | 130.2 |
| NAND2xp5_ASAP7_75t_L | ss_0p50 | shifted | 8 | 1,120 | 517 | 0.095 | 183.5 |

Characterisation of the two cells (18 jobs, 2,064 transients) took 110 s, against 267 s for 3,402 transients in the run of the first cells, which used the Gear rule and LVF at both sample corners. The step check took 26 s and the whole of `make check` 3 min 1 s.

A shifted transient costs about half a nominal one. Its accepted points are a third of the nominal count, but each point costs more, because the steps after every marker corner are short and every transient still pays for its `reset`.
