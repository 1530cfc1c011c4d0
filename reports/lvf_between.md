# LVF sigma between grid points

A timer reads an `ocv_sigma_*` table bilinearly between its index points, as it reads a delay table. `make between` runs, at points that no grid run saw, the same nominal, zero-shift, device and pair jobs as at a grid point, computes the second-order sigma there, and compares it with the bilinear read of the written table. The bound is 5% of the computed sigma at every point. A pin that misses has the LVF of all its tables left out of the Liberty and stands on signoff/pending by name with its worst error. The rules that choose the points are in the README (LVF) and config/library.toml [lvf_between].

The check's jobs reproduce the grid. Run at the grid points 40 ps and 1.44 fF, 80 ps and 2.88 fF, 80 ps and 5.76 fF and 160 ps and 5.76 fF of INVx2_ASAP7_75t_R, and 80 ps and 160 ps at 2.88 fF of AOI21xp5_ASAP7_75t_SL B (A1 high, A2 low), they gave the written sigma of all four tables to the printed digit. That run was a one-off script on the tree before commit d4bb019 and is not part of the project.

## The CI sample at ss_0p50

Every pin of the four LVF cells misses at its fixed points, so CI writes no LVF. These are the figures of the between-point step of `make check` on the tree of commit d4bb019 (two workers pinned to two cores, while `make library` ran with six workers on the other six). It ran 216 point runs, the 18 fixed points of each of the 12 measured arcs, in 202 s of jobs. In the clean-clone `.ci/run` of commit 7a9d340 (the same pinning) the step took 258 s of `make check`'s 35 min 44 s, which is what the check adds. No flagged point ran, because no pin passed its fixed points. 32 of the 52 written sigma tables missed, and every miss reads high.

| cell | pin | worst delay sigma | worst transition sigma |
|---|---|---|---|
| AOI21xp5_ASAP7_75t_SL | A1 | +6.2% (cell_rise, 60 ps 2.16 fF, 1.554 against 1.463 ps) | +23.0% (rise_transition, 120 ps 1.08 fF, 0.792 against 0.644 ps) |
| AOI21xp5_ASAP7_75t_SL | A2 | +5.3% (cell_rise, 60 ps 2.16 fF, 1.566 against 1.487 ps) | +20.0% (rise_transition, 120 ps 1.08 fF, 0.912 against 0.760 ps) |
| AOI21xp5_ASAP7_75t_SL | B | +7.0% (cell_rise when !A1 * A2, 60 ps 2.16 fF, 1.570 against 1.467 ps) | +83.7% (rise_transition when !A1 * !A2, 1920 ps 17.28 fF, 5.661 against 3.082 ps) |
| INVx2_ASAP7_75t_R | A | +5.6% (cell_rise, 120 ps 4.32 fF, 2.737 against 2.591 ps) | +53.2% (rise_transition, 1920 ps 34.56 fF, 7.514 against 4.906 ps) |
| NAND2xp5_ASAP7_75t_L | A | +4.8% (cell_fall, 60 ps 2.16 fF, 2.885 against 2.754 ps) | +50.6% (rise_transition, 1920 ps 1.08 fF, 3.484 against 2.314 ps) |
| NAND2xp5_ASAP7_75t_L | B | +4.9% (cell_fall, 60 ps 2.16 fF, 2.906 against 2.769 ps) | +55.2% (rise_transition, 1920 ps 1.08 fF, 3.242 against 2.089 ps) |
| XNOR2xp5_ASAP7_75t_L | A | +3.5% (cell_fall when !B, 60 ps 2.16 fF, 3.000 against 2.897 ps) | +38.2% (rise_transition when !B, 1920 ps 2.16 fF, 4.082 against 2.954 ps) |
| XNOR2xp5_ASAP7_75t_L | B | +3.9% (cell_fall when !A, 60 ps 2.16 fF, 2.984 against 2.873 ps) | +31.8% (rise_transition when !A, 1920 ps 2.16 fF, 3.725 against 2.825 ps) |

Three points of AOI21xp5_ASAP7_75t_SL B's unconditional arc lie in cells whose corners take different slowest states, and were not judged (signoff/pending bench:lvf_between_envelope).

## Every point of every pin

`epoch-sentry between --sample --all-points` on commit 187340f takes every point of every pin in one pass. It ran 1,360 point runs in 1,068 s on two workers, about 0.8 s of wall time each, and judged 6,057 points. 46 of the 52 tables missed. The first run of the check, on the tree before commit d4bb019, gave the same figures.

