# Monte Carlo gate of the CI sample's LVF

This report records one run of `.ci/run`, which calls `make check`, on a clean clone of commit 8cac773 on 2026-12-20, pinned to two cores with WORKERS=2 and an empty HOME. The gate ran `epoch-sentry mc` on the sample's LVF cells at ss_0p50, INVx2_ASAP7_75t_R and NAND2xp5_ASAP7_75t_L. AOI21xp5_ASAP7_75t_SL is in the sample's LVF list but is not built yet, so it was not checked.

Each checked point had 200 samples from numpy's default generator with seed 1207. The draws were whitened, so each device's draws have a sample mean of exactly zero and the draws a sample covariance of exactly the identity. Every device's threshold was shifted by its draw times its own sigma (config/library.toml), and each sample is one transient of the shifted decks, at the nominal step rule and the stop time of the nominal run of its point. The checked points are an interior grid point (160 ps with 11.52 fF for INVx2, 2.88 fF for NAND2xp5) and the middle of the last slew interval at the lightest load (1,920 ps with 1.44 fF or 0.36 fF), where the written tables were interpolated as a Liberty reader does.

## Gate

The sigma figure is the root mean square over the two points of (written sigma / Monte Carlo sigma - 1), and the mean figure that of (written mean shift - Monte Carlo mean shift) / Monte Carlo sigma. The bounds are 15% and 0.2. The linear figure is the sigma figure of sqrt(sum of s^2), which the Liberty does not carry.

| cell | pin | class | sigma | linear | mean | worst point |
|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | A | cell_rise | 1.2% | 1.5% | 0.00 | -1.5% at 1,920 ps, 1.44 fF |
| INVx2_ASAP7_75t_R | A | cell_fall | 1.8% | 2.3% | 0.00 | -2.5% at 1,920 ps, 1.44 fF |
| INVx2_ASAP7_75t_R | A | rise_transition | 1.0% | 1.2% | 0.00 | -1.0% at 160 ps, 11.52 fF |
| INVx2_ASAP7_75t_R | A | fall_transition | 0.2% | 1.0% | 0.00 | -0.3% at 1,920 ps, 1.44 fF |
| NAND2xp5_ASAP7_75t_L | A | cell_rise | 0.4% | 0.4% | 0.00 | +0.4% at 160 ps, 2.88 fF |
| NAND2xp5_ASAP7_75t_L | A | cell_fall | 0.2% | 0.2% | 0.00 | +0.2% at 160 ps, 2.88 fF |
| NAND2xp5_ASAP7_75t_L | A | rise_transition | 8.6% | 17.0% | 0.00 | -12.2% at 1,920 ps, 0.36 fF |
| NAND2xp5_ASAP7_75t_L | A | fall_transition | 5.2% | 7.5% | 0.00 | -6.6% at 1,920 ps, 0.36 fF |
| NAND2xp5_ASAP7_75t_L | B | cell_rise | 0.2% | 0.2% | 0.00 | -0.2% at 160 ps, 2.88 fF |
| NAND2xp5_ASAP7_75t_L | B | cell_fall | 0.1% | 0.1% | 0.00 | +0.1% at 160 ps, 2.88 fF |
| NAND2xp5_ASAP7_75t_L | B | rise_transition | 4.4% | 3.3% | 0.00 | +5.9% at 1,920 ps, 0.36 fF |
| NAND2xp5_ASAP7_75t_L | B | fall_transition | 2.4% | 1.4% | 0.01 | +3.4% at 1,920 ps, 0.36 fF |

Every class passed, and no LVF table was left out of the Liberty. The largest misses are on the slews of NAND2xp5_ASAP7_75t_L at the slow, light point, where the output slew is most curved in the threshold. There the linear sigma alone misses 15% on pin A rise_transition (17.0%), so the specification's agreement of the linear-sensitivity sigma within 15% per arc class is not met on that class, and the miss stands on signoff/pending. The written sigma, which adds the curvature 2 c^2 of each device, is 8.6% off on the same class.

The mean figures are near zero by construction. With whitened draws the sample mean of each device's x^2 is exactly (N - 1) / N, so the Monte Carlo mean reproduces the sum of the curvatures, and the figure measures only the interactions between devices and the higher orders.

## Moments at the slow, light point

| cell | pin | class | written sigma (ps) | Monte Carlo sigma (ps) | written mean shift (ps) | Monte Carlo mean shift (ps) | written skewness | Monte Carlo skewness |
|---|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | A | cell_fall | 46.02 | 47.21 | -4.152 | -3.982 | -0.32 | -0.30 |
| INVx2_ASAP7_75t_R | A | fall_transition | 7.92 | 7.95 | 1.056 | 1.064 | 0.25 | 0.32 |
| NAND2xp5_ASAP7_75t_L | A | rise_transition | 5.20 | 5.92 | 2.355 | 2.386 | 1.46 | 2.69 |
| NAND2xp5_ASAP7_75t_L | A | fall_transition | 6.29 | 6.73 | 1.780 | 1.770 | 0.87 | 1.90 |

A skewness from 200 samples has a standard error of about 0.17 for a normal spread, and more for a skewed one, so the skewness is reported and not gated. The whole table, with every point and class, is build/report/monte_carlo.csv of the run.

## Second simulations

Two build tests compare figures that signoff does not simulate with second simulations of their own, on INVx2_ASAP7_75t_R at ss_0p50.

| test | result |
|---|---|
| curvature of fall_transition at 1,280 ps and 1.44 fF from +2 and -2 sigma runs against four times that from +1 and -1 sigma runs, within 15% | nMOS M0 0.364 ps at 1 sigma and 1.478 ps at 2 sigma, a ratio of 4.06 |
| Monte Carlo sigma of cell_fall at 160 ps and 11.52 fF with only the two nMOS devices shifted, against sqrt(2) times one nMOS device's slope, within 5% | 6.120 ps against 6.055 ps (+1.1%) |

## Time

The whole of `make check` took 10 min 6 s. Characterisation of the sample (NLDM at tt_0p70 and ss_0p50, LVF at ss_0p50) took 225 s, the step check 105 s and the Monte Carlo gate 161 s.
