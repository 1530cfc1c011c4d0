# Drift cases

The drift cases of tests/cases/drift were run with `make drift-case` at commit 9ef879a, with six workers on six cores. Each case patches a copy of the tree, runs the CI sample (`run`, `mc` and `ring --sample`) in build/drift/CASE, and compares it with the committed baseline, which holds 1,221 figures of the sample (`epoch-sentry baseline --sample` at df13795). A case passes when the diff finds drift and no figure of its still corners moves.

| case | change | run | diff | case |
|---|---|---|---|---|
| ss_0p50_at_0p45 | the ss_0p50 corner of the sample at 0.45 V | Monte Carlo gate missed one class | 722 moved, 12 lost, nothing at tt_0p70 | pass |
| reltol_1e-4 | nominal rule reltol 3e-5 to 1e-4 | passed | no drift, closest figure at 0.40 of its bound | miss |
| reltol_2e-4 | reltol 3e-5 to 2e-4 | passed | no drift, closest figure at 0.90 of its bound | miss |
| reltol_3e-4 | reltol 3e-5 to 3e-4 | refused by the physical check | exit 2, no Liberty to read | miss |
| reltol_1e-3 | reltol 3e-5 to 1e-3 (ngspice's default) | refused by the physical check | exit 2, no Liberty to read | miss |

## The corner at 0.45 V

Every one of the 38 timing arcs at ss_0p50 moved, and no figure at tt_0p70 did. The moved figures by kind, with the range of their change:

| figure | moved | change |
|---|---|---|
| cell_rise, cell_fall | 114 each | +8.3% to +35.3% |
| rise_transition, fall_transition | 114 each | +3.2% to +34.4% |
| ocv_std_dev_cell_rise, ocv_std_dev_cell_fall | 39 each | +8.8% to +74.9% |
| ocv_std_dev_rise_transition, ocv_std_dev_fall_transition | 39 and 27 | -28.4% to +224.6% |
| mc_std_dev_* (the Monte Carlo gate's sigma) | 88 | -58.0% to +122.4% |
| rise_capacitance, fall_capacitance | 15 each | -2.7% to -1.3% |
| ring gate (AOI21xp5_ASAP7_75t_SL) | 4 | frequency -13.2%, sigma_df +3.3%, its prediction +3.5%, pair part +4.3% |

The largest change is INVx2_ASAP7_75t_R A to Y ocv_std_dev_fall_transition at 2,560 ps and 92.16 fF, 16.97 ps to 55.07 ps. The recovered threshold sigma of the ring gate stayed within 2%. The 12 lost figures are the ocv_std_dev_fall_transition of AOI21xp5_ASAP7_75t_SL B at its three points on four arcs, because at 0.45 V that class missed the Monte Carlo gate (37.0% against 15%) and its LVF tables were left out.

## The looser reltol

No reltol that the bench accepts moved a figure past its bound. At 1e-4 the closest figure was AOI21xp5_ASAP7_75t_SL B to Y when !A1 * A2 fall_transition at 2,560 ps and 23.04 fF, 926.86 ps to 930.57 ps (+0.40%). At 2e-4 it was the Monte Carlo sigma of AOI21xp5_ASAP7_75t_SL B rise_transition at 1,920 ps and 0.36 fF, 36.46 ps to 37.11 ps (+1.80%, 0.90 of the 2% bound). At 3e-4 and 1e-3 the physical check refused the run. Delays and slews fell with load at the 2,560 ps slew, and the finer fixed-step run disagreed with them by more than 0.5% (at 3e-4, MAJIxp5_ASAP7_75t_SL C fall_transition 577.57 ps against 573.76 ps; at 1e-3, ten places on AOI21xp5_ASAP7_75t_SL). A refused run writes no Liberty, so the diff had nothing to compare and exited with 2.

The four reltol cases therefore miss their stated expectation, which was drift found, and `make drift-case` fails on them. They stay as listed misses. The case does not name any moved arcs for a looser reltol, because the bench's own accuracy checks reject any reltol loose enough to move a figure by 1% or 0.5 ps, at least at the steps run here.
