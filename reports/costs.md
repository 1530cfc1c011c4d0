# Cost of the CI sample

Three changes make the CI sample cheaper. The nominal tables run under ngspice's own error control (`chgtol=1e-20 trtol=1 reltol=3e-5` on the `.option` line, a largest step of a fiftieth of the stop time) in place of a fixed step of a 1,500th of the stop time. The ring decks start their operating point from a nodeset, so that no ring needs gmin stepping. The ring gate of CI runs on a ring of five stages in place of seven, with the study's periods and step. The runs that shift a device and the Monte Carlo samples are unchanged. The time saved pays for the LVF and Monte Carlo gate of XNOR2xp5_ASAP7_75t_L, which now run in `make check`.

## Side by side

Every figure in this section comes from one session on 2026-12-21 on an eight-core host. Two copies of the project ran at the same time, each pinned to two cores of its own with two workers: commit 3e701cd (the former rules) and the cost work at commit 11ef0f5 (the error-controlled nominal rule, and a seven-stage ring with one settling, two measured and one spare period and no nodeset). Each ran `epoch-sentry run --sample`, `epoch-sentry mc --sample` and `epoch-sentry ring --sample` in turn, while the other cores ran other work of the session. The ring gates were then run again side by side, each on two cores of its own: 3e701cd, and commit 2b3af93 with the ring settings of 75dabca (five stages, two settling, five measured and two spare periods, the nodeset) at a hundredth of the period, which is the rule now in use, and at a 300th. The seven-stage ring with two settling, three measured and one spare period, also from 2b3af93, took the two cores of the five-stage run at a hundredth once that had finished, beside the other two. Job-seconds are the sum of the wall times of the jobs (scripts/job_seconds.py over the run folders).

| phase | jobs | job-seconds at 3e701cd | job-seconds now | ratio | target |
|---|---|---|---|---|---|
| nominal tables of the six sample cells at tt_0p70 and ss_0p50 | 60 | 940 | 554 | 0.59 | 0.6 |
| runs that shift a device, with their zero-shift runs (three LVF cells) | 58 | 593 | 619 | 1.04 | |
| Monte Carlo gate (three LVF cells) | 21 | 249 | 240 | 0.96 | |
| ring gate, pair part of AOI21xp5_ASAP7_75t_SL at ss_0p50 | 64 and 60 | 1,244 | 548 | 0.44 | 0.55 |

The nominal tables took 782 s of wall time at 3e701cd and 612 s now on their two cores, where the LVF jobs that follow them are the same. The ring gate took 623 s against 276 s.

| rule | accepted points per transient |
|---|---|
| nominal, fixed step of a 1,500th (3e701cd) | 1,521 |
| nominal, error control | 631 on the mean, 456 (INVx2_ASAP7_75t_R at ss_0p50) to 871 (XNOR2xp5_ASAP7_75t_L at tt_0p70) per cell and corner |
| shifted, a 750th with cubic crossings | 804 at 3e701cd, 805 now |
| Monte Carlo samples | 776 at 3e701cd, 768 now |
| ring, a hundredth of the period, two settling, five measured and two spare periods | 1,022 per ring with seven stages, 1,035 with five |

The error control costs more per accepted point than the fixed step, so 41% of the points took 59% of the time. Looser tolerances were tried on the grids of the step study's reference runs (four cells): `reltol=1e-4`, `trtol=3` and `trtol=7` each missed the step check's bound on 3 to 49 of 224 values, so the rule keeps `reltol=3e-5` and `trtol=1`.

## Ring gate

A ring costs about the square of its length, because its step cost grows with its stages and the number of its rings with its devices. Fewer periods were tried first on the seven-stage ring and rejected, because the figures moved by more than 1% from 3e701cd's or the cost stayed above the target.

