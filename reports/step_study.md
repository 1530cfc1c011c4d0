# Step study of the arc transients

## Error control for the nominal tables

The nominal tables moved to ngspice's own error control. The rule sets `chgtol=1e-20 trtol=1 reltol=3e-5` on the deck's `.option` line and a largest step of a fiftieth of the stop time. This section records one run of `epoch-sentry steps --study` with the code of commit f6a1c29 on 2026-12-21, with five workers on an eight-core host (810 s) while two other cores ran a make check. It ran the same arcs, grids and shifted points as the run below, with the former nominal rule (trapezoidal at a fixed 1,500th of the stop time, now `fixed`) as the cost baseline and the reference at a 20,000th with cubic crossings.

| rule | values over the bound | accepted points per transient | cost against fixed | worst delay error | worst slew error | worst device slope and curvature error, of sigma | worst sigma error | worst mean-shift error, of sigma |
|---|---|---|---|---|---|---|---|---|
| trapezoidal, stop time / 1500 (fixed, the former nominal rule) | 0 of 2,016 | 1,520 to 1,521 | 1 | -0.38% (-0.39 ps) | +0.11% (+0.32 ps) | 5.2% and 5.0% | 4.2% | 0.069 |
| trapezoidal with error control, stop time / 50 (nominal) | 0 of 2,016 | 448 to 658 | 0.42 to 0.60 | +0.21% (+0.20 ps) | +0.37% (+0.77 ps) | 10.8% and 20.3% | 7.9% | 0.446 |
| trapezoidal, stop time / 750, cubic crossings (shifted) | 6 of 2,016 | 770 to 858 | 0.53 to 0.61 | -0.90% (-0.49 ps) | -0.20% (-1.51 ps) | 1.2% and 4.8% | 1.3% | 0.045 |
| Gear, stop time / 1000 | 44 of 2,016 | 1,020 to 1,073 | 0.68 to 0.70 | -0.99% (-0.30 ps) | +0.36% (+1.02 ps) | 7.9% and 9.9% | 6.7% | 0.122 |
| trapezoidal, stop time / 50 with marker windows, linear crossings | 0 of 2,016 | 976 to 1,003 | 0.72 to 0.75 | -0.13% (-0.01 ps) | +0.12% (+0.09 ps) | 7.9% and 17.1% | 10.0% | 0.159 |

The error-controlled rule meets the value bound everywhere, with its worst value at 0.74 of the bound (an INVx2_ASAP7_75t_R slew at tt_0p70), and takes the fewest points. Its moments miss by far, because each shifted run places its own steps, so the runs that shift a device keep the fixed largest step with cubic crossings.

| cell | corner | accepted points per transient | cost against fixed | worst delay error | worst slew error |
|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | tt_0p70 | 537 | 0.49 | +0.21% | +0.37% |
| NAND2xp5_ASAP7_75t_L | tt_0p70 | 648 | 0.60 | +0.15% | +0.15% |
| AOI21xp5_ASAP7_75t_SL | tt_0p70 | 597 | 0.53 | +0.19% | +0.13% |
| OAI22xp5_ASAP7_75t_R | tt_0p70 | 658 | 0.60 | +0.07% | +0.17% |
| INVx2_ASAP7_75t_R | ss_0p50 | 448 | 0.42 | +0.17% | +0.34% |
| NAND2xp5_ASAP7_75t_L | ss_0p50 | 528 | 0.49 | +0.06% | +0.19% |
| AOI21xp5_ASAP7_75t_SL | ss_0p50 | 457 | 0.42 | +0.17% | +0.28% |
| OAI22xp5_ASAP7_75t_R | ss_0p50 | 534 | 0.48 | +0.07% | +0.23% |

The watchdog of a job under this rule counts 900 accepted points per transient (config/library.toml `expected_points`), above the mean of every study job (448 to 658) and of every cell and corner of the CI sample (at most 871, reports/costs.md), with its margin of ten on top. The marker windows were not run with cubic crossings here.

## Run at commit 84ac824

This section records one run of `epoch-sentry steps --study` (`make step-study`) at commit 84ac824 on 2026-12-20, with six workers on an eight-core host (1,092 s). The run characterised one arc of each of INVx2_ASAP7_75t_R (A), NAND2xp5_ASAP7_75t_L (A with B high), AOI21xp5_ASAP7_75t_SL (A1 with A2 high and B low) and OAI22xp5_ASAP7_75t_R (A1 with A2 low, B1 low and B2 high) at tt_0p70 and ss_0p50, on the whole grid of each corner (56 points at tt_0p70, 70 at ss_0p50). Every rule ran the same cases with the same stop times, taken from the bench's own nominal run of each point, and a reference ran them with the trapezoidal rule at a 20,000th of the stop time with cubic output crossings. Each point gives four values (both delays and both slews), 2,016 in all. At the first, a middle and the last grid point, and at the largest slew with the lightest load, every device was also shifted by +1 and -1 of its threshold sigma.

The value bound is the one of the step check, 0.5% of the reference or 0.5 ps where that is larger (below 100 ps). Cost is the CPU time of the ngspice runs of a rule against that of the Gear rule for the same cases, the median of two repeats in the same run. The slope and curvature errors are those of a single device, as a share of the point's linear sigma in the reference. The sigma, mean-shift and skewness errors are those of the moments that the bench writes, over all four figures at the four shifted points.

### Result

