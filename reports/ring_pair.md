# Pair part of the ring study of AOI21xp5_ASAP7_75t_SL

## Five-stage ring of CI

From commit 75dabca the ring gate runs on a ring of five stages, because a ring's cost grows with the square of its length (reports/costs.md). The figures below are those of the ring gate of one run of `.ci/run` on a clean clone of 75dabca on 2026-12-21, pinned to two cores with WORKERS=2 and an empty HOME (231 s of a 28 min 32 s `make check`). The pair, the input sigma, the seed and the 50 samples are as on seven stages. The sensitivities take 122 rings and the Monte Carlo 500, which give 250 paired differences.

| figure | five stages (75dabca) | seven stages (3e701cd, the same session) |
|---|---|---|
| sigma_df, Monte Carlo | 26.970 MHz | 13.666 MHz |
| exact sigma_df prediction | 25.198 MHz | 13.435 MHz |
| pair part of the predicted variance | 0.733 | 0.744 |
| remainder, devices outside the pair | 13.032 MHz | 6.802 MHz |
| k | 1.4971 GHz/V | 0.8046 GHz/V |
| k_rms | 1.4674 GHz/V | 0.7883 GHz/V |
| Eq. 3.5 as written | 12.74 mV (+22.6%) | 12.01 mV (+15.6%) |
| Eq. 3.5 on the pair part | 11.38 mV (+9.5%) | 10.63 mV (+2.3%) |
| gate: sigma_df against its exact prediction | +7.0%, pass | +1.7%, pass |
| gate: Eq. 3.5 on the pair part against the input | +9.5%, pass | +2.3%, pass |

Each stage is a larger share of a shorter period, so sigma_df and the sensitivities are about twice those of seven stages, and the recovery, which divides one by the other, stays near the input. Both gate errors are larger than on seven stages and stay within 15%, and the pair part stays well above half. The same ring at three times finer a step moved every figure by under 0.5%. The second simulation of tests/build/test_ring_shift.py, pMOS M3 of stage 0 raised by half its sigma in the first pair state, gave -7.991 MHz against half the stored slope, -8.125 MHz (-1.6%). The planted fault recovery_without_sqrt2 was caught by signoff in that run.

## Seven-stage ring at commit 971a2f6

This section records the ring gate of one run of `.ci/run`, which calls `make check`, on a clean clone of commit 971a2f6 on 2026-12-20, pinned to two cores with WORKERS=2 and an empty HOME. The gate ran `epoch-sentry ring --sample`, the pair part of AOI21xp5_ASAP7_75t_SL at ss_0p50.

Each ring has seven stages switching through B. Stage 0 is in one of the two pair states, (A1, A2) = (1, 0) or (0, 1), and the other stages have A1 and A2 low. The bench found the pair in the netlist. With (1, 0) the rising edge of stage 0 runs through pMOS M3 (gate A2) and M5 (gate B), with (0, 1) through M4 (gate A1) and M5, and the nMOS paths are the same in both states, so the pair is M3 and M4, three fins each. Their input sigma is 18 mV over the square root of 3, or 10.39 mV.

The sensitivities come from a +1 and a -1 sigma run of each of the 42 devices of the ring with stage 0 in each state (182 rings with the unshifted ones). The Monte Carlo has 50 samples from numpy's default generator with seed 2014, without whitening, and puts every stage in each pair state in turn (700 rings), which gives 350 paired differences f1 - f2.

### Figures

| figure | value |
|---|---|
| sigma_df, Monte Carlo | 13.666 MHz |
| exact sigma_df prediction | 13.435 MHz |
| pair part of the predicted variance | 0.744 |
| remainder, devices outside the pair | 6.802 MHz |
| k, mean sensitivity of each pair device in the state that selects it | 0.8046 GHz/V |
| k_rms, root mean square of the pair devices' difference sensitivities | 0.7883 GHz/V |
| Eq. 3.5 as written | 12.01 mV (+15.6% against the input) |
| Eq. 3.5 on the pair part | 10.63 mV (+2.3% against the input) |

| gate (15%) | error | result |
|---|---|---|
| sigma_df against its exact prediction | +1.7% | pass |
| Eq. 3.5 on the pair part against the input sigma of the pair device | +2.3% | pass |

The pair part is well above the half that a gated pair needs. Eq. 3.5 as written reads 15.6% high, because the devices outside the pair (nMOS A1 most) add about a quarter of the variance of the paired difference, which the equation assumes to cancel. Applied to the pair part, with that remainder taken from the bench's own sensitivities, it recovers the input sigma within 2.3%. With 50 samples sigma_df has a standard error of about 3.8%.

The reconfigurable ring-oscillator paper recovers 6.9% and 3.2% of threshold variability for its nMOS and pMOS pass gates from post-layout sensitivities. This bench recovers a sigma that it put in itself, so the comparison is with the input, not with the paper's figures.

### Checks around the gate

| check | result |
|---|---|
| second simulation: pMOS M3 of stage 0 raised by half its sigma (5.20 mV) in the first pair state, against half its stored slope | -4.274 MHz against -4.339 MHz (-1.5%), and the ring ran slower as a slower pMOS must (tests/build/test_ring_shift.py) |
| planted fault recovery_without_sqrt2 (Eq. 3.5 without sqrt(2)), recomputed from the stored frequencies in signoff's copy | caught: Eq. 3.5 on the pair part read 15.04 mV, +44.7% against the input, in a trial of the same recomputation |
| the pair part again with three hundred steps per period in place of a hundred (a copy of the project, three workers) | sigma_df +0.3%, prediction -0.4%, pair part 0.741, Eq. 3.5 on the pair part 10.73 mV |

### Time

The ring gate took 1,039 s of the 28 min 40 s of `make check` on two cores.
