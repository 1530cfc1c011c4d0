# Phase 1 library: NLDM of all 18 cells, and LVF with the Monte Carlo gate at ss_0p50 and tt_0p70

`make library` characterises the six kinds in R, L and SL at the six corners with LVF, holds the LVF against the Monte Carlo gate one corner at a time, and signs off signoff/phase1.toml. This report records the part of it that has run so far. The NLDM tables of all 18 cells at all six corners were written and signed off, and LVF with the Monte Carlo gate ran on all 18 cells at ss_0p50. The LVF and the Monte Carlo gate of the other five corners have not finished, and signoff/pending says so (bench:library).

## Runs

| run | what | commit | cores | wall time |
|---|---|---|---|---|
| `epoch-sentry run --no-lvf --workers 6` | 540 nominal jobs (60 of them reused from the sample), 18 cells at 6 corners | 86e9002 | 6 of 8, pinned | 1,887 s |
| `signoff run signoff/phase1.toml` | the Liberty of that run | 86e9002 | 6 of 8, pinned | about 4 min |
| `epoch-sentry run --corners ss_0p50 --workers 6` | 942 jobs at ss_0p50 with LVF under the shifted rule (those of INVx2_ASAP7_75t_R, NAND2xp5_ASAP7_75t_L and AOI21xp5_ASAP7_75t_SL reused from the sample runs), 42 of them retry repairs | 7c0e958 | 6 of 8, pinned | 3,767 s |
| `epoch-sentry mc --corners ss_0p50 --workers 6` | 255 Monte Carlo jobs, then the Liberty rewritten without the class that missed | 8fc34eb | 6 of 8, pinned | 1,154 s for the Monte Carlo jobs |

The NLDM tables of these runs come from the former nominal rule at a fixed 1,500th of the stop time (now `fixed`). From commit 75dabca the nominal rule runs under ngspice's error control (reports/step_study.md), and the library's NLDM has not been signed off under it yet (signoff/pending bench:library). The LVF runs shift each device by plus and minus its sigma at a 750th of the stop time with cubic crossings (reports/step_study.md). An earlier Monte Carlo run of the same corner at 694ba8d failed on two jobs of MAJIxp5_ASAP7_75t_R, whose sample 185 had its operating point at 8.5e16 V on the output; the Monte Carlo decks now start it from the output's level.

## Signoff of signoff/phase1.toml

SIGNOFF PASS. Every check ran: liberty 348 of 348 items, logic 108 of 108, arcs 5,760 of 5,760 and reference 3 of 3. The kit median error of delays and slews against the kit's NLDM tables is 2.25% at tt_0p70, 3.04% at ss_0p63 and 1.80% at ff_0p77, against the specification's 25% for plain netlists. The three 0.50 V corners have no kit tables (unlike_kit).

The worst arc error that signoff printed in each corner and flavour, on the grid and between grid points, taken to the nearer end of signoff's ngspice range (scripts/signoff_summary.py). The bound is 5% or 2 ps, whichever is larger.

| corner | flavour | worst on the grid | worst between points |
|---|---|---|---|
| tt_0p70 | R | -1.38 ps (-5.5%) | -2.15 ps (-3.2%), AOI21xp5 |
| tt_0p70 | L | -1.36 ps (-0.9%) | -5.79 ps (-2.9%), INVx2 |
| tt_0p70 | SL | -1.84 ps (-1.1%) | -2.02 ps (-3.3%), MAJIxp5 |
| ss_0p63 | R | -4.16 ps (-1.4%) | -1.28 ps (-3.8%), MAJIxp5 |
| ss_0p63 | L | -0.94 ps (-1.1%) | -4.48 ps (-2.7%), OAI22xp5 |
| ss_0p63 | SL | +0.67 ps (+1.7%) | -1.81 ps (-4.8%), OAI22xp5 |
| ff_0p77 | R | -1.16 ps (-1.2%) | -2.72 ps (-3.2%), NAND2xp5 |
| ff_0p77 | L | -0.68 ps (-0.9%) | -3.46 ps (-2.5%), AOI21xp5 |
| ff_0p77 | SL | +0.47 ps (+1.8%) | -2.65 ps (-3.6%), OAI22xp5 |
| tt_0p50 | R | -1.30 ps (-3.0%) | -2.06 ps (-3.2%), AOI21xp5 |
| tt_0p50 | L | -0.67 ps (-1.5%) | -4.50 ps (-3.6%), MAJIxp5 |
| tt_0p50 | SL | -2.24 ps (-1.2%) | -1.72 ps (-2.8%), INVx2 |
| ss_0p50 | R | -1.38 ps (-2.3%) | -15.63 ps (-3.7%), INVx2 |
| ss_0p50 | L | -2.45 ps (-1.4%) | -20.48 ps (-3.0%), OAI22xp5 |
| ss_0p50 | SL | +0.65 ps (+21.6%) | -1.97 ps (-5.5%), XNOR2xp5 |
| ff_0p50 | R | -0.78 ps (-1.9%) | -4.03 ps (-3.2%), OAI22xp5 |
| ff_0p50 | L | +2.14 ps (+3.9%) | -2.17 ps (-3.7%), INVx2 |
| ff_0p50 | SL | -0.46 ps (-1.2%) | -1.31 ps (-2.4%), NAND2xp5 |

