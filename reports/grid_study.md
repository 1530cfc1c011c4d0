# Sensitivity grid study

The study asks whether LVF device runs could be made on a thinned grid, every second slew and load of the NLDM grid from the first with the last of each, and interpolated to the other points. At ss_0p50 that keeps slews 5, 20, 80, 320, 1,280 and 2,560 ps and loads 0.36, 1.44, 5.76 and 23.04 fF, 24 of 70 points. Each device's slope and curvature, interpolated bilinearly from the thinned points, must lie within 5% of the standard deviation at every point of the CI sample at tt_0p70 and ss_0p50.

## Run

The sample's LVF ran on the full grid at both sample corners at commit 212502f with seven workers, through the same jobs as `make grid-study`. The run was stopped after 327 of its 596 jobs, because every arc that had finished already failed by far. The figures below come from the study's comparison (epoch_sentry/gridstudy.py) over the 33 measured arcs whose runs were complete: every arc of INVx2_ASAP7_75t_R, NAND2xp5_ASAP7_75t_L and AOI21xp5_ASAP7_75t_SL at tt_0p70, all 12 states of OAI22xp5_ASAP7_75t_R, three of XNOR2xp5_ASAP7_75t_L and three of MAJIxp5_ASAP7_75t_SL at tt_0p70, and INVx2_ASAP7_75t_R, NAND2xp5_ASAP7_75t_L, one state of AOI21xp5_ASAP7_75t_SL and three of OAI22xp5_ASAP7_75t_R at ss_0p50.

## Result

The thinned grid is not allowed, and every LVF run stays on the full grid.

| corner | table | worst error, share of sigma | where |
|---|---|---|---|
| tt_0p70 | cell_rise | 17% | NAND2xp5_ASAP7_75t_L B, M3 slope at 10 ps and 0.36 fF (sigma 0.24 ps) |
| tt_0p70 | cell_fall | 20% | MAJIxp5_ASAP7_75t_SL A (B=1, C=0), M4 slope at 10 ps and 0.36 fF (sigma 0.22 ps) |
| tt_0p70 | rise_transition | 141% | INVx2_ASAP7_75t_R A, M2 slope at 40 ps and 2.88 fF (sigma 0.058 ps) |
| tt_0p70 | fall_transition | 246% | AOI21xp5_ASAP7_75t_SL B (A1=0, A2=1), M2 slope at 10 ps and 0.36 fF (sigma 0.011 ps) |
| ss_0p50 | cell_rise | 16% | INVx2_ASAP7_75t_R A, M2 slope at 40 ps and 1.44 fF (sigma 0.87 ps) |
| ss_0p50 | cell_fall | 16% | OAI22xp5_ASAP7_75t_R A1 (A2=0, B1=1, B2=1), M0 slope at 40 ps and 0.36 fF (sigma 1.94 ps) |
| ss_0p50 | rise_transition | 586% | INVx2_ASAP7_75t_R A, M2 slope at 160 ps and 2.88 fF (sigma 0.078 ps) |
| ss_0p50 | fall_transition | 202% | OAI22xp5_ASAP7_75t_R A1 (A2=0, B1=1, B2=1), M0 slope at 640 ps and 5.76 fF (sigma 2.07 ps) |

The delay tables miss the 5% by a factor of three to four, at slews of 10 to 40 ps, where a device's slope bends fastest. The transition tables miss by far more, because their sigma nearly vanishes where the slopes of the two polarities cancel, and an interpolated slope there is several times that sigma. Thinning only the loads (worst 4.4 sigma) or only the slews (worst 5.6 sigma) fails as well.
