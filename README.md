# epoch-sentry

epoch-sentry is a regression bench for ASAP7 timing and variation at low supply. It characterises standard cells in ngspice through the kit's BSIM-CMG model (bsimcmg.osdi), and writes Liberty with NLDM tables and LVF sigma tables. When the model files, the ngspice options or the corner set change, you rerun the bench and it tells you which arcs moved.

Every figure comes from the bench's own ngspice runs on the kit's extracted cell netlists. Each job is one SPICE deck in its own run folder under build/runs, and its `.control` block loops over every grid point in one ngspice session with `alterparam` and `reset`. A job is reused only while a hash of its deck, netlist, model file, OSDI binary, .spiceinit, ngspice executable and start-up script is unchanged.

## Set-up

You need ngspice 45, the ASAP7 kit under `$PDK_ROOT/asap7`, the flow's asap7 platform under `$FLOW_HOME` (its LEF gives the cell areas, and signoff compares with its Liberty), Python 3.11, OpenSTA (`sta`), Yosys and the sign-off tool described below. Two commands cover normal work:

```
make library    # characterise the library and write build/lib/CORNER/*.lib
make check      # unit tests, the CI sample, the step check, the Monte Carlo gate, the between-point check of the LVF, the state choice study, the ring gate, signoff, the pending list and the drift report
```

Both install the Python packages (Jinja2, NumPy, pytest) into `.venv` first. `WORKERS=N` sets the number of parallel ngspice runs (the default is the core count). Each ngspice run uses one thread.

A first small run characterises one cell at one corner with nominal tables only, which took 12 s on two cores:

```
make install
.venv/bin/epoch-sentry run --cells INVx2_ASAP7_75t_R --corners tt_0p70 --no-lvf
```

It writes build/lib/tt_0p70/epoch_asap7_R_tt_0p70.lib and keeps each job's deck, log and results under build/runs. Run it again and every job is reused. `epoch-sentry run --help` lists the options.

`make library` characterises all six kinds (INVx2, NAND2xp5, AOI21xp5, OAI22xp5, XNOR2xp5 and MAJIxp5) in R, L and SL at all six corners with LVF, holds the LVF against the Monte Carlo gate, and runs `signoff run signoff/phase1.toml`. It takes one corner at a time, characterisation and then the Monte Carlo gate, so an interrupted run leaves whole corners behind. It resumes from every finished job, so an interrupted run loses only the jobs that were running. A failed step does not stop the later ones, but an interrupt (Ctrl-C, or SIGTERM to the process group) stops the whole run. Each finished job prints a line with the number of finished jobs and of the jobs known so far, which grows as nominal jobs finish and their LVF jobs are made.

## Sign-off

The project's sign-off is the `signoff` command installed on the machine (read `signoff help`). The bench needs it. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending with its reason, and a release needs that list empty.

