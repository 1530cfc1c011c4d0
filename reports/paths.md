# Timed paths, mapping and SDF of the CI sample

These figures come from `epoch-sentry paths --sample` and `epoch-sentry map --sample` at commit a21b6ce, run in a worktree with two workers on two cores after `epoch-sentry run --sample`, `mc --sample` and `ring --sample` at the same commit. The paths and their loads are those of config/paths.toml.

## Paths

OpenSTA's arrival at the path end against ngspice's 50% to 50% delay of the same five-stage path built from the kit's netlists:

| corner | path | rising launch | falling launch |
|---|---|---|---|
| tt_0p70 | P1 | 126.01 / 125.62 ps, +0.31% | 128.23 / 126.53 ps, +1.34% |
| tt_0p70 | P2 | 143.84 / 142.62 ps, +0.86% | 138.93 / 133.05 ps, +4.42% |
| tt_0p70 | P3 | 125.36 / 119.83 ps, +4.62% | 126.57 / 122.58 ps, +3.25% |
| tt_0p70 | P4 | 127.91 / 122.88 ps, +4.10% | 111.48 / 103.04 ps, +8.19% |
| ss_0p50 | P1 | 297.37 / 298.86 ps, -0.50% | 307.89 / 301.67 ps, +2.06% |
| ss_0p50 | P2 | 323.54 / 323.74 ps, -0.06% | 322.91 / 305.66 ps, +5.64% |
| ss_0p50 | P3 | 730.84 / 694.87 ps, +5.18% | 729.53 / 695.28 ps, +4.93% |
| ss_0p50 | P4 | 304.73 / 294.03 ps, +3.64% | 279.24 / 255.78 ps, +9.17% |

The worst path is P4 at ss_0p50 with a falling launch, +9.17% against the 10% bound. Every stage's delay in OpenSTA agreed with the bench's lookup of its enabled arc within 0.0001 ps (bound 0.1 ps), and every load with the net and the next pin.

Driven alone by a ramp at OpenSTA's slew into OpenSTA's load, the 80 stages lie between -2.9% and +0.2% of OpenSTA's stage delays, so the tables hold. In the chain they lie between -5.9% and +36.9%. The large chain errors follow stages whose output slew in OpenSTA is not the enabled arc's. OpenSTA takes each stage's delay from the arc that the side inputs enable, but it carries a slew of an arc that they disable, and after an XNOR2 that slew is about twice the enabled one. The worst path shows it:

| stage | cell and pin | output edge | OpenSTA / ngspice delay | chain | alone | output slew, OpenSTA / enabled arc / ngspice |
|---|---|---|---|---|---|---|
| 1 | INVx2_ASAP7_75t_SL A | rise | 24.08 / 23.72 ps | +1.5% | -0.7% | 36.4 / 36.4 / 36.3 ps |
| 2 | OAI22xp5_ASAP7_75t_R B2 | fall | 63.79 / 60.49 ps | +5.4% | -0.1% | 93.1 / 88.2 / 86.8 ps |
| 3 | NAND2xp5_ASAP7_75t_L B | rise | 65.35 / 65.31 ps | +0.1% | -0.3% | 85.7 / 85.7 / 92.6 ps |
| 4 | XNOR2xp5_ASAP7_75t_L A | rise | 61.68 / 59.28 ps | +4.1% | -0.3% | 118.3 / 58.7 / 57.3 ps |
| 5 | INVx2_ASAP7_75t_R A | fall | 64.34 / 46.98 ps | +36.9% | -2.1% | 50.0 / 50.0 / 46.4 ps |

The report names 30 stages whose slew in OpenSTA differs from the enabled arc's by more than 1%. The four XNOR2 stages of the falling launches of P2 and P4 lead, at 1.95 to 2.05 times the enabled arc's slew, and the rest are pins of several states (AOI21xp5, OAI22xp5, MAJIxp5) at up to 1.28 times.

At ss_0p50 the first stage of P3, NAND2xp5_ASAP7_75t_R, drives 23.04 fF, the last load of its table. Its output slew is 721.5 ps falling in the rising launch and 776.3 ps rising in the falling launch, within 0.4% of ngspice, and inside the table's slew index, which ends at 2,560 ps.

## Mapping and SDF

Each of the three designs was mapped onto each of the six Liberty files, and all 18 netlists passed both proofs.

| design | R | L | SL |
|---|---|---|---|
| adder4 | 59 cells | 29 | 48 |
| parity8 | 43 at tt_0p70, 45 at ss_0p50 | 25 | 43 |
| ripple4 | 48 | 40 | 43 |

Every mapped netlist's SDF read back with every cell arc annotated (61 to 142 arcs a netlist), no warning or error after the Liberty reads, and no arc delay moved by more than 3.5e-6 ps. Mapping took 4 s and the read-back 3 s.

## Cost in CI

In `make check` on a clean clone of commit 037ee68, pinned to two cores with two workers and an empty HOME while the host's other six cores ran `make library`, the timed paths took 17 s and the mapping and SDF read-back 8 s, and the whole of `make check` took 26 min 25 s.
