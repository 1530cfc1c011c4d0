# Runs that meet faults and bad input

The first table records one run of `pytest -v -s tests/unit/test_survival.py` at commit 49d0b7e on 2026-12-20. Each case ran on a copy of the project in a temporary folder, whose grid was cut to two slews and one load at tt_0p70 so that a real run of INVx2_ASAP7_75t_R takes about a second. Where a case needs ngspice to misbehave, a stand-in script on PATH answered `ngspice -v` like ngspice and then hung or printed garbage. Every case below passed. The cases are the ones of a probe of commit d8a8818 that did not end in a clear message, rerun on the new code.

| case | expected | observed |
|---|---|---|
| a copied model file with `phig = 4.3r2` | the run stops before any job with the file, line and text | `before any job: .../7nm_TT.pm:44: phig = 4.3r2 is not a SPICE number`, exit 1, no run folder and no Liberty |
| a value edited in a finished job's results.json | the job runs again and says why | run again because its stored results were changed or cut after the run, with the original value back |
| a results.json cut after 100 bytes | the job runs again | the same, and a fourth call reused the fresh results |
| an ngspice that never returns, with a committed cost of 0.01 us per point | the watchdog ends it and the job fails, naming its limit | `watchdog fired after 0.00045 s (4500 expected accepted points at 0.01 us per point of INVx2, margin 10); the job failed` within 0.6 s, and the stand-in's process was gone |
| a job at a twentieth of the normal step, with the committed costs | it finishes inside its limit, which is twenty times the normal one | 5.9 s against a limit of 102 s |
| SIGINT to the run, one job running and one queued | the queued job is cancelled, ngspice is ended, one line, no traceback | exit 130 at once, `stopped by SIGINT: 0 finished jobs kept for the next run, 1 queued jobs cancelled, 1 running ngspice processes ended`, no Liberty |
| SIGTERM to the run, the same jobs | the same | exit 143 at once with the same line, and the stand-in's process was gone |
| `--workers -2`, `--workers 0`, `--workers two` | refused with a message | `argument --workers: -2 workers: at least 1 is needed` (and the same for 0, and `'two' is not a whole number`), exit 2, no build folder |
| the Liberty folder of the corner unusable when every job is reusable | one line, no traceback | `cannot use .../build/lib/tt_0p70: File exists`, exit 1, every job reused |
| a pending list that is not UTF-8 | one line | `.../signoff/pending is not UTF-8 text (byte 16)`, exit 1 |
| pending rows `phase1_sample:*`, `phase1_sample:arc` and `bench:*` | refused | each refused as not a check of signoff or not a bench part name |
| a second run into a build folder whose lock is held | it stops at once | `.../build is in use by another epoch-sentry run (pid 11181); wait for it to end`, exit 1, no run folder |
| FLOW_HOME unset | found before any job | `before any job: FLOW_HOME is not set, so the kit's LEF cannot be read for the cell area`, and the stand-in ngspice was never started |
| a run that fails after an earlier run wrote the corner's Liberty | the old file is named as stale | `.../epoch_asap7_R_tt_0p70.lib was not rewritten by this run and is stale`, and the file was unchanged |
| every option of every command | help text | every option has help text, and the README shows a first small run |

The tests run as root, which ignores the mode bits of a folder, so a read-only output folder could not be made. A file in place of the corner's Liberty folder stood in for it, and a second test raised PermissionError in the command's place and got the one-line message `cannot use /read-only/lib/x.lib: Permission denied`.

## Second round

A probe of 61 fault and bad-input cases at commit 3e701cd found 26 that ended in a wrong result, a cut file, a silent acceptance, a stop without a message or ngspice's last lines in place of the cause. Each class is now a test in tests/unit/test_survival.py or tests/unit/test_physical.py. The copy of the project in these tests has a grid of two slews and two loads at tt_0p70, because the physical check needs two loads. The table records the unit tests of one `.ci/run` on a clean clone of commit bdc4553 on 2026-12-21, pinned to two cores with WORKERS=2, where all 361 unit tests passed, and the make check of that run, which passed with SIGNOFF PASS in 31 min 23 s.

