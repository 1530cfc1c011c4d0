# Step study of the arc transients

This report records one run of `epoch-sentry steps --study` (`make step-study`) at commit 8cac773 on 2026-12-20, with eight workers on an eight-core host. The run characterised one arc of each of INVx2_ASAP7_75t_R (A), NAND2xp5_ASAP7_75t_L (A with B high), AOI21xp5_ASAP7_75t_SL (A1 with A2 high and B low) and OAI22xp5_ASAP7_75t_R (A1 with A2 low, B1 low and B2 high) at tt_0p70 and ss_0p50, on the whole grid of each corner (56 points at tt_0p70, 70 at ss_0p50). Every rule ran the same cases with the same stop times, taken from the bench's own nominal run of each point, and a reference ran them with the trapezoidal rule at a 20,000th of the stop time. Each point gives four values (both delays and both slews), 2,016 in all. At the first, a middle and the last grid point, and at the largest slew with the lightest load, every device was also shifted by +1 and -1 of its threshold sigma.

The value bound is the one of the step check, 0.5% of the reference or 0.5 ps where that is larger (below 100 ps). Cost is the CPU time of the ngspice runs of a rule against that of the Gear rule for the same cases, the median of two repeats in the same run. The slope and curvature errors are those of a single device, as a share of the point's linear sigma in the reference. The sigma, mean-shift and skewness errors are those of the moments that the bench writes, over all four figures at the four shifted points.

## Result

| rule | values over the bound | accepted points per transient | cost against Gear | worst slope error, of sigma | worst curvature error, of sigma | worst sigma error | worst mean-shift error, of sigma | worst skewness error |
|---|---|---|---|---|---|---|---|---|
| Gear, stop time / 1000 (the rule of the first cells) | 46 of 2,016 | 1,020 to 1,074 | 1 | 7.9% | 3.8% | 5.7% | 0.041 | 0.116 |
| trapezoidal, stop time / 1500 | 0 of 2,016 | 1,520 to 1,522 | 1.25 to 1.51 | 2.7% | 3.9% | 2.9% | 0.055 | 0.047 |
| trapezoidal, stop time / 50, 40 marker corners per input ramp and 60 per output window | 0 of 2,016 | 976 to 1,003 | 0.91 to 1.14 | 3.3% | 9.6% | 6.8% | 0.141 | 0.136 |

The Gear rule's value misses are all delays that came out short, most of them at ss_0p50 with a small input slew and a large load (worst -1.04%, -0.58 ps, on INVx2_R). The trapezoidal rule at a fifteen-hundredth of the stop time has no value over the bound (worst -0.40%, -0.40 ps), and its moments are the best of the three, so every run takes it, the runs that shift a device included.

The windowed rule places its steps with an unconnected marker source whose corners are breakpoints, dense over each input ramp and around each output crossing of the nominal run. Its values are the closest to the reference (worst -0.13% on delays, +0.10% on slews), yet its moments are the worst. On INVx2_ASAP7_75t_R at tt_0p70 its sigma is 5.0% off and its mean shift 0.141 sigma off, and on OAI22xp5_ASAP7_75t_R at tt_0p70 its sigma is 6.8% off. A value within 0.5% does not bound the half-difference of two runs, nor the curvature, which is a small difference of three. The rule was therefore rejected, although it costs about three quarters of the nominal rule.

## Earlier windowed rules

The first version of the shifted rule had 10 corners per input ramp and 30 per output window. In a first study of delays and slews, it missed the value bound once (AOI21xp5_SL at ss_0p50, A1 rising with a 2,560 ps input into 0.72 fF gave 92.79 ps against 93.40 ps). With 20 corners per ramp it met the value bound at every value, at 0.51 to 0.79 of the Gear rule's cost. A later look at the same runs, over all four figures and every device at three points, found device slopes off by up to 8.9% of sigma and curvatures by up to 9.0%. The build test that compares the curvature from +2 and -2 sigma runs with four times the curvature from +1 and -1 sigma runs failed on it at INVx2_ASAP7_75t_R fall_transition, ss_0p50, 1,280 ps and 1.44 fF (a ratio of 2.68, against 4.06 with the nominal rule and 3.77 in a reference at a 20,000th of the stop time).

## Per cell and corner

| cell | corner | rule | values over | cost against Gear | worst sigma error | worst mean-shift error, of sigma |
|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | tt_0p70 | Gear | 5 | 1 | 5.7% | 0.041 |
| | | nominal | 0 | 1.48 | 1.2% | 0.028 |
| | | windowed | 0 | 1.03 | 5.0% | 0.141 |
| NAND2xp5_ASAP7_75t_L | tt_0p70 | Gear | 0 | 1 | 0.9% | 0.022 |
| | | nominal | 0 | 1.44 | 0.3% | 0.032 |
| | | windowed | 0 | 1.08 | 1.0% | 0.034 |
| AOI21xp5_ASAP7_75t_SL | tt_0p70 | Gear | 0 | 1 | 0.7% | 0.032 |
| | | nominal | 0 | 1.45 | 0.3% | 0.011 |
| | | windowed | 0 | 1.04 | 1.7% | 0.036 |
| OAI22xp5_ASAP7_75t_R | tt_0p70 | Gear | 2 | 1 | 3.7% | 0.037 |
| | | nominal | 0 | 1.25 | 2.9% | 0.055 |
| | | windowed | 0 | 1.00 | 6.8% | 0.087 |
| INVx2_ASAP7_75t_R | ss_0p50 | Gear | 17 | 1 | 1.4% | 0.021 |
| | | nominal | 0 | 1.44 | 0.9% | 0.008 |
| | | windowed | 0 | 1.05 | 1.5% | 0.039 |
| NAND2xp5_ASAP7_75t_L | ss_0p50 | Gear | 14 | 1 | 1.8% | 0.028 |
| | | nominal | 0 | 1.45 | 0.4% | 0.013 |
| | | windowed | 0 | 1.12 | 0.9% | 0.051 |
| AOI21xp5_ASAP7_75t_SL | ss_0p50 | Gear | 2 | 1 | 1.9% | 0.033 |
| | | nominal | 0 | 1.51 | 0.8% | 0.026 |
| | | windowed | 0 | 1.14 | 1.0% | 0.033 |
| OAI22xp5_ASAP7_75t_R | ss_0p50 | Gear | 6 | 1 | 0.6% | 0.019 |
| | | nominal | 0 | 1.51 | 0.7% | 0.010 |
| | | windowed | 0 | 0.91 | 0.8% | 0.020 |

The step check of `make check` holds the written sigma and mean shift to within 2% of the sigma of a run at a twentieth of the step, besides the 0.5% or 0.5 ps of every value. In this study the nominal rule's sigma error reaches 2.9% on OAI22xp5_ASAP7_75t_R at tt_0p70, where CI writes no LVF, so that check would not pass there. The moments of LVF at tt_0p70 (written by `make library` only) are therefore known to about 3% of sigma, not 2%.

The study covers one arc per cell. The other side states of AOI21xp5 and OAI22xp5, and the cells XNOR2xp5 and MAJIxp5, were not run in it.
