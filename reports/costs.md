# Cost per transient of the CI sample

This report records one run of `.ci/run`, which calls `make check`, on a clean clone of commit b2da406 on 2026-12-20. The run was pinned to two cores with WORKERS=2 and an empty HOME. The figures are build/report/costs.csv of that run. Seconds are the wall time of each job's ngspice process with two jobs running side by side, and a transient includes its `reset` and its measurements. The nominal jobs add one calibration transient each, and the shifted rows include the zero-shift jobs.

| cell | corner | step rule | jobs | transients | accepted points per transient | seconds per transient | microseconds per accepted point |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | tt_0p70 | nominal | 1 | 57 | 1,520 | 0.190 | 125.1 |
| INVx2_ASAP7_75t_R | ss_0p50 | nominal | 1 | 71 | 1,521 | 0.173 | 113.8 |
| INVx2_ASAP7_75t_R | ss_0p50 | shifted | 5 | 630 | 1,521 | 0.198 | 130.1 |
| NAND2xp5_ASAP7_75t_L | tt_0p70 | nominal | 2 | 114 | 1,520 | 0.170 | 111.9 |
| NAND2xp5_ASAP7_75t_L | ss_0p50 | nominal | 2 | 142 | 1,521 | 0.182 | 119.8 |
| NAND2xp5_ASAP7_75t_L | ss_0p50 | shifted | 10 | 1,260 | 1,521 | 0.224 | 147.0 |

Every run takes the trapezoidal rule at a fifteen-hundredth of the stop time, so every transient accepts about 1,520 points. A shifted transient costs a little more per point than a nominal one, because its deck carries a vector of threshold shifts and sets one more parameter before each `reset`.

Characterisation of the two cells (20 jobs, 2,274 transients) took 242 s, the step check 89 s, the Monte Carlo gate 169 s, and the whole of `make check` 10 min 22 s.

An earlier run of the same sample, at commit 86cff6f with the shifted runs at a fiftieth of the stop time under marker windows, took 0.073 s (INVx2_ASAP7_75t_R) and 0.095 s (NAND2xp5_ASAP7_75t_L) per shifted transient, and 3 min 1 s for `make check`. That rule was dropped because its LVF moments missed (reports/step_study.md).