| case | at 3e701cd | what the bench does now |
|---|---|---|
| `u0` misspelled as `uo` in the nmos_rvt card | the Liberty was up to 11.9% off, exit 0 | before any job: the card lacks u0, which every other card sets, and sets uo, which no other card does |
| `uo` in every card, so that the cards still agree | the same | the preflight deck draws "unrecognized parameter (uo) - ignored", and the run stops naming the model file, card nmos_rvt and uo |
| a pmos_rvt continuation line cut to a bare `+` | 7.3% off, exit 0 | before any job: card pmos_rvt lacks 4 parameters that every other card sets, so a continuation line may have been cut |
| any stderr line of a job outside config/ngspice.toml | ignored | the job fails naming the line; the four ignored parameters of the kit's cards, gmin stepping notes and the aborted transients that the deck retries are listed with their reasons |
| a Liberty write that runs out of room (a file size limit of half the file, every job reused) | the good Liberty was cut, and the message named no file | `cannot use .../epoch_asap7_R_tt_0p70.lib: File too large`, the old file is unchanged and no part file is left |
| `run --sample --cells X`, `mc --sample --cells X` | the whole sample ran | `--sample and --cells conflict`, exit 2, no build folder |
| `ring --sample --cell C --corner K` | the sample's ring ran | `--sample and --cell conflict` (or `--corner`), exit 2 |
| `--cells X X`, `--corners C C` | "two jobs share one run folder" | `--cells names X more than once`, exit 2 |
| `kit = "nokit"` in the limits file, or no `kit` | never read, the run went on with asap7 | `kit = 'nokit', but the bench runs only 'asap7'`, exit 1, no run folder |
| `WORKERS=1_0` (and ` 2`, `+2`, `2.0`, and the same in `--workers`) | taken as 10 | `WORKERS=1_0 is not a whole number` |
| SIGHUP to a running run | exit 129 with no message, ngspice left running under pid 1 | exit 129, `stopped by SIGHUP: ... 1 running ngspice processes ended`, and the stand-in is gone |
| SIGKILL of the run | ngspice kept writing in its run folder | the stand-in ngspice ends with the run (setpriv's parent-death signal) |
| SIGTERM 0.4 s after the start | nothing printed | exit 143, `stopped by SIGTERM while no job was running` |
| SIGINT followed at once by SIGTERM | two ngspice processes counted where one ran | `stopped by SIGINT: ... 1 running ngspice processes ended` |
| an ngspice that ended before the run's signal reached it | `cannot use: No such process`, exit 1 | taken as ended, and not counted |
| an empty, a text or a foreign (libz) OSDI file | "incomplete or empty netlist" in the first job | before any job: ngspice could not load 7nm_TT.pm through bsimcmg.osdi, with its reason (`file too short`, `undefined symbol: OSDI_VERSION_MAJOR`) |
| the nmos_rvt card renamed | "incomplete or empty netlist" | before any job: `7nm_TT.pm has no card nmos_rvt` |
| a relative PDK_ROOT | every job failed | the kit's paths are made absolute, and the run writes its Liberty |
| a kit under a path with a space | every job failed on the `osdi` line | the path is in single quotes in each .spiceinit, and the run writes its Liberty |
| `phig = 1e400` | passed the scan, "out of bounds" inside ngspice | the scan names `phig = 1e400 is not a finite number` |
| `phig = 4.372meg` | passed the scan, failed later inside ngspice | the scan names the scale factor, which no card of the kit uses |
| `phig = -0` | passed the scan, failed in the first job | a valid number, so the scan passes it; the preflight names ngspice's `Fatal: PHIG_i = 0.000000e+00 is not positive` |
| a stand-in that scales every printed delay and slew by a factor between 0.5 and 40 | a Liberty with exit 0 | the physical check finds falls with load, runs those points again at a twentieth of the step, and the run fails on the points where the runs disagree, with no Liberty |
| XNOR2xp5_ASAP7_75t_L B to Y at ss_0p50 and 5 ps, whose output dips below 90% and back before it falls at 0.36 fF | (not checked) | the slew is taken on the final transition, so the fall_transition rises with load (21.6 ps at 0.36 fF, 28.9 ps at 0.72 fF) and no finer run is made (the unit tests of the make check of commit 103a17b) |
| the same real results with the 0.72 fF cell_fall cut by 20% | (not checked) | the run fails naming the point and both runs' values |

The tests still run as root, so a read-only folder cannot be made. A file size limit (RLIMIT_FSIZE) stands in for a full disk, because it cuts a write the same way and needs no privileges, and a unit test of the writer also gives it a file that fails with ENOSPC after 8,192 bytes.
