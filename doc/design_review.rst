Design review
=============

Before any design work the plan went to reviewers who saw only the specification and the plan, and who worked concrete cases in ngspice 45 with the kit's netlists. Later changes to the architecture go through the same step. Each finding is kept here with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names its row on signoff/pending.

Review of the phase 1 plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 7-stage OAI22xp5_R ring at tt_0p70: the pair state is only 1.2 times slower than the default, per-stage m is 1.14, and sigma_f across samples is 44% above Eq. 2.3.
     - high
     - m is defined per stage from sensitivities, Eq. 2.3 is judged against the scan spread within each sample, and the inhomogeneous stage carries an extra load on its input node.
     - The ring gate of every make check (the pair part of AOI21xp5_ASAP7_75t_SL at ss_0p50), and the scan part of the same cell in reports/ring_scan.md. The study of every cell is not built yet (bench:ring_study).
   * - 2
     - MAJIxp5_SL from B at 320 ps and 0.36 fF has a delay of -4.1 ps, so sigma interpolated as a ratio to delay changes sign. A device change reverses sign between grid points at 0.50 V.
     - high
     - Sensitivities are taken on the full NLDM grid and sigma is never interpolated. A reduced grid needs the grid study first.
     - LVF runs on the full grid (variation.py). The grid study is not built yet (bench:grid_study).
   * - 3
     - MAJIxp5's pair swaps an nMOS and a pMOS device, so Eq. 3.5 with the nMOS k reads 66% high.
     - medium
     - MAJIxp5 is left out of the recovery and compared with the two-polarity prediction.
     - tests/unit/test_ring.py (the pair detection of MAJIxp5 in every flavour reports an nMOS and a pMOS device swapped at once, and a mixed pair is held on sigma_df against its exact prediction only). Its ring study is not built yet (bench:ring_study).
   * - 4
     - A polarity swap in a shared lookup scales linear and Monte Carlo sigma alike, so the Monte Carlo gate cannot catch it.
     - medium
     - A hand calculation of INVx2_ASAP7_75t_R cell_fall sigma takes device polarities from the model names in the kit's netlist text, and the planted fault shift_wrong_polarity must fail it.
     - tests/build/test_hand_sigma.py, [[fault]] shift_wrong_polarity (bench sigma falls to 0.699 of the hand value).
   * - 5
     - Rebuilding LVF and Monte Carlo in a fault's copy adds 20 to 50 minutes on 2 cores.
     - high
     - The polarity fault runs one arc at one grid point, and the sqrt(2) fault recomputes the recovery from the frequencies that the ring gate stored in the build.
     - signoff's faults check of every make check (both faults caught in 30 s, reports/ring_pair.md).
   * - 6
     - CI took 65 to 93 minutes on 2 cores when every cell was costed as INVx2.
     - high
     - Costs are measured per cell and corner, and make check prints its time.
     - build/report/costs.csv, the timed make check in reports/skeleton_sample.md.
   * - 7
     - A sigma from 50 samples fails a 15% gate by noise one time in seven.
     - medium
     - Any sigma taken across samples uses 200 samples.
     - The Monte Carlo gate (epoch-sentry mc, 200 samples per checked point). The ring study is not built yet (bench:ring_study).
   * - 8
     - A locked signoff folder without a pending file could lock an empty pending list.
     - not confirmed
     - None needed. The lock carries no pending file, and signoff's lock check passes with the project's own rows.
     - The lock check of every signoff run.
   * - 9
     - A load on the output of the inhomogeneous stage cannot give m of 10 (AOI21xp5_SL, m stays near 1.6).
     - high
     - The extra load sits on the stage's input node, and the period is measured at a node that swings fully.
     - reports/ring_scan.md (the load search of AOI21xp5_ASAP7_75t_SL on the input of stage 0, period at n3).
   * - 10
     - Eq. 3.5 as written reads about 34% high on AOI21xp5's pair, because devices outside the pair carry much of the variance.
     - high
     - Eq. 3.5 is also applied to the pair part, and a pair whose pair part is under half is not separable.
     - The ring gate of every make check (Eq. 3.5 as written +15.6%, on the pair part +2.3%, pair part 0.744 at ss_0p50).
   * - 11
     - The load search cannot reach m of 15 (AOI21xp5_SL saturates near 13).
     - high
     - The doubling stops when the loaded stage's sigma grows by less than 5%, and a study fails only under m of 8.
     - reports/ring_scan.md.
   * - 12
     - An Eq. 2.3 gate at 15% fails a correct bench 27% of the time at m of 13.
     - high
     - The scan spread uses divisor N - 1, and the gates hold the exact prediction and the shared-device form.
     - tests/unit/test_ring.py (both definitions on a synthetic ring whose answers the test works out, where a divisor of N fails), reports/ring_scan.md.
   * - 13
     - m depended on which far stage was the reference (12.1 to 15.2 at ss_0p50).
     - medium
     - sigma_x is the root mean square of the stage sigmas 2 to 5 positions after the load.
     - reports/ring_scan.md (the stage sigmas at every position beside m).
   * - 14
     - The CI recovery gate at tt_0p70 sits on the separability limit (pair part 0.51).
     - high
     - The CI ring gate runs at ss_0p50 (pair part 0.73).
     - The ring gate of every make check (pair part 0.744).

Review of the changes made with the first cells
-----------------------------------------------

