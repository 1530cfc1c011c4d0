# Scan part of the ring study of AOI21xp5_ASAP7_75t_SL

This report records two runs of `epoch-sentry ring --part scan --cell AOI21xp5_ASAP7_75t_SL` at commit 971a2f6 on 2026-12-20, one with `--corner ss_0p50` and one with `--corner tt_0p70`, each with five workers on an eight-core host. The tt_0p70 run reused every job of an earlier run with the same decks, and the figures are those of the stored results. The runs are outside CI, and the scan part of the other cells is not built yet.

Each ring has seven AOI21xp5_ASAP7_75t_SL stages switching through B, with A1 and A2 low in every stage. Every sensitivity is the frequency change for a +1 sigma threshold shift of one device, half the difference between a +1 and a -1 sigma run, with the threshold sigma inputs of the SL flavour (26 mV for a one-fin nMOS and 18 mV for a one-fin pMOS, over the square root of the fin count). The Monte Carlo has 50 samples from numpy's default generator with seed 2014, without whitening, and in each sample every stage is made the loaded one in turn.

## Load search

The extra load sits on the input node of stage 0 and starts at the input capacitance of B (0.526 fF at ss_0p50 and 0.580 fF at tt_0p70, from one nominal run of the arc). It doubled ten times, the most that the study allows, because the loaded stage's own sigma still grew by more than 5% in the last step.

| doublings | ss_0p50: load (fF) | f (GHz) | loaded stage sigma | m | tt_0p70: load (fF) | f (GHz) | loaded stage sigma | m |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.53 | 6.321 | 0.736% | 1.23 | 0.58 | 11.554 | 0.414% | 1.22 |
| 4 | 8.42 | 3.766 | 1.589% | 3.37 | 9.29 | 6.963 | 0.777% | 2.78 |
| 6 | 33.69 | 2.681 | 2.435% | 5.41 | 37.15 | 5.078 | 1.271% | 4.89 |
| 8 | 134.77 | 1.922 | 3.379% | 8.96 | 148.59 | 3.699 | 1.904% | 8.64 |
| 9 | 269.55 | 1.623 | 3.780% | 10.27 | 297.18 | 3.143 | 2.201% | 9.99 |
| 10 | 539.09 | 1.374 | 4.016% | 10.81 | 594.35 | 2.680 | 2.345% | 11.50 |

The last step grew the loaded stage's sigma by 6.3% (ss_0p50) and 6.6% (tt_0p70), so both searches stopped at the doubling limit with m above the floor of 8. The loaded stage's sigma levels off near 4.0% and 2.3% as the plan expected.

## Figures at the final load

| figure | ss_0p50 | tt_0p70 |
|---|---|---|
| frequency | 1.374 GHz | 2.680 GHz |
| stage sigmas at 0 to 6 positions after the loaded stage | 4.016%, 0.804%, 0.540%, 0.347%, 0.262%, 0.268%, 0.624% | 2.345%, 0.619%, 0.291%, 0.183%, 0.156%, 0.156%, 0.336% |
| sigma_xs | 4.016% | 2.345% |
| sigma_x (root mean square at 2 to 5 positions) | 0.372% | 0.204% |
| m | 10.81 | 11.50 |
| scan spread (Monte Carlo) | 3.467% | 1.981% |
| exact scan prediction | 3.649% | 2.106% |
| shared-device form of Eq. 2.3 | 3.663% | 2.150% |
| Eq. 2.3 as written | 4.033% (+10.5% against the exact prediction) | 2.354% (+11.8%) |
| scan spread against the exact prediction (gate, 15%) | -5.0%, pass | -5.9%, pass |
| scan spread against the shared-device form (gate, 15%) | -5.3%, pass | -7.8%, pass |

Eq. 2.3 as written reads high by 10.5% and 11.8%, because it assumes that the default and the inhomogeneous mode of a stage share no devices, while in a standard cell they share all of them. Its shared-device form is within 1% (ss_0p50) and 2% (tt_0p70) of the exact prediction. With 50 samples the scan spread has a standard error of about 4%, so both gates pass with about one standard error to spare.

## Device gains

A device's gain is its sensitivity in the loaded stage over its mean sensitivity 2 to 5 positions after it.

| device | gate | ss_0p50 | tt_0p70 |
|---|---|---|---|
| M2, nMOS | B | 11.2 | 11.6 |
| M5, pMOS | B | 12.0 | 13.5 |
| M3, pMOS | A2 | 5.5 | 8.2 |
| M4, pMOS | A1 | 5.5 | 8.2 |
| M0, M1, nMOS | A2, A1 | off in the default state | off in the default state |

The reconfigurable ring-oscillator paper gives post-layout gains of 18 to 24 for its nMOS and 14 to 19 for its pMOS pass gates. The devices of B, which carry both edges of the loaded stage, reach 11 to 13.5 here. The pMOS devices of A1 and A2 are in parallel in the default state and share the rising edge, so each carries less of it.

## Step of the ring runs

Every ring run takes a largest step of a hundredth of its own period. A separate run of the pair part of the same cell at ss_0p50 with three hundred steps per period (a copy of the project, three workers) moved every gated figure by less than 1%: sigma_df by +0.3%, its exact prediction by -0.4%, the pair part from 0.744 to 0.741 and Eq. 3.5 on the pair part from 10.63 to 10.73 mV. The scan part was not run at the finer step.