The closest item to its bound is XNOR2xp5_ASAP7_75t_SL B to Y (A low) cell_fall at ss_0p50, 1,920 ps and 2.16 fF: 33.52 ps against 35.49 ps, 0.98 of the 2 ps bound. No grid gained points, because no item missed. The +21.6% at ss_0p50 SL is 0.65 ps on a delay of 3 ps, inside the 2 ps floor.

## Monte Carlo gate at ss_0p50

200 whitened samples per point, seed 1207, at 160 ps and the lightest load times eight (an interior grid point) and in the middle of the last slew interval (1,920 ps) at the lightest load. The figures are root mean squares over the checked points of every unconditional arc, every conditional arc of a pin and sense that has no unconditional arc, and the first conditional arc of each other pin and sense (15% on sigma, 0.2 of the Monte Carlo sigma on the mean shift). 179 of the 180 classes passed.

| cell | classes | worst sigma figure | linear sigma there | worst mean-shift figure |
|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 4 | 1.1% (A cell_fall) | 2.3% | 0.01 (A fall_transition) |
| INVx2_ASAP7_75t_L | 4 | 4.3% (A rise_transition) | 26.9% | 0.03 (A rise_transition) |
| INVx2_ASAP7_75t_SL | 4 | 15.0% (A fall_transition), missed | 53.2% | 0.03 (A fall_transition) |
| NAND2xp5_ASAP7_75t_R | 8 | 2.7% (B rise_transition) | 3.6% | 0.01 (A fall_transition) |
| NAND2xp5_ASAP7_75t_L | 8 | 8.6% (A rise_transition) | 17.3% | 0.01 (B rise_transition) |
| NAND2xp5_ASAP7_75t_SL | 8 | 3.5% (A rise_transition) | 1.8% | 0.02 (B fall_transition) |
| AOI21xp5_ASAP7_75t_R | 12 | 4.7% (B fall_transition) | 8.0% | 0.00 (A1 cell_fall) |
| AOI21xp5_ASAP7_75t_L | 12 | 7.7% (A1 rise_transition) | 11.0% | 0.01 (A1 rise_transition) |
| AOI21xp5_ASAP7_75t_SL | 12 | 7.4% (B fall_transition) | 11.7% | 0.02 (B fall_transition) |
| OAI22xp5_ASAP7_75t_R | 16 | 2.0% (A1 fall_transition) | 3.3% | 0.01 (B1 fall_transition) |
| OAI22xp5_ASAP7_75t_L | 16 | 10.5% (A2 rise_transition) | 14.0% | 0.01 (A1 rise_transition) |
| OAI22xp5_ASAP7_75t_SL | 16 | 2.8% (A2 fall_transition) | 3.1% | 0.03 (A2 fall_transition) |
| XNOR2xp5_ASAP7_75t_R | 8 | 1.8% (A fall_transition) | 2.5% | 0.02 (B fall_transition) |
| XNOR2xp5_ASAP7_75t_L | 8 | 7.1% (A rise_transition) | 9.8% | 0.10 (B rise_transition) |
| XNOR2xp5_ASAP7_75t_SL | 8 | 2.6% (A fall_transition) | 3.2% | 0.05 (A fall_transition) |
| MAJIxp5_ASAP7_75t_R | 12 | 5.0% (C rise_transition) | 4.9% | 0.02 (C rise_transition) |
| MAJIxp5_ASAP7_75t_L | 12 | 4.2% (C rise_transition) | 8.9% | 0.01 (A fall_transition) |
| MAJIxp5_ASAP7_75t_SL | 12 | 2.9% (B fall_transition) | 2.2% | 0.04 (A fall_transition) |