While the first cells were being built, one reviewer who saw only the specification, the plan and a note of the changes worked cases through them: job reuse keyed by a hash, a longer slew index at the lowered supply, the stop time of each transient, and three rules for parts not built yet. The reviewer ran ngspice on the kit's netlists at the corners named below, and ran neither signoff nor the bench's own code.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The slew-range check also reads the kit corners, whose index stopped at 320 ps. INVx2_ASAP7_75t_R at 92.16 fF gives a 433 ps rise slew at tt_0p70 and 686 ps at ss_0p63.
     - high
     - Every corner's slew index keeps doubling until it passes the longest output slew of its library, at the kit corners too. The kit's 320 ps points are all still in the index, and signoff's reference check passed with the longer tables.
     - The slew-range check of every run (bench.check_slew_range, tests/unit/test_bench.py).
   * - 16
     - Transients abort with "timestep too small" at the stack node of NAND2xp5 and XNOR2xp5 (for example XNOR2xp5_L at tt_0p70, A with B=0, 10 ps and 23.04 fF). The abort depends on the step sequence.
     - high
     - A transient that stops short is run again in the same session with its largest step divided by 8, at most twice, and the number of retries is recorded. A transient that is still short fails the job. Gear integration is used.
     - tests/unit/test_runs.py (a case short after every retry fails the job). In the make check run of reports/skeleton_sample.md, 5 of 3,402 transients needed one retry.
   * - 17
     - A Monte Carlo group has about two strongly correlated points, so an exactly linear cell fails a group 0.25% of the time, the CI sample 7.6% and the library 93%, and a fixed seed keeps a false miss.
     - medium
     - The draws are whitened: each device's 200 draws have a sample mean of exactly zero and the draws a sample covariance of exactly the identity, so the linear part of the model is reproduced exactly and the gate measures the curvature, the interactions and the higher orders.
     - tests/unit/test_montecarlo.py (means within 1e-12 of zero and covariance within 1e-12 of the identity), the Monte Carlo gate of every make check.
   * - 18
     - The longer slew index at ss_0p50 raises the CI transient count, and the plan's per-corner cost ratio of up to 2.2 takes CI past 50 minutes.
     - medium
     - make check prints its time on every CI run, and the LVF cells and corners of the sample are set in config/sample.toml.
     - The timed make check in reports/skeleton_sample.md.
   * - 19
     - The job hash left out the ngspice executable and its start-up script. A copied spinit with one more line moved a NAND2xp5_L slew from 77.79 to 77.92 ps with every hashed input unchanged.
     - low
     - The stamp also covers the bytes of the ngspice executable and its spinit, and runs go without SPICE_* and NGSPICE_* settings.
     - tests/unit/test_runs.py (a changed start-up script changes the stamp).
   * - 20
     - A slew index set per flavour would stop the L and SL libraries at 640 ps at tt_0p50 while R cells reach 836 ps.
     - low
     - One slew index per corner, checked against the tables of every flavour at that corner.
     - The slew-range check reads every written library of a corner.

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Pooling the Monte Carlo gate over all cells lets a cell whose sigma is half the true value pass (13.9% over 117 points).
     - high
     - The 15% bound applies to each cell, pin, arc class and corner.
     - The Monte Carlo gate (one figure per cell, pin, table and corner), tests/unit/test_montecarlo.py.
   * - 22
     - Resuming finished jobs after a change of model file reuses old measurements, so the drift report sees nothing.
     - high
     - A job is reused only when its stamp matches a hash of the deck, netlist, model file, OSDI binary, .spiceinit, ngspice executable and start-up script.
     - tests/unit/test_runs.py (one byte added to a copied model file runs the job again).
   * - 23
     - Rows missing from a run join the rows outside the sample as "not compared", so a lost table passes the drift check.
     - high
     - The expected rows come from the run's configured cells, corners and studies, and a missing expected figure fails.
     - Not built yet (bench:baseline_drift).
   * - 24
     - At ss_0p50 the outputs at the largest load are far slower than the kit's last slew index of 320 ps (INVx2_ASAP7_75t_R rises in 1,025 ps at 92.16 fF from a 320 ps input).
     - high
     - The slew index of each corner keeps doubling past the longest output slew (ss_0p50 ends at 2,560 ps), and a run fails when an output slew lies beyond it. A timed path with a stage driving the largest table load is still to come.
     - The slew-range check of every run. The timed path is not built yet (bench:timed_paths).

Review of the second-turn changes
---------------------------------

The plan changed after the first cells were measured: step rules and a step check, second-order LVF with moment tables, a Monte Carlo gate per cell, pin and class with whitened draws, LVF at ss_0p50 only in CI, and the hazards of a fault probe. One reviewer who saw only the specification and the plan worked cases through the changes with short ngspice runs of INVx2_ASAP7_75t_R at ss_0p50.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The CI budget was costed on the Gear rule at a thousandth of the stop time, which fails the plan's own step check. At the trapezoidal rule that passes (1.37 times the cost) the total came to 59.8 min against the 50 min cap.
     - high
     - Nominal runs take the trapezoidal rule at a fifteen-hundredth of the stop time, the runs that shift one device take a fiftieth with marker windows from the nominal run, and LVF runs in CI at ss_0p50 only.
     - reports/step_study.md (0 of 2,016 values over the bound for both rules, 46 for the Gear rule), reports/costs.md (make check in 3 min 1 s with two workers), the step check of every make check.
   * - 26
     - A watchdog of ten times a job's expected time times out a fine-step job, because a job of 9 transients at a twentieth of the normal step takes 21 times the points.
     - high
     - Each job's limit comes from its own expected accepted points times a committed cost per point of its cell kind, with a margin of ten, so a job at a twentieth of the step gets twenty times the limit.
     - tests/unit/test_survival.py (a fine-step job finishes in 6.7 s against a limit of 102 s, and a stand-in ngspice that never returns is ended by a limit of 0.00045 s).
   * - 27
     - A path sigma check would compare a partly varied STA path with a fully varied Monte Carlo. Two of six stages without LVF give about sqrt(4/6) = 0.82 of the Monte Carlo sigma.
     - high
     - The CI path sigma check uses a path at ss_0p50 made only of cells whose LVF CI writes, and an arc with no sigma table fails it.
     - Not built yet (bench:timed_paths).
   * - 28
     - The gate holds the second-order sigma while the specification names the linear-sensitivity sigma. INVx2_ASAP7_75t_R fall_transition at a slow input and a light load has linear / Monte Carlo = 0.730.
     - medium
     - The written sigma is held by the gate, and the linear figure is reported for every class, with each class where it alone misses 15% named.
     - The Monte Carlo gate table (NAND2xp5_ASAP7_75t_L A rise_transition at ss_0p50 is named, linear 17.0% against 8.6% for the written sigma).
   * - 29
     - The unconditional arc's moments taken from the nominally slowest state do not bound the late side. A state 0.2 ps slower with 16% less sigma gives a late value 1.7 ps under the other state's.
     - medium
     - Every table of the unconditional arc comes at each point from the state with the largest T0 + mean shift + 3 sigma.
     - tests/unit/test_cells.py (the case of this row in both orders). The Monte Carlo of both states at a point where the choice changes comes with the first multi-state cell (bench:lvf_state_choice).
   * - 30
     - `echo "$&d1"` keeps six significant digits, about 1 fs of rounding at 100 to 999 ps.
     - low
     - Results are printed with `print` under `set numdgt=12`. ngspice's `meas` command itself stores its result with seven significant digits, so a measured delay carries about 0.05 fs of rounding at 500 ps, and values that the deck computes (stop times, windows) carry twelve.
     - tests/unit/test_spice_parse.py (a parsed value keeps 12 digits), tests/unit/test_steps.py (a shifted run's settle time equals the nominal run's to 1e-11).