| file | contents |
|---|---|
| signoff/phase1_sample.toml | the CI sample's cells, planted faults and the committed Liberty samples (samples/), which must equal the ones just built |
| signoff/phase1.toml | the 18 cells of the library at the six corners |
| signoff/*.limits.toml | corners and limits, locked copies that are never edited |
| signoff/pending | every unmet figure and every part not built yet |

The CI sample (config/sample.toml) is a fixed list: one cell of each kind (INVx2_ASAP7_75t_R, NAND2xp5_ASAP7_75t_L, AOI21xp5_ASAP7_75t_SL, OAI22xp5_ASAP7_75t_R, XNOR2xp5_ASAP7_75t_L and MAJIxp5_ASAP7_75t_SL), and INVx2_ASAP7_75t_L, INVx2_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_R and NAND2xp5_ASAP7_75t_SL with nominal tables only. The last four give each flavour's library an inverter and a NAND2, because ABC cannot map a library without them (INVx2, AOI21xp5 and MAJIxp5 alone fail). `make check` writes their NLDM tables at tt_0p70 and ss_0p50, and LVF with the Monte Carlo gate at ss_0p50 for INVx2_ASAP7_75t_R, NAND2xp5_ASAP7_75t_L, AOI21xp5_ASAP7_75t_SL and XNOR2xp5_ASAP7_75t_L. On a clean clone of commit 7a9d340, pinned to two cores with two workers and an empty HOME, `make check` took 35 min 44 s while the host's other six cores ran `make library` with six workers, of which 938 s were the characterisation, 204 s the step check, 258 s the Monte Carlo gate, 258 s the between-point check of the LVF, 27 s the state choice study, 253 s the ring gate, 23 s the timed paths and 10 s the mapping and SDF read-back. The costs of the earlier rules are in reports/costs.md. It must end within 50 minutes.

`make check` fails when signoff/pending holds a row under signoff's arcs or reference checks, or under an accuracy gate that the bench has built (config/gates.toml).

## Runs that fail

A run checks everything it needs before its first job: ngspice and setpriv on PATH, PDK_ROOT and FLOW_HOME, the model files, the OSDI file, the kit netlists and the LEF. Each cell's function is also evaluated against its transistor netlist at every input vector, at switch level through the extracted parasitic networks, and a cell whose netlist computes another function stops the run with the first vector where they differ. The options are checked too, and an option that another one would override (`--sample` with `--cells`, or with `--cell` and `--corner` of `ring`), a cell or corner named twice, a limits file whose `kit` is not asap7 and a worker count that is not plain digits each stop the run with one line.

The model files are scanned before ngspice reads them, because ngspice takes a garbled value such as `4.3r2` as some other number without a warning. Every value must be a finite number in plain or exponent form, as the kit writes them all, so a scale factor (`phig = 4.372meg`) and an overflow (`1e400`) are refused with the file, line and text. Each card must also set every parameter that all the other cards of its file set. A card that lacks one has lost a continuation line or misspelled a name (`uo` for `u0`), and ngspice would quietly fill in the model's default. Then ngspice loads the OSDI file and every card that the cells use in a one-device deck under build/preflight, so an empty, foreign or unreadable OSDI file, a card that is missing and a value that the model refuses (`phig = -0`) are named with ngspice's own reason rather than as an empty netlist in every job.

ngspice drops a model parameter that the OSDI device does not define with only a line on stderr. The kit's cards draw four such lines (version, capmod, coremod and nseg), which stand in config/ngspice.toml with their reasons, together with every other class of stderr line that a good run prints. Each job reads its stderr, and any other dropped parameter or unknown line fails the job, naming the model file, card and parameter or the line.

| event | what the bench does |
|---|---|
| a job's stored results were edited or cut after its run | the job runs again and the log says so (the stamp holds a digest of the results) |
| ngspice does not return | the job's watchdog ends it and the job fails, naming its limit |
| SIGINT, SIGTERM or SIGHUP | queued jobs are cancelled, running ngspice processes are ended, finished jobs are kept, and the run exits with one line that counts each ended process once; a signal before the first job or after the last one also gets its line |
| the run itself is killed (SIGKILL) | each ngspice is started through `setpriv --pdeathsig KILL`, so it ends with the thread that waits for it and never writes on in a run folder that the next run takes over |
| a full disk or a file size limit while a file is written | every Liberty, report, results file and stamp is written beside its target and renamed over it, so the old file stays whole, and the message names the file |
| a second run into the same build folder | it stops at once, because build/.lock is held |
| a run fails | it names every Liberty file of its corners that it did not rewrite and marks each with a `.stale` file beside it, which the drift report refuses; the next run that rewrites the Liberty removes the mark |
| a delay or slew that falls with load | see Measurements: the points run again at a finer step, and the run fails only where the two runs disagree |
| an operating point that ngspice finds far outside the supply, or not at all | every arc deck sets a nodeset on the output at its level before the first edge. One MAJIxp5_ASAP7_75t_R Monte Carlo sample at ss_0p50 (A with B low and C high, sample 185) converged to 8.5e16 V without it, and at ff_0p77 dynamic and true gmin stepping and source stepping all failed on OAI22xp5_ASAP7_75t_R B1 and B2 with A1 and A2 high, so every transient of those decks aborted at its first point. Three other Monte Carlo samples at the MAJIxp5 point gave the same delays and slews to seven digits with and without it, and none of the CI sample's 1,389 baseline figures moved when every deck took it (the largest change 0.07 of its bound) |

Paths of the kit are made absolute, so a relative PDK_ROOT works from every run folder, and the `osdi` line of each .spiceinit puts the path in single quotes, because ngspice 45 keeps double quotes as part of the file name and a kit under a path with a space would otherwise fail.

Each worker is a thread that drives one ngspice process, so the run knows the id of every process it must end. The watchdog limit of a job is ten times its expected accepted points times a committed cost per point of its cell kind (config/costs.toml). The expected points of a transient are its stop time over its largest step, plus five for each marker corner of a windowed run in the step study, so a job at a twentieth of the normal step gets a limit twenty times longer. A rule with error control counts a committed number of points per transient instead (`expected_points`), because at a largest step of a fiftieth of the stop time it accepts several hundred. The nominal rule's 900 lies above the largest mean of one cell and corner of the CI sample, 871 for XNOR2xp5_ASAP7_75t_L at tt_0p70 (reports/costs.md).

## Corners and grid

The corners come from the locked limits files. The kit corners (tt_0p70, ss_0p63, ff_0p77) run at the kit's own supply and temperature, so signoff can compare their tables with the kit's. The lowered supply is 0.50 V at each model file.

The slew index starts with the kit's 5 to 320 ps and keeps doubling at each corner until it passes the longest output slew that the corner's library gives at its largest load. A run fails when any written output slew lies beyond the last slew index, because a downstream cell would then be timed by extrapolation. The load index is the kit's (0.36 to 23.04 fF for xp5 cells, 1.44 to 92.16 fF for INVx2).

## Measurements

| figure | definition |
|---|---|
| delay | 50% of the input to 50% of the output |
| slew | 10% to 90% of the output's final transition, with `slew_derate_from_library : 1` |
| input waveform | a straight ramp whose 10% to 90% time is the table slew |
| pin capacitance | charge drawn through the input source over a settled edge, divided by the supply |
| LVF | second-order moments from a +1 sigma and a -1 sigma threshold shift of each device in turn (see Variation) |

The slew runs from the last crossing of its start level before the output's 50% crossing to the first crossing of its end level after it. An input edge can couple into the output and dip it past the start level and back before the output switches, as a falling B does on XNOR2xp5 with A high at ss_0p50, and a slew taken from the first crossing would then span the dip. The decks of the timed paths take their slews the same way.

Each transient measures both edges. The stop time is set from a calibration transient at the largest slew and load, and each point checks that its output settled within 2% of the rail before the next edge. A transient that stops short is run again with a finer maximum step, at most twice. A failed measure, a missing value or an unparsed line fails the job, and nothing is written in its place. Values are printed with 12 significant digits (`set numdgt=12` and `print`). Note that ngspice's `meas` command stores its own result with seven significant digits, so a delay of 500 ps is known to about 0.05 fs.

Every nominal table must rise with load at every slew, as a physical check of the simulator's numbers. Where a delay or slew at the next load lies below the one at the lighter load by more than the step check's bound, both points run again at the step check's finer step with the nominal stop times. The run fails only where the finer run disagrees with the first, naming the point and both values. A fall that the finer run confirms is physical, and it is printed and written to build/report/physical.csv. In the make check of commit 103a17b the check read 288 nominal tables of the CI sample and found no fall.

## Step rules

ngspice limits the time step by its truncation-error estimate only when the charge tolerance lies far below the charges of the circuit. The default chgtol of 1e-14 C is above every charge of these cells, so with it the step is the largest step alone. The nominal rule therefore sets `chgtol=1e-20 trtol=1 reltol=3e-5` on the deck's `.option` line (the `option` command of a control block is undone by `reset`) and lets ngspice choose its steps under a largest step of a fiftieth of the stop time. A run that chooses its own steps does not serve the device runs of LVF, because each shifted run places its steps differently, so those keep a fixed largest step. The rules are set in config/library.toml.

| runs | integration | largest step | output crossings |
|---|---|---|---|
| nominal tables, pin capacitance | trapezoidal with error control | stop time / 50 | linear (ngspice `meas`) |
| one device shifted (LVF), zero-shift and Monte Carlo runs | trapezoidal | stop time / 750, with the stop time of the nominal run at the same point | cubic |

In the step study with the code of commit f6a1c29 (five workers on an eight-core host, 810 s), the nominal rule accepted 448 to 658 points per transient and had no delay or slew over the step check's bound among 2,016 values (worst +0.37%, +0.77 ps on an INVx2_ASAP7_75t_R slew at tt_0p70), at 0.42 to 0.60 times the CPU time of the former rule at a fixed 1,500th of the stop time. That former rule is kept as `fixed` for the study. Its device slopes and curvatures were up to 20% of sigma off, which is why LVF keeps the fixed step.

ngspice's `meas` places a crossing on the line between the two samples around it. The error of that line depends on where the crossing falls between two steps, so it does not cancel between the +sigma and -sigma runs of a device, and it was most of the error of the curvature. A deck with cubic crossings therefore also prints the four samples around each 10%, 50% and 90% output crossing, and the bench moves each crossing to the root of the cubic through those samples (epoch_sentry/crossing.py). The input crossings need no correction, because the input is a ramp with breakpoints at its corners. At AOI21xp5_ASAP7_75t_SL, ss_0p50, 160 ps and 2.88 fF, against a run at a 30,000th of the stop time, the fall_transition mean shift was 2.6% of sigma off with linear crossings at a 1,500th and 0.3% off with cubic crossings at a 750th.

A run that shifts a device starts only after the nominal job of its arc has finished, and each LVF arc has its own zero-shift job under the shifted rule. Where a shifted run and the zero-shift run of a point took unequal retries, the bench runs that point again (the run without a shift and both shifted runs) with every transient starting at the finer step of the most retried one, because the curvature is a small difference of three runs and must not mix steps. Runs placed by marker windows around the crossings were tried and rejected, because their device slopes and curvatures missed (reports/step_study.md).

`make steps` is the step check of CI. It runs the same decks as the bench with a largest step twenty times finer (the nominal decks without error control, at a fixed 30,000th of the stop time, because the same tolerances would repeat the same error), at the first, a middle and the last grid point and at the largest slew with the lightest load, for one arc of every sample cell at both sample corners. For each LVF cell it also runs the zero-shift run, every device's +sigma and -sigma runs and the run of each pair of parallel devices at the middle point, at the largest slew with the lightest load, and at the point whose faster output edge spans the fewest largest steps of the shifted rule. Every delay and slew, and the standard deviation and mean shift written there, must lie within 0.5% (or 0.5 ps below 100 ps) of the finer run, and the standard deviation and mean shift also within 2% of the finer run's standard deviation. It is an accuracy gate, and its table goes to build/report/steps.csv. A checked point whose runs were rerun at one retry level fails the check, because the written moments there come from other runs than the ones it compares. `make step-study` compares every rule with a reference at a 20,000th of the stop time with cubic crossings on whole grids, with the cost of each rule measured in the same run (reports/step_study.md).

## Variation

The threshold sigma of a one-fin device is an input (config/library.toml) and is scaled by 1/sqrt(nfin):

| flavour | nMOS (mV) | pMOS (mV) |
|---|---|---|
| R | 30 | 21 |
| L | 28 | 20 |
| SL | 26 | 18 |

BSIM-CMG subtracts DELVTRAND from the threshold of either polarity, so a threshold raised by dV is written as `delvtrand = -dV`. A unit test holds this sign with a simulation.

Each device is shifted by +1 and -1 of its own sigma at every grid point, with the stop time of the nominal run at that point. T0 is the zero-shift run of the same rule, which agrees with the nominal tables within the step check's bound (a build test runs it at two points). With T+ and T- the shifted figures, a device gives the slope s = (T+ - T-) / 2 and the curvature c = (T+ + T- - 2 T0) / 2, and the figure is modelled as T0 plus the sum over the devices of (s x + c x^2), where x is a standard normal draw for each device. Two devices of one polarity that share their gate and channel nets, such as the two fingers of each polarity in INVx2, also get a run with both raised by 1 sigma, which gives their mixed term m = T(+,+) - T(+,0) - T(0,+) + T0 and adds m x_i x_j to the model. Where the slopes of such fingers nearly cancel, as on INVx2_ASAP7_75t_R's transitions at ss_0p50, 160 ps and 2.88 fF, a model without the mixed terms wrote a sigma 59% under a Monte Carlo.

| Liberty group | value |
|---|---|
| `ocv_sigma_*` (`sigma_type : early_and_late`) and `ocv_std_dev_*` | sqrt(sum of (s^2 + 2 c^2) + sum of m^2) |
| `ocv_mean_shift_*` | sum of c |
| `ocv_skewness_*` | sum of (6 s^2 c + 8 c^3) plus, for each pair, 6 m (s_i s_j + m (c_i + c_j)), and 6 m_ij m_jk m_ik for three devices that are pairwise parallel, over the cube of the standard deviation |

Each is written for cell_rise, cell_fall, rise_transition and fall_transition. The device runs cover the whole NLDM grid. A thinned grid, every second slew and load with the last of each, was studied and rejected: `make grid-study` runs the sample's LVF on the full grid at both sample corners and compares every device's slope and curvature, interpolated from the thinned grid, with its own value at every point, as a share of the standard deviation there. The bound is 5%, and the interpolated terms missed it by far (reports/grid_study.md, table in build/report/grid_study.csv). Sigma itself is never interpolated between sensitivity points, because a delay can cross zero and a device's change can reverse its sign between two points. The linear sigma sqrt(sum of s^2) goes to the Monte Carlo report. An arc whose sensitizing side states share one sense gets one conditional arc per state and an unconditional arc, which takes, at each point and for each table, the nominal value and every LVF moment of the slowest state there, because an arc without `when` must carry the delay of its slowest side state. A pin whose states have opposite senses (XNOR2xp5 A and B) gets its conditional arcs only.

`make mc` is the Monte Carlo gate. For every LVF cell of the sample it draws 200 samples of every device's threshold from numpy's default generator with a fixed seed, and whitens them, so that each device's draws have a sample mean of exactly zero and the draws a sample covariance of exactly the identity. The linear part of the model is then reproduced exactly, and the gate measures the curvature, the interactions between devices and the higher orders. Each sample is one transient of the shifted decks. The checked points are an interior grid point and the middle of the last slew interval at the lightest load, where the written tables are interpolated as a Liberty reader would. Only the side states that the checked arcs read are sampled, which are the state of each checked conditional arc and, for an unconditional arc, the state whose nominal table is slowest at each checked point. For each cell, input pin, table and corner, the root mean square over the checked points of (written sigma / Monte Carlo sigma - 1) must be at most 15%, and that of (written mean shift - Monte Carlo mean shift) / Monte Carlo sigma at most 0.2. A class that misses has its LVF groups left out of that corner's Liberty, and the gate fails. The table, with the linear sigma's figure beside the written one and the skewness of both, goes to build/report/monte_carlo.csv.

`make between` holds the written sigma tables between their grid points. A timer reads a sigma table bilinearly, as it reads a delay table, so at a point that no run saw, the bench runs the same nominal, zero-shift, device and pair jobs as at a grid point, computes the second-order sigma there, and compares it with the bilinear read of the written table on its own index. The bound is 5% of the computed sigma at every point, with no floor. The points of a pin are the centres of the table cells on both diagonals and along the last slew interval (18 cells on every grid in use), then every cell where a device's slope takes both signs at the corners while reaching 20% of the cell's least sigma, or where sigma at a corner leaves the chord of its neighbours by 10%, checked at its centre and at the point of a 4 by 4 pattern where the sigma predicted from the interpolated device terms departs most from the table's read. Each pin runs its fixed points first, for every one of its states. A pin with a point past the bound has the LVF of all its tables left out of the Liberty, and it must stand on signoff/pending as `bench:lvf_between_left_out:CELL/PIN/CORNER` with its worst error; a listed pin that passes fails the check, and so does a left-out pin that is not listed. The flagged points then run on the pins that passed, at most 600 point runs in CI (config/sample.toml), and a larger flagged set fails rather than being cut. Index points may be added to one table of one pin in config/library.toml ([[lvf_between.added]], at most four per axis), and the four LVF groups of that table are then written with their own `index_1` and `index_2` under the shared template. The points, read and computed sigma, mean shift and skewness go to build/report/lvf_between.csv, and each pin's verdict to build/between/CORNER/CELL.csv, which the drift report reads. `--all-points` runs every point of every pin in one pass. On the CI sample at ss_0p50 every pin misses at its fixed points and its LVF is left out (reports/lvf_between.md).

An unconditional arc takes, at each grid point, the nominal value and the LVF moments of its slowest state there, so between two grid points whose slowest states differ a reader interpolates between two states. `make state-choice` (part of `make check`) finds the first such pair of points of one table ([state_choice] in config/library.toml, AOI21xp5_ASAP7_75t_SL pin B cell_fall at ss_0p50), runs the Monte Carlo of both states halfway between them, and prints each state's late value (T0 + mean shift + 3 sigma) beside the one the unconditional arc writes there (build/report/state_choice.csv, reports/state_choice.md). It is a study with no bound.

## Ring study

The device variation is also measured the way the reconfigurable ring-oscillator paper measures it, with inhomogeneous rings of the cells. A ring has seven stages of one cell (config/library.toml [ring]). Each stage switches through one pin, its other pins are tied to levels set by parameters, and each ring node carries a load capacitor set by a parameter, so `alterparam` reconfigures a stage inside one ngspice session. An initial condition on node n0 starts the ring. The deck first finds the period from a long, coarse transient of its first case, and then runs every case with a largest step of a hundredth of that period, counting two periods of settling and measuring five at node n3. A nodeset puts every other ring node at the level that the initial condition implies, so the operating point of each ring needs no gmin stepping, which took about a sixth of a ring job's time and left the frequencies unchanged to seven digits. A ring that does not oscillate fails on its counted crossings. The inhomogeneous stage is always stage 0 and the period is always measured at n3, because the ring is symmetric, so moving the inhomogeneous stage equals rotating the threshold draws the other way.

Every sensitivity comes from a +1 and a -1 sigma shift of one device, as for LVF, and is written as a frequency change per sigma.

| part | runs | figures | gate (15% each) |
|---|---|---|---|
| pair | stage 0 in each pair state, every device of the ring shifted in turn (182 rings), and 50 samples with every stage in each pair state in turn (700 rings) | sigma_df, its exact prediction, the pair part, Eq. 3.5 as written and on the pair part | sigma_df against its exact prediction, and Eq. 3.5 on the pair part against the input sigma of the pair device |
| scan | the load search on the input node of stage 0, every device of every stage at the final load, and 50 samples with every stage made inhomogeneous in turn (350 rings) | stage sigmas, sigma_x, sigma_xs, m, the device gains, Eq. 2.3 as written, its shared-device form, the exact scan prediction and the scan spread | the scan spread against the exact prediction and against the shared-device form |

Each kind's switching pin, default state and pair states are in config/library.toml [cells.KIND.ring]. The pair of a cell is found from its netlist. For each polarity, the bench follows the conducting paths from the rail to the output through the devices that each pair state turns on, and the pair is the one device that only the first state uses against the one that only the second uses. AOI21xp5 gives pMOS A2 and A1 for B switching, and OAI22xp5 nMOS B1 and B2 for A1 switching with A2 low. MAJIxp5 swaps nMOS B against C and pMOS C against B at once for A switching, so its kind sets `recovery = false`, and its pair part holds sigma_df against its exact prediction with no recovery. INVx2, NAND2xp5 (B switching, A high) and XNOR2xp5 (B switching, A low, the state in which B inverts) list no pair states and have the scan part only, and `--part pair` on one of them stops with that reason. tests/cases/ring_pairs.toml holds the pairs of the three kinds in every flavour as read from the netlists, and the unit tests hold the detection to it. A gated pair whose pair part is under half of the predicted sigma_df^2 is not separable, and the gate fails.

`make ring-gate` runs the pair part of AOI21xp5_ASAP7_75t_SL at ss_0p50 (config/sample.toml [ring_gate]) and is part of `make check`. Its ring has five stages, not the study's seven, because the cost of a ring grows with the square of its length: 122 rings of sensitivities and 500 of Monte Carlo, which give 250 paired differences. On that ring sigma_df reads 7.0% above its exact prediction and Eq. 3.5 on the pair part 9.5% above the input sigma, against 1.7% and 2.3% on seven stages, and the pair part is 0.733 (reports/costs.md). It stores the frequencies and sensitivities under build/ring, in a folder of their own (5_stages) so that a seven-stage pair part of the same cell and corner does not overwrite them, and `epoch-sentry ring --sample --recompute` recomputes both recoveries from them with no simulation. `epoch-sentry ring --part scan --cell CELL --corner CORNER` runs the scan part outside CI (reports/ring_scan.md).

`make rings` (scripts/rings.sh) runs `epoch-sentry ring --part both` for each of the 18 built cells at each corner of [ring] `corners` (tt_0p70 and ss_0p50), one step per cell and corner: the pair part where the kind lists pair states, then the scan part, which runs even when the pair part failed. A failed step does not stop the later ones, and the run ends with the list of every failed step. Finished ring jobs are reused, so an interrupted run resumes where it stopped. It has not run yet. The watchdog has a committed cost per point only for AOI21xp5 rings (config/costs.toml), so until the other kinds' ring costs are measured, their ring jobs fail before they start.

## Drift against the baseline

baseline/figures.csv holds the figures that a change of the model files, the ngspice options or the corner set is judged by. For each cell, corner and timing arc it holds the delay and slew tables and their LVF sigma (`ocv_std_dev_*`) at three fixed points of every table (the first, middle and last index of both axes), the Monte Carlo sigma at the gate's checked points (`mc_std_dev_*`), the rise and fall capacitance of each input pin, and the ring gate's frequency, sigma_df, its prediction, pair part and recovered threshold sigma. Each row is one cell, corner, arc and point, and an empty field means no figure there. The file is generated, and its first line names the command, commit, ngspice and NumPy of the run that made it.

```
make drift          # epoch-sentry diff --sample, the last step of make check
make baseline       # epoch-sentry baseline --sample, after a deliberate change only
```

`epoch-sentry diff` reads the figures back from the run's Liberty files, the Monte Carlo gate's figures (build/mc/CORNER/CELL.csv) and the ring folders, and compares them with the baseline. A delay or slew has moved when it changed by more than 1% and by more than 0.5 ps, a sigma when it changed by more than 2%, and a capacitance or ring figure when it changed by more than 1%. A change exactly at the bound has not moved. Every moved figure is printed with its old and new value and the change, largest relative change first, and so is every figure that the baseline holds and the run no longer writes (lost) and every figure that the run writes and the baseline lacks (new). Figures of cells, corners or LVF that the run does not build are counted and named as not compared. The diff exits with 1 when anything moved, was lost or is new, and with 2 when it cannot read the run or the baseline: a missing or stale Liberty file, a missing Monte Carlo or ring file, a garbled or duplicated baseline row, or a baseline row for a cell or corner that the configuration does not know.

`make library` ends with `epoch-sentry diff` over the whole library. `epoch-sentry baseline` replaces the baseline's figures of the run's cells and corners and keeps the rest, so a library baseline and a sample baseline can be written in turn. CI never writes the baseline.

The 0.5 ps floor hides small moves of the shortest edges. A 5 ps delay must move by 10% before it is named. The three points lie on the table's diagonal, so a change that moves only the corner of the last slew and the lightest load shows at the Monte Carlo gate's second checked point at most.

`make drift-case` applies each patch of tests/cases/drift to a copy of the tree, runs the CI sample, its Monte Carlo gate and ring gate in build/drift/CASE/tree, and compares that run with the committed baseline. The diff must find drift, and no figure of the corners that a case leaves alone may move. The corner case (ss_0p50 at 0.45 V) passes. The four cases of a looser reltol miss and stay listed, because up to 2e-4 no figure moves past its bound and from 3e-4 the physical check refuses the run, so `make drift-case` fails on them (reports/drift.md).

## Timing use

`make paths` times four paths through the CI sample's Liberty in OpenSTA and runs the same paths in ngspice, built from the kit's netlists (config/paths.toml, sta/paths.tcl, decks/path.sp.j2). Each path has five stages, and together they switch every input pin of the six kinds. Side inputs are tied to a rail in the deck and held by `set_case_analysis` in OpenSTA, every net carries 2 fF of wire, and the path end 2 fF more. The launch is a linear ramp of 20 ps at tt_0p70 and 80 ps at ss_0p50 (10-90%), first rising and then falling, and at ss_0p50 the first stage of P3 (NAND2xp5_ASAP7_75t_R) drives 23.04 fF, its largest table load, less the input capacitance of the next pin.

| check | bound |
|---|---|
| OpenSTA's path delay against ngspice's (50% to 50%), per path, corner and launch edge | 10% |
| each stage's delay in OpenSTA against the bench's bilinear lookup of the arc that the stage's side state enables, at OpenSTA's slew and load | 0.1 ps |
| each stage's load in OpenSTA against the net's capacitance plus the next pin's rise or fall capacitance | 0.1% |
| each stage's slew and load inside its table | none outside |
| every net of the deck at its rail before the second launch and at the end | 2% of the supply |

The 10% bound holds on these paths, whose nets carry 2 fF of wire. A path whose nets are loaded by gate pins with little or no wire can miss it in OpenSTA, because the written pin capacitance is the charge over the whole edge and exceeds the load that a driver sees up to its 50% point. The slew that OpenSTA carries after an XNOR2 stage (see below) adds to the error.

The report (build/report/paths.csv) splits each path's error by stage. The chain error compares OpenSTA's stage delay with the stage in the ngspice path, and the alone error compares it with the stage driven by itself with a ramp at OpenSTA's slew into a lumped capacitor of OpenSTA's load, which isolates the tables. A note names every stage whose output slew in OpenSTA is not the enabled arc's, because under case analysis OpenSTA takes the delay from the enabled arc but carries a slew of an arc that the side inputs disable. After an XNOR2 stage this doubles the slew, which makes the next stage slow by up to 37% and the worst path 9.2% slow at ss_0p50 (reports/paths.md). The path bound is held all the same.

`make paths` also maps three small designs (tests/cases/designs: a 4-bit adder, an 8-bit parity tree and a 4-bit ripple-carry adder of majority and xor full adders) with Yosys onto every Liberty file that the run wrote, and proves each mapped netlist equivalent to its RTL twice, by `equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`, and by a SAT miter made with `-make_assert` (synth/map.tcl, synth/prove.tcl). Both proofs flatten the designs and model the cells by their Liberty functions. ABC runs the script `+strash;dch,-f;map;topo`, because the default script of `abc -liberty` ends in `&nf`, which stops with "ABC failed with status B" on a library with no buffer cell, and no phase 1 library has one. A library must hold an inverter, a two-input NAND or NOR and at least three functions in all, or ABC cannot map it, and the bench checks that before it maps.

Each mapped netlist is then timed in OpenSTA with its corner's Liberty files, which writes its SDF, and a fresh OpenSTA session reads the SDF back (sta/read_all.tcl). Every cell arc must be annotated, every arc delay after the read-back must equal the one before it to half a unit of the SDF's sixth decimal (plus two steps of OpenSTA's single-precision storage), and OpenSTA must print no warning or error after the Liberty files are read. The sign-off tool judges the Liberty reading itself. `sdf_cond` is written without outer parentheses (`~A1 & A2`), because OpenSTA warns on reading back its own SDF where a COND ends in a plain term inside parentheses.

## Layout

| path | contents |
|---|---|
| epoch_sentry/ | the bench (kit access, arcs, decks, runner, tables, LVF, Liberty, step check, Monte Carlo gate, ring study) |
| epoch_sentry/decks/ | SPICE deck templates |
| sta/ | OpenSTA scripts of the timed paths and the SDF read-back |
| synth/ | Yosys scripts of the mapping and the equivalence proofs |
| config/ | cells, grid, step rules, sigma inputs, Monte Carlo and ring settings, CI sample, accuracy gates, watchdog costs |
| tests/unit, tests/build | tests before and after the sample is built |
| tests/cases, tests/faults | inputs written for the tests (among them the drift cases), planted faults |
| baseline/figures.csv | the generated baseline of the drift report |
| doc/design_review.rst | the design review table |
| reports/ | short reports of named runs |
| samples/ | generated Liberty samples of the CI sample (`make samples`) |
| scripts/ | the steps of make check and make library, and a summary of signoff's report by corner and flavour |
