# Late value where the unconditional arc changes state

AOI21xp5_ASAP7_75t_SL pin B has three side states, and its unconditional arc takes at each grid point the nominal value and the LVF moments of the state whose nominal table is slowest there. On cell_fall at ss_0p50 and 0.36 fF that is A1=1, A2=0 at 160 ps and A1=0, A2=0 at 320 ps, so a reader interpolating at 240 ps mixes two states. This report records one run of the study behind `make state-choice` at commit 3bd9c0c on 2026-12-20, with one worker on an eight-core host, through the function that the command calls (the command itself could not take the lock on build/, which another run held). It ran a Monte Carlo of each state at 240 ps and 0.36 fF with 200 whitened samples (seed 1207) under the shifted rule.

| state | T0 (ps) | Monte Carlo mean shift (ps) | Monte Carlo sigma (ps) | late value, Monte Carlo (ps) | late value of the state's own arc (ps) |
|---|---|---|---|---|---|
| A1=1, A2=0 | 27.982 | 0.013 | 8.248 | 52.739 | 52.222 |
| A1=0, A2=0 | 27.886 | 0.056 | 7.905 | 51.656 | 51.202 |

The late value is T0 + mean shift + 3 sigma. The unconditional arc writes 51.826 ps there, 0.913 ps (0.11 of its sigma) under the latest state's Monte Carlo late value. Of that, 0.517 ps lies between the latest state's own arc and its Monte Carlo, and 0.396 ps comes from interpolating between grid points whose slowest states differ. The two states' nominal delays differ by 0.1 ps at this point, and their sigmas by 4%.

The study has no bound. It covers one table of one pin at one corner.
