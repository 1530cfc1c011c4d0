# Phase 1 library: all 18 cells at the six corners with NLDM, LVF and the Monte Carlo gate

`make library` characterises the six kinds in R, L and SL at the six corners with LVF, holds the LVF against the Monte Carlo gate one corner at a time, and signs off signoff/phase1.toml. This report records one whole run. It was started with six workers pinned to six cores at commit 7940cd4, where every arc deck first set a nodeset on the output, and stopped during ss_0p63 by the end of a session. It was started again at commit 27a62a2, whose decks are the same, and resumed from the finished jobs: every job of tt_0p70 and most of ss_0p63 were reused. The other two cores ran clean-clone CI runs for most of the time. The between-point check of the LVF, which leaves out the LVF of the CI sample's pins at ss_0p50, came after this run and did not run on it (signoff/pending bench:lvf_between_library).

## Runs

The wall times are those of each step, with six workers. Characterisation runs the nominal jobs, the LVF jobs of every device and pair with their retry repairs, and the physical check, then writes the corner's Liberty. The Monte Carlo gate reuses them and runs 200 samples at two points per checked arc.

| corner | characterisation jobs | characterisation | Monte Carlo jobs | Monte Carlo gate | classes left out |
|---|---|---|---|---|---|
| tt_0p70 | 969 | 1,760 s | 255 | 647 s | none |
| ss_0p63 | 924 | 507 s after the restart (the part before the stop was not timed) | 255 | 776 s | none |
| ff_0p77 | 932 | 2,039 s | 258 | 962 s | none |
| tt_0p50 | 945 | 2,214 s | 252 | 721 s of jobs | 3 |
| ss_0p50 | 951 | 2,084 s | 255 | 757 s | none |
| ff_0p50 | 954 | 2,343 s | 252 | 663 s of jobs | 3 |

The run took about 4.9 hours of wall time on the six cores, with 270 retry repairs of device runs whose steps differed from their zero-shift run (69 before the stop and 201 after it). The Monte Carlo gates of tt_0p50 and ff_0p50 failed on their misses, so their step times were not printed, and the table gives the time of their Monte Carlo jobs. The slews of this run were taken from the first crossing of the start level. build/report/physical.csv is rewritten by the characterisation of each corner, so the run left only the physical check of ff_0p50, which found no fall. The same nominal decks, run again without LVF at commit 78bc030 for all 18 cells at the six corners, confirm three falls with load, all on XNOR2xp5 B to Y (A high) fall_transition at 5 ps from 0.36 to 0.72 fF: R at ss_0p63 (36.48 to 26.82 ps), R at ss_0p50 (59.48 to 41.96 ps) and L at ss_0p50 (39.15 to 28.88 ps). At those points the falling B dips the output below 90% and back before its edge. The slew is now taken on the output's final transition (README, Measurements), and the same run at commit 103a17b finds no fall in the 2,160 nominal tables and writes 19.94, 30.92 and 21.58 ps at the three points. Of the other 169,173 nominal values, 44 moved by more than 0.01% and none by more than 0.13%, all in the nine jobs whose calibration span rounded to another stop time. The Liberty of this run therefore holds the first-crossing slew at those three points. `signoff run signoff/phase1.toml` took about 3 minutes. The drift report that ends the run compared the 1,384 figures of the CI sample's cells that the baseline holds (none moved) and named the other 19,139 figures as new, because the baseline holds the CI sample only.

## Signoff of signoff/phase1.toml

SIGNOFF PASS. Every check ran: lock 2 of 2, liberty 348 of 348 items, logic 108 of 108, arcs 5,760 of 5,760 and reference 3 of 3. The kit median error of delays and slews against the kit's NLDM tables is 2.27% at tt_0p70, 3.06% at ss_0p63 and 1.81% at ff_0p77, against the specification's 25% for plain netlists. The three 0.50 V corners have no kit tables, so signoff did not compare them. signoff does not simulate the `ocv_*` groups.

The worst arc error that signoff printed in each corner and flavour, on the grid and between grid points, taken to the nearer end of signoff's ngspice range (scripts/signoff_summary.py on build/signoff/phase1/report.json). The bound is 5% or 2 ps, whichever is larger.