| ring | job-seconds | ratio | sigma_df (MHz) | exact prediction (MHz) | pair part | Eq. 3.5 as written (mV) | Eq. 3.5 on the pair part (mV) | sigma_df against prediction | Eq. 3.5 on the pair part against the input |
|---|---|---|---|---|---|---|---|---|---|
| 7 stages, 2 + 5 + 2 periods, 3e701cd | 1,244 | 1 | 13.666 | 13.435 | 0.744 | 12.01 | 10.63 | +1.7% | +2.3% |
| 7 stages, 1 + 2 + 1 periods, no nodeset | about 730 | 0.59 | 13.653 | 13.233 | 0.751 | 12.13 | 10.83 | +3.2% | +4.2% |
| 7 stages, 2 + 3 + 1 periods, nodeset | 818 | 0.66 | 13.664 | 13.354 | 0.730 | 12.16 | 10.72 | +2.3% | +3.2% |
| 5 stages, 2 + 5 + 2 periods, nodeset (in use) | 548 | 0.44 | 26.970 | 25.198 | 0.733 | 12.74 | 11.38 | +7.0% | +9.5% |
| the same at a 300th of the period | 1,475 | | 27.023 | 25.281 | 0.734 | 12.70 | 11.36 | +6.9% | +9.3% |

With four periods the recovery on the pair part moved 1.9% from 3e701cd's and the prediction 1.5%, against the 1% the same ring must keep. The five-stage ring has twice the sigma_df of the seven-stage one, because each stage is a larger share of its period, and both gate errors stay within their 15% bounds with the pair part at 0.733. Its errors are larger than the seven-stage ring's, and 50 samples give 250 paired differences in place of 350, so the gate has less margin: Eq. 3.5 on the pair part reads 9.5% high where 15% fails. At a 300th of the period every figure moved by under 0.5%. The nodeset left the period of a ring unchanged to seven digits (tests/unit/test_ring.py), and it took away the gmin stepping that cost about a sixth of a ring job.

## make check

Each `make check` below ran `.ci/run` on a clean clone, pinned to two cores with WORKERS=2 and an empty HOME. The run at bdc4553 carries the former rules with the repairs of the second fault round, and it ran while the other cores ran the step study and the side-by-side copies. The run at 75dabca carries the rules now in use and XNOR2xp5_ASAP7_75t_L's LVF. It ran once on a quiet host and once while the other six cores ran `make library` with six workers.

| phase | bdc4553, other cores busy (s) | 75dabca, quiet host (s) | 75dabca, other cores busy (s) |
|---|---|---|---|
| unit tests | 69 | 88 | 83 |
| characterisation | 789 | 899 | 979 |
| step check | 156 | 162 | 162 |
| Monte Carlo gate | 154 | 242 | 259 |
| state choice study | 29 | 19 | 26 |
| ring gate | 609 | 231 | 239 |
| tests on the built sample | 44 | 35 | 35 |
| whole make check | 31 min 23 s | 28 min 32 s | 30 min 19 s |

On the quiet host XNOR2xp5_ASAP7_75t_L's LVF added 110 s to the characterisation and 88 s to the Monte Carlo gate against bdc4553, and the step check now also holds its moments (200 values, worst 0.49 of the bound). The cheaper nominal tables and ring gate paid for it. Both runs at 75dabca ended in SIGNOFF PASS with their three planted faults caught. The busy cores made this run 6% slower than the quiet one, far less than the factor of 1.6 between 29 min 8 s and 46 min 11 s that an earlier session measured on another host, so the 50-minute cap holds with room on this host.

## Library

`make library` with LVF at six corners is projected at about 148,000 job-seconds, or 5.1 hours on eight cores with eight workers. The projection counts the transients of all 18 cells at the six corners from the grids and the netlists (33,930 nominal and 565,404 shifted transients) and prices them at the seconds per transient of the side-by-side run above, taking each kind's figures at tt_0p70 for the three kit corners and at ss_0p50 for the three corners at 0.50 V. The shifted runs of OAI22xp5 and MAJIxp5, and every shifted run at tt_0p70, have no measured price, so they take the kind's nominal price times 1.18, the mean ratio of shifted to nominal seconds per transient of the three LVF cells at ss_0p50. The Monte Carlo gate is taken at 0.39 of the LVF job-seconds, as in the CI sample. The runs that shift a device are 70% of the total, and the nominal tables 3%.

## Cost per transient at commit b2da406

This section records one run of `.ci/run`, which calls `make check`, on a clean clone of commit b2da406 on 2026-12-20. The run was pinned to two cores with WORKERS=2 and an empty HOME. The figures are build/report/costs.csv of that run. Seconds are the wall time of each job's ngspice process with two jobs running side by side, and a transient includes its `reset` and its measurements. The nominal jobs add one calibration transient each, and the shifted rows include the zero-shift jobs.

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