INVx2_ASAP7_75t_SL A fall_transition missed with 15.01%. Its written sigma at 160 ps and 11.52 fF is 0.182 ps against 0.231 ps by Monte Carlo (-21.0%), and at 1,920 ps and 1.44 fF it is 3.1% under. The linear sigma there is only 0.058 ps, because the slopes of the two nMOS fingers nearly cancel, so the spread comes from second and higher orders (Monte Carlo skewness 3.6, written 2.3). Runs with both devices of every pair raised by 1 sigma at that point, not only the parallel fingers, left the written sigma at 0.183 ps, so the missing part is of higher order than the model's. The gate left this class's LVF groups out of build/lib/ss_0p50/epoch_asap7_SL_ss_0p50.lib, and it stands in signoff/pending by name with this figure.

The linear sigma alone misses 15% on four classes (signoff/pending bench:linear_sigma). The written second-order sigma passes on three of them.

## Monte Carlo gate at tt_0p70

`make library` ran from a clone of commit 75dabca on six pinned cores with six workers, beside the timed `make check` of that commit on the other two. It characterised tt_0p70 with LVF for all 18 cells (968 jobs, 1,993 s, with the nominal tables under error control) and then ran the Monte Carlo gate there (255 jobs in 745 s, 898 s with the rewritten Liberty). The physical check found no fall with load in its 360 nominal tables. The run went on to ss_0p63 and was stopped there, so the other corners of this run are not reported.

All 180 classes passed. The points and the rule of the gate are those of ss_0p50.

| cell | classes | worst sigma figure | linear sigma there | worst mean-shift figure |
|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 4 | 3.3% (A fall_transition) | 28.2% | 0.03 (A fall_transition) |
| INVx2_ASAP7_75t_L | 4 | 1.2% (A rise_transition) | 2.5% | 0.02 (A rise_transition) |
| INVx2_ASAP7_75t_SL | 4 | 3.0% (A fall_transition) | 10.8% | 0.01 (A fall_transition) |
| NAND2xp5_ASAP7_75t_R | 8 | 8.8% (B fall_transition) | 29.3% | 0.06 (A fall_transition) |
| NAND2xp5_ASAP7_75t_L | 8 | 2.6% (A rise_transition) | 2.9% | 0.01 (A fall_transition) |
| NAND2xp5_ASAP7_75t_SL | 8 | 4.0% (A rise_transition) | 8.2% | 0.01 (B fall_transition) |
| AOI21xp5_ASAP7_75t_R | 12 | 9.5% (A1 fall_transition) | 29.2% | 0.01 (A2 fall_transition) |
| AOI21xp5_ASAP7_75t_L | 12 | 3.1% (B rise_transition) | 3.6% | 0.05 (B fall_transition) |
| AOI21xp5_ASAP7_75t_SL | 12 | 4.7% (B rise_transition) | 7.9% | 0.02 (B rise_transition) |
| OAI22xp5_ASAP7_75t_R | 16 | 14.2% (A2 fall_transition) | 33.5% | 0.03 (B2 fall_transition) |
| OAI22xp5_ASAP7_75t_L | 16 | 3.5% (A2 rise_transition) | 4.1% | 0.01 (B2 fall_transition) |
| OAI22xp5_ASAP7_75t_SL | 16 | 3.2% (A1 fall_transition) | 3.1% | 0.04 (A2 fall_transition) |
| XNOR2xp5_ASAP7_75t_R | 8 | 13.8% (A fall_transition) | 28.5% | 0.04 (A fall_transition) |
| XNOR2xp5_ASAP7_75t_L | 8 | 4.8% (A rise_transition) | 7.6% | 0.12 (A rise_transition) |
| XNOR2xp5_ASAP7_75t_SL | 8 | 2.6% (B rise_transition) | 3.4% | 0.02 (B rise_transition) |
| MAJIxp5_ASAP7_75t_R | 12 | 10.8% (C fall_transition) | 26.3% | 0.03 (C fall_transition) |
| MAJIxp5_ASAP7_75t_L | 12 | 5.9% (B rise_transition) | 5.2% | 0.01 (B rise_transition) |
| MAJIxp5_ASAP7_75t_SL | 12 | 3.8% (A fall_transition) | 3.3% | 0.01 (A fall_transition) |

The closest classes are OAI22xp5_ASAP7_75t_R A2 fall_transition (14.2%) and XNOR2xp5_ASAP7_75t_R A fall_transition (13.8%). The linear sigma alone misses 15% on the fall_transition of 14 classes, all of R cells (15.4% to 33.5%, signoff/pending bench:linear_sigma), where the written second-order sigma passes. LVF at tt_0p70 is known to a few percent of sigma only, because the step check holds LVF at ss_0p50 (signoff/pending bench:step_check_library).