| corner | flavour | worst on the grid | worst between points |
|---|---|---|---|
| tt_0p70 | R | -1.38 ps (-5.5%), 0.69 of the bound, MAJIxp5 | -2.10 ps (-3.1%), 0.62, AOI21xp5 |
| tt_0p70 | L | -0.64 ps (-0.8%), 0.17, MAJIxp5 | -5.56 ps (-2.8%), 0.56, INVx2 |
| tt_0p70 | SL | -1.70 ps (-1.1%), 0.21, OAI22xp5 | -2.04 ps (-3.3%), 0.66, MAJIxp5 |
| ss_0p63 | R | -4.14 ps (-1.4%), 0.28, OAI22xp5 | -1.28 ps (-3.8%), 0.64, MAJIxp5 |
| ss_0p63 | L | -3.33 ps (-1.1%), 0.21, OAI22xp5 | -4.53 ps (-2.7%), 0.54, OAI22xp5 |
| ss_0p63 | SL | +0.61 ps (+1.6%), 0.30, MAJIxp5 | -1.86 ps (-4.9%), 0.93, OAI22xp5 |
| ff_0p77 | R | -1.14 ps (-1.2%), 0.23, OAI22xp5 | -2.65 ps (-3.1%), 0.62, NAND2xp5 |
| ff_0p77 | L | -0.66 ps (-0.9%), 0.18, AOI21xp5 | -3.48 ps (-2.6%), 0.51, AOI21xp5 |
| ff_0p77 | SL | +0.44 ps (+1.7%), 0.22, NAND2xp5 | -2.66 ps (-3.6%), 0.73, OAI22xp5 |
| tt_0p50 | R | -1.30 ps (-2.9%), 0.59, MAJIxp5 | -2.02 ps (-3.2%), 0.63, AOI21xp5 |
| tt_0p50 | L | -3.48 ps (-1.4%), 0.28, OAI22xp5 | -4.45 ps (-3.5%), 0.71, MAJIxp5 |
| tt_0p50 | SL | -2.23 ps (-1.2%), 0.23, OAI22xp5 | -1.66 ps (-2.7%), 0.53, INVx2 |
| ss_0p50 | R | -1.39 ps (-2.3%), 0.47, MAJIxp5 | -14.87 ps (-3.5%), 0.70, INVx2 |
| ss_0p50 | L | -2.30 ps (-1.3%), 0.26, XNOR2xp5 | -19.84 ps (-2.9%), 0.58, OAI22xp5 |
| ss_0p50 | SL | +0.65 ps (+21.3%), 0.32, OAI22xp5 | -1.87 ps (-5.3%), 0.94, XNOR2xp5 |
| ff_0p50 | R | -0.76 ps (-1.9%), 0.38, OAI22xp5 | -3.92 ps (-3.1%), 0.62, OAI22xp5 |
| ff_0p50 | L | +2.15 ps (+3.9%), 0.78, MAJIxp5 | -2.13 ps (-3.6%), 0.72, INVx2 |
| ff_0p50 | SL | -0.43 ps (-1.1%), 0.21, OAI22xp5 | -1.30 ps (-2.4%), 0.48, NAND2xp5 |

The closest item to its bound is XNOR2xp5_ASAP7_75t_SL B to Y (A low) cell_fall at ss_0p50 between grid points, -1.87 ps against the 2 ps floor (0.94 of the bound), then OAI22xp5_ASAP7_75t_SL B2 to Y cell_fall at ss_0p63 (0.93). No grid gained points for the delay and slew tables, because no item missed. The +21.3% at ss_0p50 SL is 0.65 ps on a delay of 3 ps, inside the 2 ps floor.

## Monte Carlo gate

200 whitened samples per point, seed 1207, at an interior grid point (the middle slew at eight times the lightest load) and in the middle of the last slew interval at the lightest load. The figures are root mean squares over the checked points of every unconditional arc, every conditional arc of a pin and sense that has no unconditional arc, and the first conditional arc of each other pin and sense (15% on sigma, 0.2 of the Monte Carlo sigma on the mean shift). Per corner and flavour (scripts/mc_summary.py on build/mc):

