# Step study of the arc transients

This report records one run of `epoch-sentry steps --study` (`make step-study`) at commit a97bc68 on 2026-12-20, with eight workers on an eight-core host. The run characterised one arc of each of INVx2_ASAP7_75t_R (A), NAND2xp5_ASAP7_75t_L (A with B high), AOI21xp5_ASAP7_75t_SL (A1 with A2 high and B low) and OAI22xp5_ASAP7_75t_R (A1 with A2 low, B1 low and B2 high) at tt_0p70 and ss_0p50, on the whole grid of each corner (56 points at tt_0p70, 70 at ss_0p50). Every rule ran the same cases with the same stop times, taken from the bench's own nominal run of each point, and a reference ran them with the trapezoidal rule at a 20,000th of the stop time. Each point gives four values (both delays and both slews), 2,016 in all.

The bound is the one of the step check: 0.5% of the reference, or 0.5 ps where that is larger (below 100 ps). Cost is the CPU time of the ngspice runs of a rule against that of the Gear rule for the same cases, the median of two repeats in the same run. The half-difference error is the error of (T+ - T-) / 2 for each device of the arc at the first, a middle and the last grid point, as a share of the root sum square of the reference half-differences at that point.

## Result

| rule | values over the bound | accepted points per transient | cost against Gear | worst delay error | worst slew error | worst half-difference error |
|---|---|---|---|---|---|---|
| Gear, largest step stop time / 1000 (the rule of the first cells) | 46 of 2,016 | 1,020 to 1,081 | 1 | -1.04% (-0.58 ps), INVx2_R ss_0p50 | +0.33% (+0.95 ps), NAND2xp5_L ss_0p50 | 0.41% of sigma |
| trapezoidal, stop time / 1500 (nominal runs) | 0 of 2,016 | 1,520 to 1,522 | 1.25 to 1.65 | -0.40% (-0.40 ps), INVx2_R ss_0p50 | +0.11% (+0.31 ps), NAND2xp5_L ss_0p50 | 0.16% of sigma |
| trapezoidal, stop time / 50, marker windows (shifted runs) | 0 of 2,016 | 514 to 522 | 0.51 to 0.79 | +0.77% (-0.03 ps), NAND2xp5_L tt_0p70 | +0.46% (+0.37 ps), AOI21xp5_SL tt_0p70 | 0.71% of sigma |

The Gear rule's misses are all delays that came out short, most of them at ss_0p50 with a small input slew and a large load. The trapezoidal rule at a fifteen-hundredth of the stop time has none, so the nominal runs take it. The windowed rule meets the bound at every value, so the shifted runs take it. The windowed rule's largest relative delay error is on a delay of 4 ps, where 0.03 ps is far inside the 0.5 ps floor.

The windows of a shifted run are placed from the nominal run of the same point, so the zero-shift cases of this study are the cases of a real LVF job. A +sigma or -sigma shift moves the output crossing by a few percent of a window of 3.5 output slews, and the half-difference column measures the shifted runs themselves.

## Corners over each input ramp

A first run of the study with 10 marker corners per input ramp missed the bound at one value: AOI21xp5_ASAP7_75t_SL at ss_0p50, A1 rising with a 2,560 ps input slew into 0.72 fF, gave a delay of 92.79 ps against 93.40 ps (0.61 ps). At that point the output switches in the middle of a 3.2 ns input ramp, whose corners were 356 ps apart. Single runs of that cell and corner with other settings gave:

| setting | values over the bound | accepted points per transient |
|---|---|---|
| 10 corners per ramp, 30 per window | 1 | 419 |
| 15 corners per ramp | 2 | 471 |
| 20 corners per ramp | 0 | 520 |
| 40 corners per window | 1 | 509 |
| windows from 3 output slews before the crossing | 4 | 416 |
| largest step stop time / 100 | 1 | 452 |

With 20 corners per ramp the other seven cells and corners also had no value over the bound, so the shifted rule uses 20 corners per input ramp. It costs about a quarter more accepted points than 10 corners.

## Per cell and corner

| cell | corner | rule | values over | cost against Gear | worst delay error | worst slew error |
|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | tt_0p70 | Gear | 5 | 1 | -0.62% | +0.21% |
| | | nominal | 0 | 1.58 | -0.14% | +0.05% |
| | | shifted | 0 | 0.63 | -0.08% | +0.10% |
| NAND2xp5_ASAP7_75t_L | tt_0p70 | Gear | 0 | 1 | +0.90% | +0.23% |
| | | nominal | 0 | 1.44 | -0.12% | +0.06% |
| | | shifted | 0 | 0.59 | +0.77% | +0.12% |
| AOI21xp5_ASAP7_75t_SL | tt_0p70 | Gear | 0 | 1 | -0.29% | -0.11% |
| | | nominal | 0 | 1.46 | -0.06% | +0.01% |
| | | shifted | 0 | 0.64 | -0.36% | +0.37% |
| OAI22xp5_ASAP7_75t_R | tt_0p70 | Gear | 2 | 1 | -0.55% | +0.24% |
| | | nominal | 0 | 1.37 | -0.14% | +0.07% |
| | | shifted | 0 | 0.60 | -0.11% | +0.28% |
| INVx2_ASAP7_75t_R | ss_0p50 | Gear | 17 | 1 | -1.04% | +0.04% |
| | | nominal | 0 | 1.48 | -0.40% | +0.02% |
| | | shifted | 0 | 0.67 | -0.09% | +0.12% |
| NAND2xp5_ASAP7_75t_L | ss_0p50 | Gear | 14 | 1 | -0.86% | +0.95 ps (0.33%) |
| | | nominal | 0 | 1.65 | -0.25% | +0.31% |
| | | shifted | 0 | 0.77 | -0.19% | +1.70 ps (0.27%) |
| AOI21xp5_ASAP7_75t_SL | ss_0p50 | Gear | 2 | 1 | -0.63% | +0.17% |
| | | nominal | 0 | 1.64 | -0.14% | +0.05% |
| | | shifted | 0 | 0.79 | -0.35% | +0.37% |
| OAI22xp5_ASAP7_75t_R | ss_0p50 | Gear | 6 | 1 | -0.89% | +0.27% |
| | | nominal | 0 | 1.25 | -0.31% | +0.07% |
| | | shifted | 0 | 0.51 | -0.08% | +0.33% |

The study covers one arc per cell. The other side states of AOI21xp5 and OAI22xp5, and the cells XNOR2xp5 and MAJIxp5, were not run in it. The step check of `make check` holds the chosen rules at fixed points of every built sample cell on every landing.