| cell | table | points | over 5% | worst |
|---|---|---|---|---|
| INVx2_ASAP7_75t_R | cell_rise, cell_fall | 100 each | 20, 22 | +10.5%, +10.1% |
| INVx2_ASAP7_75t_R | rise_transition, fall_transition | 100 each | 44, 40 | +159.9%, +114.9% |
| NAND2xp5_ASAP7_75t_L | cell_rise, cell_fall | 244 each | 28, 17 | +12.0%, +8.7% |
| NAND2xp5_ASAP7_75t_L | rise_transition, fall_transition | 244 each | 148, 140 | +85.9%, +48.8% |
| AOI21xp5_ASAP7_75t_SL | cell_rise, cell_fall | 862, 833 | 61, 63 | +13.5%, +12.8% |
| AOI21xp5_ASAP7_75t_SL | rise_transition, fall_transition | 852, 862 | 434, 446 | +97.1%, +241.4% |
| XNOR2xp5_ASAP7_75t_L | cell_rise, cell_fall | 318 each | 12, 3 | +7.2%, +8.4% |
| XNOR2xp5_ASAP7_75t_L | rise_transition, fall_transition | 318 each | 148, 158 | +44.4%, +31.9% |

The delay sigma misses by up to 13.5%, mostly at slews below 60 ps and the lightest loads. The transition sigma misses at about half of its points. Its device slopes change sign and bend inside the table cells, so sigma has valleys that a bilinear read of the corners cannot follow. The sigma predicted from bilinear device slopes and curvatures missed 5% at 1,288 of the same points (computed from the first run's table by a one-off script), so the grid runs alone cannot place added points either.

## AOI21xp5_ASAP7_75t_SL B, A1 high and A2 low, fall_transition

The design review's case is the table cell from 80 to 160 ps at 2.88 fF, where the nMOS B slope changes sign. Both runs below are `epoch-sentry between --cells AOI21xp5_ASAP7_75t_SL --corners ss_0p50 --all-points` on the tree before commit d4bb019. The second added this entry to config/library.toml, which was not committed:

```toml
[[lvf_between.added]]
cell = "AOI21xp5_ASAP7_75t_SL"
corner = "ss_0p50"
pin = "B"
table = "fall_transition"
slew_ps = [100, 110, 120, 140]
load_ff = []
```

With the added slews the four LVF groups of that table, on the conditional arcs of B and on its unconditional arc, carry `index_1 ("5, 10, 20, 40, 80, 100, 110, 120, 140, 160, 320, 640, 1280, 2560")`, and every other table keeps the grid. At 2.88 fF the table then reads 0.778, 0.414, 0.279, 0.246, 0.269 and 0.348 ps at 80, 100, 110, 120, 140 and 160 ps. Before, 120 ps read 0.563 ps, halfway between 0.778 and 0.348 ps.

| point | read before | read after | computed | error before | error after |
|---|---|---|---|---|---|
| 120 ps, 2.16 fF | 0.514 ps | 0.323 ps | 0.256 ps | +100.6% | +26.2% |
| 130 ps, 3.24 fF | 0.686 ps | 0.460 ps | 0.265 ps | +159.2% | +73.9% |
| 150 ps, 3.24 fF | 0.540 ps | 0.456 ps | 0.265 ps | +103.7% | +72.0% |
| 120 ps, 4.32 fF | 1.347 ps | 1.167 ps | 1.033 ps | +30.5% | +13.0% |
| 150 ps, 4.32 fF | not checked | 0.897 ps | 0.517 ps | | +73.4% |

With four added slews, the cap, the parts of that cell still miss by up to +114% (90 ps and 2.16 fF, 0.417 ps read against 0.194 ps), because the valley also runs along the load axis between 2.16 and 4.32 fF. The same table misses by +214% at 520 ps and 12.96 fF, and 174 of its 378 points missed after the slews were added (162 of 328 before). No added point is committed, because no cap of four points per axis closes a table that misses across most of its cells (signoff/pending bench:lvf_between_refinement).

## Not run

The check has not run on `make library`'s LVF at any corner (signoff/pending bench:lvf_between_library). The mean shift and skewness at each point are in build/report/lvf_between.csv and are not bounded (bench:lvf_between_moments).