Review of the step rule of the runs that shift a device
-------------------------------------------------------

A study of the half-differences of the windowed rule, over all four figures, found device slopes off by up to 8.9% of the point's sigma and curvatures by up to 9.0%, while every delay and slew lay within 0.5% of the reference (row 31). The plan was changed to 60 corners per output window and 40 per input ramp, with a step check of the written moments, and one reviewer who saw only the specification and that plan worked cases through it with ngspice on INVx2_ASAP7_75t_R and NAND2xp5_ASAP7_75t_L (rows 32 to 36). The plan was then changed again, so that every LVF run takes the nominal rule.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - INVx2_ASAP7_75t_R fall_transition at ss_0p50, 1,280 ps and 1.44 fF: the curvature of nMOS M0 was 0.539 ps with 30 corners per window and 20 per ramp, against 0.405 ps at a 20,000th of the stop time, and the curvature from +2 and -2 sigma runs was 2.68 times that from +1 and -1 sigma runs, not about 4.
     - high
     - Every LVF run (shifted, zero-shift and Monte Carlo) takes the trapezoidal rule at a fifteen-hundredth of the stop time, with the stop time of the nominal run of its point. The windowed rule stays in the step study only.
     - tests/build/test_second_order.py (ratio 4.06), reports/step_study.md (sigma within 2.9% and mean shift within 0.055 sigma against 6.8% and 0.141 for the windowed rule).
   * - 32
     - The step check's finer deck of a windowed run divided only the largest step. Inside a window the step is set by the corner spacing, so the check compared a run with itself (INVx2_ASAP7_75t_R tt_0p70, 640 ps, 1.44 fF, fall_transition sigma 0.780 ps in both, 0.753 ps at a 20,000th of the stop time).
     - high
     - No run of the bench has markers any more, so a twentieth of the largest step refines every step of the checked runs.
     - The step check of every make check.
   * - 33
     - A bound of 0.5 ps at the middle point passes a sigma that is 20% off (INVx2_ASAP7_75t_R tt_0p70, 640 ps, 1.44 fF: 0.903 ps against 0.753 ps), and 0.5 ps is 23% of the 2.14 ps fall_transition sigma of NAND2xp5_ASAP7_75t_L at ss_0p50, 160 ps, 2.88 fF.
     - high
     - The written sigma and mean shift must also lie within 2% of the finer run's sigma, and the moments are checked at the middle point and at the largest slew with the lightest load.
     - The step check of every make check, tests/unit/test_steps.py (a tighter bound of an item's own, just inside and just past).
   * - 34
     - The study never visited the largest slew with the lightest load, where the windowed rule's mean shift of INVx2_ASAP7_75t_R rise_transition at tt_0p70 was 18% off in the reviewer's runs, and it reported per-device errors only.
     - medium
     - The study adds that point and reports the errors of the written sigma, mean shift and skewness.
     - reports/step_study.md.
   * - 35
     - The test of the curvature from +2 and -2 sigma depends on the sigma input. With 25 mV in place of the 17.3 mV of a three-fin R nMOS, even a reference at a 20,000th of the stop time falls towards the 15% limit, because of the real higher orders.
     - medium
     - Not changed. The test runs at the flavour's sigma input, where the reference gives 3.77. The step check holds the mean shift, which is the sum of the curvatures, against a finer step at two points.
     - tests/build/test_second_order.py, the step check of every make check.
   * - 36
     - The plan's budget counted six devices in NAND2xp5, which has four, and took the windowed transient at 0.77 of a nominal one where the reviewer measured 0.49.
     - low
     - The budget comes from a timed make check, with every LVF run at the nominal rule.
     - reports/monte_carlo.md (the timed make check).

Review of the changes for the six cell kinds
--------------------------------------------

The plan for the six kinds covered the conditional and unconditional arcs, a switch-level check of each function against its netlist, the nominal job as the zero-shift run, the sensitivity grid study and the CI sample. One reviewer who saw only the specification and that plan worked cases through it with ngspice on the kit's netlists (rows 37 to 43). The reviewer found the settle time printed to 12 digits, the state counts, the switch-level rule and the moment formulas sound, and did not check the ring gate, the planted faults or the corners other than ss_0p50.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - INVx2_ASAP7_75t_R at ss_0p50, 160 ps and 2.88 fF: the written rise_transition sigma is 0.078 ps against 0.190 ps from 200 whitened Monte Carlo samples, and fall_transition 0.278 ps against 0.443 ps. The two fingers of each polarity share every net, their mixed second-order term is as large as their slopes, and the slopes nearly cancel there. The delay tables agree within 0.7%.
     - high
     - Each pair of devices of one polarity that share their gate and channel nets gets a run with both raised by 1 sigma, so the mixed term m = T(+,+) - T(+,0) - T(0,+) + T0 adds m^2 to the variance and its share to the third moment. INVx2 has two such pairs, and no other phase 1 cell has any. The case now gives 0.171 ps against 0.190 ps (rise_transition) and 0.418 ps against 0.443 ps (fall_transition).
     - tests/build/test_cross_terms.py (all four tables within 15% of a Monte Carlo at the point), tests/unit/test_variation.py (the moments against a hand calculation and against a sampled model with mixed terms), the step check of INVx2_ASAP7_75t_R's moments.
   * - 38
     - The plan's CI sample does not fit in 50 minutes on two cores. A timed make check on a clean clone took 1,546 s for the characterisation alone with AOI21xp5_ASAP7_75t_SL's LVF in it.
     - high
     - LVF and the Monte Carlo gate of AOI21xp5_ASAP7_75t_SL and XNOR2xp5_ASAP7_75t_L run in make library, and CI keeps them on INVx2_ASAP7_75t_R and NAND2xp5_ASAP7_75t_L. The NLDM of all six sample cells stays in CI.
     - The time printed by every make check, signoff/pending bench:ci_lvf_multi_state.
   * - 39
     - AOI21xp5_ASAP7_75t_SL pin B at ss_0p50 and 0.36 fF: the unconditional arc took every figure from the state that is latest at three sigma, so its fall_transition at 1,280 ps was 6.4 ps (2.8%) under the slowest state, while an arc without `when` must carry the slowest state's delay. At tt_0p70 and in cells with no LVF the choice was by nominal value, so the two rules disagreed.
     - medium
     - The unconditional arc takes, at each point and for each table, the nominal value and the LVF moments of the slowest nominal state, and the Monte Carlo gate checks that state.
     - tests/unit/test_cells.py (the slowest state in both orders, whatever its sigma), tests/unit/test_montecarlo.py (the gate's state between grid points), signoff's arcs check.
   * - 40
     - The nominal job stands in for the zero-shift run only while its transients are those of the shifted runs. A run that stops short is retried at an eighth of the step, so a retried nominal point with unretried shifted runs would mix a step error into the curvature (MAJIxp5_SL at 1,280 ps and 23.04 fF: mean shift 3.65 ps against 5.58 ps with T0 at a finer step).
     - medium
     - Where a device's shifted runs and the zero-shift run of a point took unequal retries, the zero-shift run and both shifted runs of that point run again, all at the retry level of the most retried one, and the curvature takes those. Any other mismatch that is left fails the job. No run of the 35,386 stored runs of the sample and the grid study was retried, but AOI21xp5_ASAP7_75t_SL's LVF at ss_0p50 had four devices retried at 5 ps and 11.52 fF (state A1=1, B=0). A retried Monte Carlo sample is kept, because one sample at a finer step moves the mean of 200 by a two-hundredth of a step error.
     - tests/unit/test_bench.py (a retry on either side is repaired at the higher level, and only at its point), tests/unit/test_variation.py (a mismatch left over fails), tests/build/test_zero_shift.py.
   * - 41
     - INVx2_ASAP7_75t_R at 1,920 ps and 1.44 fF: the cell_rise mean shift is -0.296 ps from the device terms and -0.384 ps from Monte Carlo against a sigma of 65 ps, so a ratio of mean shifts would fail for a 0.1 ps difference.
     - low
     - No change. The gate holds the mean shift as a difference in units of the Monte Carlo sigma (0.2), and its T0 is the nominal job at the checked points, whose transients are those of the samples.
     - tests/unit/test_montecarlo.py, tests/build/test_zero_shift.py.
   * - 42
     - XNOR2xp5_ASAP7_75t_L carries the only positive unate arcs, and the plan runs no LVF or Monte Carlo on it in CI.
     - medium
     - Not in CI for want of time (row 38). make library runs its LVF and the Monte Carlo gate at every corner.
     - signoff/pending bench:ci_lvf_multi_state.
   * - 43
     - The switch-level check of the function overlaps signoff's logic check, which simulates every input vector of the written Liberty.
     - low
     - Not changed. The bench derives the side states, the arcs and the ring pairs from the function before its first job, so a wrong function must stop the run there. Signoff's logic check stays the sign-off of the written models.
     - tests/unit/test_switch.py, signoff's logic check.

Review of the cubic crossings of the runs that shift a device
-------------------------------------------------------------

The plan moved the runs that shift a device, their zero-shift runs and the Monte Carlo samples to a largest step of a 750th of the stop time with cubic output crossings, gave each LVF arc its own zero-shift job, and added AOI21xp5_ASAP7_75t_SL's LVF to CI. One reviewer who saw only the specification and that plan worked cases through it with small ngspice decks of plain R, C and behavioural sources and with numpy (rows 44 to 47). The reviewer found the index arithmetic, the choice of the interval around a crossing within rounding of a sample, an output overshoot of 676 mV before a falling edge, the exact input crossings and the step check's catch of a step at a 300th sound, and did not simulate the largest slew at the largest load.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - ngspice 45 has no ``round`` and reads ``<`` in ``let`` as a redirection, and in both cases carries on with exit code 0. A failed ``let`` keeps the vector it had, so a shared index would print the samples of the crossing before, and an index past the end is clamped with a warning, which repeats the last sample.
     - high
     - The deck takes ``floor(x + 0.5)`` and ``lt``, gives each crossing its own index vector, and prints meas's crossing time beside its four samples. The bench fails a run whose samples do not rise, do not cross the level in any interval, or do not surround meas's crossing time within its seven digits. Any line with "error" in ngspice's output already fails the job.
     - tests/unit/test_crossing.py (samples of another crossing, a crossing time just inside and just past the rounding, repeated times, no crossing, a missing sample), tests/unit/test_runs.py (a cubic job against a linear run at a 15,000th of the stop time).
   * - 45
     - The plan does not show that CI stays within 50 minutes. Counted in transients, AOI21xp5's five arcs with six devices and a zero-shift job each raise the device runs from 1,400 to 3,080 units of a 1,500th transient over 70 points, the Monte Carlo from 1,200 to 1,608 and the step check from 920 to 1,760.
     - medium
     - A timed make check on a clean clone with two workers before landing (the README names the run and its time).
     - The time printed by every make check.
   * - 46
     - A +1 sigma run retried at a finer step while its zero-shift run was not, or the other way round, and a zero-shift job that fails, leave the plan's retry comparison undefined.
     - medium
     - No change of design. The repair already reruns the zero-shift run and both shifted runs of the point at the retry level of the most retried one, whichever side was retried, and each device's curvature takes its own repaired T0. The comparison now waits for whichever of the device job and the zero-shift job ends last, and a failed job stops the run.
     - tests/unit/test_bench.py (a retry on either side, and a zero-shift job that ends before or after its device job).
   * - 47
     - The step divisor rests on one grid point, and the errors grow quickly with the step (mean shift 0.3% of sigma at a 750th, 1.3% at a 500th). A behavioural inverter with 3.6 samples over its falling edge gave a fall_transition sigma 2.1% off.
     - medium
     - The step study ran every rule at four points of each grid on four cells at both sample corners. The shifted rule's worst sigma error was 1.3% at ss_0p50 and 3.0% at tt_0p70 (INVx2_ASAP7_75t_R at 640 ps and 1.44 fF), against 2.9% for the former rule. The bench's stop times give 15 to 42 steps over an output edge at a 750th on INVx2_R, NAND2xp5_L and AOI21xp5_SL at ss_0p50. The step check also checks the moments at the grid point with the fewest steps over an output edge.
     - reports/step_study.md, the step check (tests/unit/test_steps.py holds the choice of that point in both orders), signoff/pending bench:step_check_library for tt_0p70.

Review of the faults and bad input of the second round
------------------------------------------------------

A third review of the plan, whose reviewer saw only the specification and the plan and ran short ngspice decks on the kit's netlists, brought two findings on the repair of faults and bad input (rows 48 and 49). Its other findings concern power, the cost of CI and the LVF between grid points, and join this table with the parts they shape.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - A rule that fails a job whenever a delay or slew falls with load fails a correct CI job. XNOR2xp5_ASAP7_75t_L B to Y at ss_0p50 and 5 ps has a fall_transition of 39.15 ps at 0.36 fF and 28.88 ps at 0.72 fF (38.73 and 28.84 ps at a 0.1 ps step), from a shelf in the lightly loaded waveform.
     - high
     - Both points of a fall beyond the step check's bound run again at the step check's finer step with the nominal stop times, and the run fails only where the finer run disagrees with the first. A confirmed fall is printed and written to build/report/physical.csv.
     - tests/unit/test_physical.py: the XNOR2 case on a grid of 5 ps and 0.36 and 0.72 fF has no fall since row 91, the same results with the 0.72 fF cell_fall cut by 20% fail naming the point, a finer run that agrees confirms a fall, and a stand-in that scales delays and slews fails the run. The check runs in every make check.
   * - 49
     - Double quotes in .spiceinit break every run. With ``osdi "/path/bsimcmg.osdi"`` ngspice 45 keeps the quotes as part of the file name, so every job ends in "empty netlist".
     - low
     - The ``osdi`` line takes the absolute path in single quotes, which loads a plain path and one with a space, and a path with a single quote in it is refused.
     - tests/unit/test_survival.py: a kit under a path with a space and a relative PDK_ROOT both write their Liberty, and the preflight names an OSDI file that does not load.
   * - 91
     - XNOR2xp5_ASAP7_75t_L's output dips below 90% and back before its fall (B falling, A high, ss_0p50), so the first crossing gave 39.15 ps for a 21.58 ps edge.
     - high
     - Every slew is taken on the final transition.
     - tests/unit/test_final_slew.py, tests/build/test_direct_slew.py

Review of the cost of the CI sample
-----------------------------------

The same third review brought two findings on the cost of CI (rows 50 and 51). They shaped the cheaper nominal rule, its watchdog and the condition under which XNOR2xp5_ASAP7_75t_L's LVF joins make check.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - The watchdog limit does not fit a rule with error control. At a largest step of a fiftieth of the stop time a transient accepts 579 points, but a limit from stop time over largest step counts 50, so it allows 85 ms for a 105 ms run.
     - medium
     - A rule with error control counts a committed number of accepted points per transient (``expected_points`` in config/library.toml), and a rule without it fails with a clear error. The nominal rule's 900 lies above the largest mean of one cell and corner of the CI sample (871, XNOR2xp5_ASAP7_75t_L at tt_0p70), with the margin of ten on top.
     - tests/unit/test_rules.py (the limit of an error-controlled job, a run that stays under its committed count, and each missing setting), the nominal jobs of every make check, reports/costs.md.
   * - 51
     - The CI budget does not close with XNOR2xp5_ASAP7_75t_L's LVF on a loaded host. make check took 29.1 min quiet and 46.2 min loaded, the additions bring the loaded figure to about 62 min with XNOR2's LVF, and XNOR2 costs 350 us per point against 207 us.
     - medium
     - The nominal tables moved to error control (0.59 of their job-seconds) and the ring gate to a ring of five stages with a nodeset (0.44), measured side by side with commit 3e701cd. XNOR2's LVF joined make check only after a make check with it, on two cores while the other six were busy, ended within 50 minutes (30 min 19 s at commit 75dabca, and 28 min 32 s on a quiet host).
     - reports/costs.md, and the time that every make check prints.

Review of the baseline and drift report
---------------------------------------

One reviewer worked the plan of the baseline and drift report from the specification and the plan alone, before the build, and brought twelve findings (rows 52 to 63). Seven changed the build. Five leave it as planned, because the bound or the three points are the specification's or because the case does not arise in this bench, and each of those rows gives the reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 52
     - A failed measurement leaves ``nan`` in one cell_rise entry, or a Monte Carlo file holds ``nan``. Every comparison with NaN is false, so the figure counts as compared and unmoved, and the diff passes.
     - high
     - Every figure that the diff reads from a run must be finite, a sigma must not be negative, and a capacitance or ring frequency must be positive. Otherwise the diff cannot read the run and exits with 2.
     - tests/unit/test_drift.py: ``nan`` and ``inf`` in a Liberty table, and a negative sigma, a zero capacitance, a negative frequency and non-finite delays in a run.
   * - 53
     - ``make library`` stops after three corners, and build/lib still holds the other three from an older run. The diff compares them as if this run had written them.
     - high
     - A run that fails marks every Liberty file of its corners that it did not rewrite with a ``.stale`` file beside it, and the diff refuses a marked file. The next run that writes the Liberty removes the mark. The Monte Carlo gate and the ring gate delete their own figure files before they run, so a gate that stops leaves none behind. No run manifest was added, to keep job control thin. A Monte Carlo or ring file written by the library run is read by the sample's diff, and it holds the same figures, because both runs use the same decks and seed.
     - tests/unit/test_survival.py (a failed run writes the mark and the next run removes it), tests/unit/test_drift.py (a marked Liberty fails).
   * - 54
     - A 0.3 ps figure moves to 0.7 ps, or a 5 ps delay by 0.4 ps, and neither is named, because the 0.5 ps floor governs below 50 ps.
     - medium
     - Not changed, because 1% or 0.5 ps is the specification's bound. The README states what the floor hides. The expectation of each drift case is committed with it (tests/cases/drift/cases.toml), and make drift-case fails when a case finds no drift.
     - scripts/drift_case.sh, reports/drift.md.
   * - 55
     - The Monte Carlo seed depends on a cell's place in the run, so the sample and the library write different mc_std_dev figures for the same cell and corner, and the library's diff fails on the sample's rows.
     - medium
     - The case does not arise. The draws depend only on the seed, the sample count and the cell's device count (``montecarlo.draws``), so a cell gets the same draws alone and in the library. A cell taken out of the sample's LVF list leaves its sigma rows as not compared, and the diff names them by cell, kind and corner.
     - tests/unit/test_montecarlo.py (the same seed gives the same draws), tests/unit/test_drift.py (figures outside the scope are counted by cell, kind and corner).
   * - 56
     - The Monte Carlo gate misses at ss_0p50, and the drift report is never printed, at the one change where it matters most. A class left out by the gate is recorded as blank fields.
     - medium
     - make check and make library run every step and report the failed ones at the end, so the diff runs after a failed gate. The gate writes each class's verdict into build/mc/CORNER/CELL.csv (``class_passed``), and the diff requires a sigma table exactly where its class passed. The baseline accepts a run with a left-out class, because the library has one (INVx2_ASAP7_75t_SL fall_transition at ss_0p50), and a class that passes later shows its tables as new.
     - tests/unit/test_drift.py (a sigma table written for a class that missed, and one missing for a class that passed, both fail).
   * - 57
     - The ss_0p50 slew index gains a point, or the writer orders a ``when`` string differently. The old rows come out as lost and the new ones as new, where the report should say that the index changed.
     - low
     - Not changed. A new index point or a new ``when`` string changes what a chip team reads, and lost and new figures fail the diff until the baseline is rewritten after the deliberate change. The keys are the index values of the configuration printed with six digits, so they read back exactly.
     - tests/unit/test_drift.py (lost and new figures).
   * - 58
     - A sigma of 0.050 ps moves to 0.051 ps by noise and counts as moved, and an old value of 0 gives an infinite change.
     - low
     - Not changed, because the specification's bound on sigma is 2% with no floor. An old value of 0 moves on any change.
     - tests/unit/test_drift.py (an old value of zero).
   * - 59
     - CI installs another NumPy whose normal generator gives another stream, and most Monte Carlo sigmas move by more than 2% with nothing in the report pointing at the cause.
     - medium
     - NumPy is pinned to 2.4.6 in pyproject.toml, a unit test holds the first three normal draws of seed 1207, and the baseline's first line names the commit, ngspice and NumPy of its run.
     - tests/unit/test_montecarlo.py (the generator's stream).
   * - 60
     - A Liberty holds the same cell twice, or two timing groups of one related_pin and ``when``. A dictionary keeps the last one and the other is never compared.
     - medium
     - The reader fails on a cell, timing arc, table or attribute given twice. A Monte Carlo figure at a table point shares that point's row.
     - tests/unit/test_drift.py (a cell, an arc and an attribute given twice, a Monte Carlo figure at a table point).
   * - 61
     - A drift case leaves a Monte Carlo file missing, the diff exits 1 for the missing file, and the test that wants drift passes without finding any.
     - medium
     - The diff exits 1 on drift and 2 when it cannot read the run or the baseline, as diff(1) does. The build tests read the comparison's count line, and make drift-case wants exit 1 and no moved figure at the corners that a case leaves alone.
     - tests/unit/test_drift.py (an unreadable baseline exits with 2), tests/build/test_drift.py, scripts/drift_case.sh.
   * - 62
     - A model change moves only the last slew at the lightest load of OAI22xp5_ASAP7_75t_SL, where delays are near zero, and none of the three points on the diagonal sees it.
     - low
     - Not changed, because the specification asks for three fixed points. The README names the limit. The Monte Carlo gate's second checked point lies in the last slew interval at the lightest load, so the sigma there is compared.
     - README, Drift against the baseline.
   * - 63
     - 70 ps to 70.7 ps is named and 80 ps to 80.8 ps is not, although both are 1%, because of rounding in doubles.
     - low
     - A change at the bound has not moved, and the bound takes a margin of a part in 1e9.
     - tests/unit/test_drift.py (70 to 70.7 and 80 to 80.8 unmoved, 70 to 70.71 and 80 to 80.81 moved).

Review of the timed paths, SDF and Yosys mapping
-------------------------------------------------

One reviewer worked the plan of the timed paths, the SDF read-back and the Yosys mapping from the specification and the plan alone, and tried its claims with OpenSTA 3.1.0 and Yosys 0.69 on small libraries of its own, before the build. It brought twelve findings (rows 64 to 75). Eleven changed the build, and one leaves it as planned with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 64
     - The SL library of INVx2, AOI21xp5 and MAJIxp5 cannot be mapped. ABC prints "genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate" and "Mapping has failed" on all three designs.
     - high
     - NAND2xp5_ASAP7_75t_SL joins the CI sample with nominal tables, and the mapping first checks that a library holds an inverter and a two-input NAND or NOR, naming the library when it does not.
     - tests/unit/test_synth.py (a library without a NAND or NOR fails with its name, and so does a library of two functions), and the 18 mappings of the CI sample in every make check.
   * - 65
     - The SAT miter proof passes on a netlist broken on purpose, because ``miter -equiv`` without ``-make_assert`` has no assertion to prove, and the equiv flow cannot pass on an unflattened netlist.
     - high
     - Both proofs flatten gold and gate, and the miter is made with ``-make_assert``.
     - tests/unit/test_synth.py (a mapped netlist with one cell swapped for another of the same pins fails both proofs, and the netlist as mapped passes both).
   * - 66
     - The mapping and the proofs read the same Liberty functions, so a NAND2 written as AND still proves equivalent.
     - high
     - Not changed in the mapping. The Liberty functions are held against the transistors twice already: the bench evaluates each cell's function against its netlist at switch level at every input vector before any run, and signoff's logic check runs each cell's transistors in ngspice against its Liberty function (12 of 12 items passed in the clean-clone make check of commit 9ef879a).
     - tests/unit/test_switch.py, signoff's logic check in every make check.
   * - 67
     - An SDF with one IOPATH removed reads back with no warning, and with a COND IOPATH removed the unconditional slowest-state IOPATH takes its place, so a stage went from 51 ps to 91 ps unnoticed.
     - high
     - The read-back session must report every cell arc annotated, and every arc delay after the read-back must equal the one timed before the SDF was written, to half a unit of the SDF's sixth decimal plus two steps of OpenSTA's single-precision storage (1.7e-6 ps near 20 ps). A removed COND IOPATH fails by picoseconds. Removing the COND of the slowest state still passes, because the unconditional IOPATH carries the same value, so no value check can see it.
     - tests/unit/test_sdf.py (one IOPATH removed fails, one COND IOPATH removed fails, and one IOPATH equals the bilinear lookup of its Liberty table at the stage's slew and load).
   * - 68
     - Under case analysis OpenSTA takes each stage's delay from the enabled arc but carries a slew of an arc that the side inputs disable, on every pin with several states and not only on XNOR2.
     - high
     - The report compares every stage's output slew in OpenSTA with the enabled arc's, looked up by the bench at OpenSTA's slew and load, and names each stage where they differ by more than 1%. The side states stay as planned, and the chain error of the following stage is reported with the note.
     - tests/unit/test_paths.py (a stage 1.02% off is named, one 0.99% off is not), reports/paths.md.
   * - 69
     - Mapped netlists of one design share a module name, and in one OpenSTA session the last one read replaces the others with no warning, so the R and SL mappings never get an SDF.
     - medium
     - Each mapped module is renamed DESIGN_FLAVOUR_CORNER, every netlist gets its own OpenSTA sessions, and OpenSTA's instance count must equal Yosys's.
     - tests/unit/test_sdf.py (an instance count that differs from Yosys's fails).
   * - 70
     - A wrong side input in the Tcl, or a stage on the wrong arc, moves a path by 3% to 6%, inside the 10% bound.
     - medium
     - The deck and the Tcl take their side inputs from one description (config/paths.toml). Each stage's delay in OpenSTA must equal the bench's bilinear lookup of the arc that the stage's state enables, at OpenSTA's slew and load, within 0.1 ps, and OpenSTA's load must equal the net's capacitance plus the next pin's rise or fall capacitance within 0.1%. The largest difference on the CI sample is 0.0001 ps.
     - tests/unit/test_paths.py (lookups just inside and just past 0.1 ps in both directions, a load off by 0.4%, a state with no arc of its own).
   * - 71
     - OpenSTA extrapolates outside a table with no message, and a stage at ss_0p50 driven into exactly the last load point can lie just past it if the bench subtracts another pin capacitance than OpenSTA adds.
     - medium
     - Every stage's slew and load must lie inside its arc's table, and the heavy stage's load subtracts the pin's ``capacitance``, the larger of its rise and fall values.
     - tests/unit/test_paths.py (a stage outside its table is a miss).
   * - 72
     - Yosys caches a converted library in /tmp keyed by its path and reuses it when the file was rewritten within the same second, and failed ABC runs leave folders in /tmp.
     - medium
     - Every Yosys call gets its own TMPDIR under the build folder, and make check runs its steps one after another.
     - tests/unit/test_synth.py (a library rewritten at the same path within the same second maps anew; with one TMPDIR shared by both calls the test fails).
   * - 73
     - Positive unate stages (XNOR2 with the other input high) break an alternating edge list, and the plan gives no spacing between the two launches.
     - medium
     - Each net's edge follows from its stage's sense under the side state. Each launch settles for 1.5 ns at tt_0p70 and 15 ns at ss_0p50, about ten times the slowest path, and every net must lie within 2% of its rail before the second launch and at the end.
     - tests/unit/test_paths.py (the edges of P1 and P4, a net 2.1% off its rail fails and 1.9% passes).
   * - 74
     - Rewriting the whole baseline for the new cells would take in any drift of the existing cells without naming it.
     - low
     - ``epoch-sentry baseline --add`` adds only the run's new figures and stops, with the drift report, when any figure of the baseline moved or was lost. The four new cells joined the baseline that way.
     - tests/unit/test_drift.py (a new figure joins, a moved one stops the rewrite and leaves the file as it was).
   * - 75
     - The read-back judges OpenSTA's messages while it reads the Liberty, which is the sign-off tool's own check.
     - low
     - OpenSTA's messages are judged only after the line that marks the end of the Liberty reads, so the read-back judges the netlist, the link, the SDF writer and the SDF reader.
     - tests/unit/test_sdf.py (the old ``(~A1 & A2)`` form of ``sdf_cond`` warns on reading back and fails).

Review of the check of LVF sigma between grid points
----------------------------------------------------

The plan for holding the written sigma tables between their grid points went to a reviewer who saw only the specification, the earlier findings and the plan. The reviewer worked a toy AOI21 in ngspice 45 with built-in cards, Python models of sigma inside one table cell built from the slopes of the AOI21xp5_ASAP7_75t_SL case below, and one-cell Liberty files read by OpenSTA and Yosys. Rows 76 to 79 are the architecture review's findings on the same check, and rows 80 to 90 are this reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 76
     - Fixed between-points on the diagonals never visit the cells where sigma bends. AOI21xp5_ASAP7_75t_SL B to Y (when A1 & !A2) fall_transition at ss_0p50 reads 0.563 ps at 120 ps and 2.88 fF, where the sigma computed there is 0.246 ps, because the nMOS B slope goes from +0.740 to -0.295 ps between 80 and 160 ps.
     - high
     - Besides the fixed cells, every cell whose corners disagree in the sign of a device's slope, or whose sigma leaves the chord of its neighbours, is flagged from the grid runs and checked at its centre and at its predicted worst point.
     - tests/unit/test_between.py (the sign and bend rules). With 100, 110, 120 and 140 ps added to that table, its own runs give 0.246 ps at 120 ps and 2.88 fF, between 0.778 and 0.348 ps at 80 and 160 ps, and the check still misses in the same table (reports/lvf_between.md).
   * - 77
     - The check and any added points were outside the CI budget, and adding points had no stopping rule.
     - high
     - The fixed points of every pin run first, and a pin that misses there is left out at once. The flagged points run only on pins that passed, up to a committed 600 point runs. Added points are committed per table with a cap of four per axis.
     - tests/unit/test_between.py (a flagged set one over the limit fails, an added point past the cap fails). The fixed points of the CI sample took 216 point runs and 202 s on two workers.
   * - 78
     - A 15% bound per point is neither of the specification's figures.
     - medium
     - 5% of the sigma computed at the point. No floor is used, so no point is judged looser than 5%.
     - tests/unit/test_between.py (5.1% fails and 4.9% passes on both sides).
   * - 79
     - A separate ``ocv_table_template`` makes OpenSTA warn on every sigma table.
     - medium
     - The four LVF groups of a table with added points keep the shared ``lu_table_template`` and carry their own ``index_1`` and ``index_2``.
     - tests/unit/test_lvf_index.py (OpenSTA and Yosys read such a file with no message, and OpenSTA reports the group's own value at the added slew).
   * - 80
     - An unconditional arc takes each point's moments from its slowest state, so its sigma steps where the state changes inside a cell. No added point cures a step, so refinement would spend its cap there.
     - high
     - Conditional arcs are checked on their own tables. An unconditional arc is checked only inside cells whose four corners take the same state, against that state's runs. Points in cells whose corners take different states are counted and not judged.
     - tests/unit/test_between.py (the state of an unconditional arc inside a cell). The late-value check over the states is not built (bench:lvf_between_envelope).
   * - 81
     - A midpoint added to the grid of a corner would change every LVF table of that corner and its drive.
     - high
     - Added points belong to one table of one pin at one corner, and are listed as such in config/library.toml. Every state of the pin runs at them, and the other tables keep the grid.
     - tests/unit/test_between.py (an added point keeps every old point and leaves the other tables alone). No added point is committed (bench:lvf_between_refinement).
   * - 82
     - A table left out while the others of its arc stay is read by OpenSTA as no variation on that edge, with no warning.
     - high
     - A miss of any gate takes the LVF of every table of its pin out. The writer refuses a timing group that holds some but not all of its 16 LVF groups.
     - tests/unit/test_liberty.py (a partial arc fails), tests/unit/test_variation.py, tests/unit/test_drift.py.
   * - 83
     - The selection rules without a size floor flag almost every cell. A device of 1e-4 ps that alternates in sign flags a cell, and a second difference taken on indices flags sigma that is straight in slew on the doubling grid.
     - high
     - The sign rule counts a device only where its slope reaches 20% of the cell's least corner sigma, and a zero slope agrees with either sign. The bend rule takes the departure from the chord in ps and fF, at 10% of the value.
     - tests/unit/test_between.py (a straight table, a small alternating slope and a zero slope flag nothing; a slope just past its share counts). On the CI sample the bend rule still flags 14 to 39 of the 54 cells of each transition table, because those tables do bend.
   * - 84
     - The CI budget does not close if most cells are flagged, and the flagged count moves with the models.
     - high
     - The committed limit of 600 flagged point runs in CI fails the run when exceeded, and no flagged point is dropped.
     - tests/unit/test_between.py (one over the limit fails).
   * - 85
     - Checking only the centre of a flagged cell passes a cell whose sigma bends near a corner.
     - medium
     - A flagged cell is also checked where the sigma predicted from bilinear device slopes, curvatures and mixed terms departs most from the table's read, on a 4 by 4 pattern.
     - tests/unit/test_between.py (the predicted point sits at the bend). Over the 6,057 points of the first run of the CI sample, the predicted sigma itself missed 5% at 1,288 points, so it picks points but does not replace the runs.
   * - 86
     - Only the sigma table is checked, while skew-normal timing reads the mean shift and skewness tables too.
     - medium
     - The report holds the read and computed mean shift and skewness at every point. They are not bounded.
     - Not built yet (bench:lvf_between_moments).
   * - 87
     - The step check's spread as a floor is a widening per point with no cap.
     - medium
     - No floor. The bound is 5% of the computed sigma at every point.
     - As row 78.
   * - 88
     - The Monte Carlo gate's point in the last slew interval could become a grid point, and a baseline stored by index would shift.
     - medium
     - The gate fails before any run when its last-interval slew is an added point of a table it reads. The drift baseline reads tables by slew and load, which an added point keeps.
     - tests/unit/test_drift.py (tables are read by slew and load). The gate's refusal of an added point is in its setup, and no test plants such a point.
   * - 89
     - A missing or garbled run at a between-point has no defined outcome, and a dropped device would move sigma silently.
     - medium
     - Every job must hold exactly its runs at the points in order. A sigma that is not finite fails and names the point, and runs at other retries than their zero-shift run are run again at one level or fail.
     - tests/unit/test_between.py (a missing run, a nan run and unequal retries fail).
   * - 90
     - The second difference is not defined at the table's edges, and a negative index reads the far end.
     - medium
     - The edge cells take the one-sided triple of their inner line, with explicit bounds.
     - tests/unit/test_between.py (a bend between 5 and 10 ps flags the first cell, and a large 2,560 ps value flags none).