| rule | values over the bound | accepted points per transient | cost against Gear | worst slope error, of sigma | worst curvature error, of sigma | worst sigma error | worst mean-shift error, of sigma | worst skewness error |
|---|---|---|---|---|---|---|---|---|
| Gear, stop time / 1000 (the rule of the first cells) | 46 of 2,016 | 1,020 to 1,074 | 1 | 7.9% | 3.8% | 5.7% | 0.041 | 0.116 |
| trapezoidal, stop time / 1500, linear crossings (the nominal rule) | 0 of 2,016 | 1,520 to 1,522 | 1.38 to 1.62 | 2.7% | 3.9% | 2.9% | 0.055 | 0.047 |
| trapezoidal, stop time / 50, 40 marker corners per input ramp and 60 per output window | 0 of 2,016 | 976 to 1,003 | 1.05 to 1.25 | 3.3% | 9.7% | 6.8% | 0.141 | 0.136 |
| trapezoidal, stop time / 750, cubic crossings (the shifted rule) | 9 of 2,016 | 770 to 815 | 0.73 to 0.97 | 2.3% | 5.1% | 3.0% | 0.089 | 0.033 |

The nominal tables keep the trapezoidal rule at a 1,500th of the stop time, which has no value over the bound (worst -0.40%, -0.40 ps). The runs that shift a device, their zero-shift runs and the Monte Carlo samples take the rule at a 750th with cubic crossings. It costs about 55% of the nominal rule, and its moments are better at ss_0p50 on every cell.

| cell | corner | worst sigma error, nominal rule | worst sigma error, shifted rule | worst mean-shift error of sigma, nominal rule | worst mean-shift error of sigma, shifted rule |
|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | tt_0p70 | 1.2% | 3.0% | 0.028 | 0.089 |
| NAND2xp5_ASAP7_75t_L | tt_0p70 | 0.3% | 0.8% | 0.032 | 0.005 |
| AOI21xp5_ASAP7_75t_SL | tt_0p70 | 0.3% | 0.6% | 0.011 | 0.008 |
| OAI22xp5_ASAP7_75t_R | tt_0p70 | 2.9% | 0.9% | 0.055 | 0.019 |
| INVx2_ASAP7_75t_R | ss_0p50 | 0.9% | 0.3% | 0.008 | 0.002 |
| NAND2xp5_ASAP7_75t_L | ss_0p50 | 0.4% | 1.3% | 0.014 | 0.004 |
| AOI21xp5_ASAP7_75t_SL | ss_0p50 | 0.8% | 0.2% | 0.026 | 0.003 |
| OAI22xp5_ASAP7_75t_R | ss_0p50 | 0.7% | 0.3% | 0.010 | 0.002 |

The shifted rule's worst moments lie at INVx2_ASAP7_75t_R, tt_0p70, 640 ps and 1.44 fF, on the rise_transition, whose sigma is small because the slopes of the two fingers nearly cancel (3.0% on sigma, 0.089 of sigma on the mean shift). The nine runs of that point were run again at a 1,000th and a 1,500th of the stop time with cubic crossings. At a 1,000th the errors were -1.4% and +1.8% on the two transitions' sigma, and at a 1,500th at most 0.07%, so the error there does not fall steadily with the step. At tt_0p70 the LVF moments are written by `make library` only, and CI's step check holds them at ss_0p50.

The nine values over the bound are all delays at the smallest slews with the largest loads at ss_0p50, worst -0.93% (-0.50 ps) on INVx2_ASAP7_75t_R at 5 ps and 11.52 fF. These are values of zero-shift and shifted runs, which enter the written tables only as differences, while the nominal tables come from the nominal rule.

## Linear and cubic crossings

ngspice's `meas` places a crossing on the line through the two samples around it. Its error depends on where the crossing falls between two steps, so it does not cancel between a +sigma and a -sigma run. At AOI21xp5_ASAP7_75t_SL, ss_0p50, A1 rising, 160 ps and 2.88 fF, all six devices were shifted in turn and compared with a run at a 30,000th of the stop time, with each crossing taken both ways from the same waveforms. These runs came from decks written for this comparison at commit d85b11c, outside the bench, with the bench's netlist, stop time and sigma at that point, and each waveform was written out whole.

| largest step | crossing | worst sigma error | worst mean-shift error, of sigma | worst slope error, of sigma |
|---|---|---|---|---|
| stop time / 1500 | linear | 0.8% | 0.026 | 1.0% |
| stop time / 1500 | cubic | 0.03% | 0.002 | 0.11% |
| stop time / 750 | linear | 1.2% | 0.067 | 1.6% |
| stop time / 750 | cubic | 0.24% | 0.003 | 0.31% |
| stop time / 500 | cubic | 0.33% | 0.013 | 1.3% |
| stop time / 300 | cubic | 3.0% | 0.010 | 3.9% |

With linear crossings at a 1,500th, this point's fall_transition mean shift was 2.6% of sigma off, which is the step check's miss on AOI21xp5_ASAP7_75t_SL at commit 2df1f64. With cubic crossings at a 750th it is 0.3% off, and the step check of CI, which now includes AOI21xp5_ASAP7_75t_SL, puts that point at 0.16 of its bound.

## Earlier windowed rules

The windowed rule places its steps with an unconnected marker source whose corners are breakpoints, dense over each input ramp and around each output crossing of the nominal run. Its values are the closest to the reference (worst -0.13% on delays, +0.10% on slews), yet its moments are the worst, because its crossings are linear. A first version had 10 corners per input ramp and 30 per output window. It missed the value bound once (AOI21xp5_SL at ss_0p50, A1 rising with a 2,560 ps input into 0.72 fF gave 92.79 ps against 93.40 ps), and its device slopes and curvatures were off by up to 9% of sigma.

The study covers one arc per cell. The other side states of AOI21xp5 and OAI22xp5, and the cells XNOR2xp5 and MAJIxp5, were not run in it.
