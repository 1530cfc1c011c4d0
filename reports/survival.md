# Runs that meet faults and bad input

This report records one run of `pytest -v -s tests/unit/test_survival.py` at commit 49d0b7e on 2026-12-20. Each case ran on a copy of the project in a temporary folder, whose grid was cut to two slews and one load at tt_0p70 so that a real run of INVx2_ASAP7_75t_R takes about a second. Where a case needs ngspice to misbehave, a stand-in script on PATH answered `ngspice -v` like ngspice and then hung or printed garbage. Every case below passed. The cases are the ones of a probe of commit d8a8818 that did not end in a clear message, rerun on the new code.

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
