# Phase 1 library: NLDM of all 18 cells and the Monte Carlo gate of the sample at ss_0p50

`make library` characterises the six kinds in R, L and SL at the six corners with LVF, holds the LVF against the Monte Carlo gate, and signs off signoff/phase1.toml. This report records the part of it that has run so far. The NLDM tables of all 18 cells at all six corners were written and signed off, and LVF with the Monte Carlo gate ran on the six cells of the CI sample at ss_0p50. The LVF and the Monte Carlo gate of the other cells and corners have not run yet, and signoff/pending says so (bench:library).

## Runs

| run | what | commit | cores | wall time |
|---|---|---|---|---|
| `epoch-sentry run --no-lvf --workers 6` | 540 nominal jobs (60 of them reused from the sample), 18 cells at 6 corners | 86e9002 | 6 of 8, pinned | 1,887 s |
| `signoff run signoff/phase1.toml` | the Liberty of that run | 86e9002 | 6 of 8, pinned | about 4 min |
| the Monte Carlo gate (`epoch-sentry mc`'s code) on the six sample cells at ss_0p50 | 238 LVF device jobs (most reused from the grid study and a make check), 4 retry repairs, 60 Monte Carlo jobs | 16c85a7 | 6 of 8, pinned | 763 s for the Monte Carlo jobs |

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

Every class of the six sample cells passed: 200 whitened samples per point, seed 1207, at 160 ps and the lightest load times eight (an interior grid point) and in the middle of the last slew interval (1,920 ps) at the lightest load. The figures are root mean squares over the checked points of every unconditional arc, every conditional arc of a pin and sense that has no unconditional arc, and the first conditional arc of each other pin and sense (15% on sigma, 0.2 of the Monte Carlo sigma on the mean shift).

| cell | worst sigma figure | linear sigma there | worst mean-shift figure |
|---|---|---|---|
| INVx2_ASAP7_75t_R | 1.1% (A cell_fall) | 2.3% | 0.00 |
| NAND2xp5_ASAP7_75t_L | 8.6% (A rise_transition) | 17.0% | 0.01 |
| AOI21xp5_ASAP7_75t_SL | 8.0% (B fall_transition) | 11.8% | 0.03 |
| OAI22xp5_ASAP7_75t_R | 2.1% (A1 fall_transition) | 3.3% | 0.01 |
| XNOR2xp5_ASAP7_75t_L | 7.4% (A rise_transition) | 9.8% | 0.15 (B fall_transition) |
| MAJIxp5_ASAP7_75t_SL | 2.8% (B fall_transition) | 2.1% | 0.03 |

NAND2xp5_ASAP7_75t_L A rise_transition is the one class whose linear sigma alone misses 15% (signoff/pending bench:linear_sigma). The LVF of AOI21xp5_ASAP7_75t_SL needed four retry repairs, at 5 ps and 11.52 fF in the state A1=1, B=0, where the +sigma or -sigma run of devices M1, M3, M4 and M5 stopped short once.