| corner | flavour | classes | missed | worst sigma figure | worst mean-shift figure |
|---|---|---|---|---|---|
| tt_0p70 | R | 60 | 0 | 14.2% (OAI22xp5 A2 fall_transition) | 0.06 (NAND2xp5 A fall_transition) |
| tt_0p70 | L | 60 | 0 | 5.9% (MAJIxp5 B rise_transition) | 0.12 (XNOR2xp5 A rise_transition) |
| tt_0p70 | SL | 60 | 0 | 4.7% (AOI21xp5 B rise_transition) | 0.04 (OAI22xp5 A2 fall_transition) |
| ss_0p63 | R | 60 | 0 | 14.2% (NAND2xp5 A fall_transition) | 0.04 (XNOR2xp5 A fall_transition) |
| ss_0p63 | L | 60 | 0 | 3.9% (NAND2xp5 B rise_transition) | 0.13 (XNOR2xp5 A rise_transition) |
| ss_0p63 | SL | 60 | 0 | 3.7% (OAI22xp5 A2 fall_transition) | 0.02 (XNOR2xp5 A rise_transition) |
| ff_0p77 | R | 60 | 0 | 11.4% (AOI21xp5 A1 rise_transition) | 0.08 (XNOR2xp5 B rise_transition) |
| ff_0p77 | L | 60 | 0 | 13.1% (AOI21xp5 B fall_transition) | 0.12 (XNOR2xp5 B fall_transition) |
| ff_0p77 | SL | 60 | 0 | 3.8% (OAI22xp5 A2 fall_transition) | 0.04 (INVx2 A rise_transition) |
| tt_0p50 | R | 60 | 3 | 22.6% (XNOR2xp5 B fall_transition) | 0.06 (XNOR2xp5 B fall_transition) |
| tt_0p50 | L | 60 | 0 | 7.5% (MAJIxp5 C fall_transition) | 0.05 (XNOR2xp5 B rise_transition) |
| tt_0p50 | SL | 60 | 0 | 4.5% (OAI22xp5 A2 rise_transition) | 0.13 (XNOR2xp5 A rise_transition) |
| ss_0p50 | R | 60 | 0 | 5.0% (MAJIxp5 C rise_transition) | 0.02 (XNOR2xp5 B rise_transition) |
| ss_0p50 | L | 60 | 0 | 10.5% (OAI22xp5 A2 rise_transition) | 0.11 (XNOR2xp5 B rise_transition) |
| ss_0p50 | SL | 60 | 0 | 14.9% (INVx2 A fall_transition) | 0.05 (XNOR2xp5 A rise_transition) |
| ff_0p50 | R | 60 | 2 | 16.5% (INVx2 A fall_transition) | 0.06 (INVx2 A fall_transition) |
| ff_0p50 | L | 60 | 0 | 6.2% (AOI21xp5 B fall_transition) | 0.08 (XNOR2xp5 A rise_transition) |
| ff_0p50 | SL | 60 | 1 | 6.3% (OAI22xp5 A2 rise_transition) | 0.35 (XNOR2xp5 B rise_transition) |

1,074 of the 1,080 classes passed. The six that missed all miss in the middle of the last slew interval at the lightest load, where the table is read between its two largest slews, and each stands on signoff/pending by name with its figure:

| corner | class | figure | at the last-interval point |
|---|---|---|---|
| tt_0p50 | XNOR2xp5_ASAP7_75t_R A fall_transition | sigma 16.7% | +31.3% when B (960 ps, 0.36 fF) |
| tt_0p50 | XNOR2xp5_ASAP7_75t_R A rise_transition | sigma 21.0% | +42.0% when B |
| tt_0p50 | XNOR2xp5_ASAP7_75t_R B fall_transition | sigma 22.6% | +40.1% when !A |
| ff_0p50 | INVx2_ASAP7_75t_R A fall_transition | sigma 16.5% | +23.3% (960 ps, 1.44 fF) |
| ff_0p50 | XNOR2xp5_ASAP7_75t_R A rise_transition | sigma 15.5% | +30.7% when B |
| ff_0p50 | XNOR2xp5_ASAP7_75t_SL B rise_transition | mean shift 0.35 | written -0.015 ps, Monte Carlo +0.258 ps when A |

The gate of this run's code left out the tables of each missed class only. A timer reads such an arc as having no variation on that edge, so the gate now takes the LVF of the whole pin out, and the next run will write these pins without LVF. INVx2_ASAP7_75t_SL A fall_transition at ss_0p50, which missed with 15.01% in the earlier run of the former rules, passed with 14.9%.

The linear sigma alone misses 15% on many classes, mostly the fall_transition of R cells (signoff/pending bench:linear_sigma). These misses agree with what the between-point check found on the CI sample: the LVF tables read high between their grid points, most of all in the last slew interval. That check has not run on this library's LVF.

## Samples

samples/epoch_asap7_L_tt_0p70.lib and samples/epoch_asap7_L_ss_0p50.lib come from the CI sample (samples/README.md), not from this run.
