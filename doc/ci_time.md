# CI time

CI must end within 60 minutes on a machine with 2 cores. The times below are from `.ci/run` on a fresh clone of commit 229d98a with an empty HOME, pinned to two cores (`taskset -c 0,1`), on a machine where other simulations ran on the other six cores. It printed `300 passed, 0 failed` and ended after 57.2 minutes. That is past the 55 minutes at which a change must bring its own economy, so the two economies at the end of this page followed before the release.

| Step | Minutes | Notes |
|---|---|---|
| install, tests (`make test`) and views | 4.6 | benches.test runs 84 ngspice runs on stand-in cells |
| signoff diff_ring | 0.0 | nothing drawn yet |
| signoff ring_timebase: lock, DRC, LVS, PEX of 10 cells | 0.6 | |
| signoff ring_timebase: spec | 51.3 | table below |
| signoff ring_timebase: faults stage_open and source_shrunk | 0.7 | |
| total | 57.2 | |

signoff runs the benches two at a time, one core each, so the spec step takes about half the summed time of its runs. A run of the extracted block takes 1.1 to 1.4 s of one core per simulated nanosecond at the project's 5 ps step, with the KLU solver, operating points included. The core seconds below are the time from each run's deck to its log in the run folders of that sign-off run.

| Bench | Runs | Simulated time | Core seconds |
|---|---|---|---|
| tune (27 points and reach_high_ss) | 28 | about 2360 ns | 3081 |
| tot (tt, ss, ff) | 3 | about 520 ns each: a trim, a 32.4 ns long gate, 27 sweep gates, four check gates | 1726 |
| freq (40 mismatch samples) | 40 | 368 ns | 522 |
| hold (ss and ff at 80 C) | 2 | 200 us parked at a 20 ns step limit, 10 ns around the gate at 5 ps or less | 203 |
| power | 1 | 127 ns | 161 |
| tempco | 1 | 7 levels of 17.2 ns, 120 ns | 152 |
| supply | 1 | 5 levels of 17.2 ns, 86 ns | 107 |
| tspc, tspc_hold (bit 0 alone) | 5 | | 83 |
| spec step | | | 6035, or 50.3 minutes on 2 cores |

The tot bench took 1726 core seconds against the 1650 to 1850 that the budget of commit e8a6fae left it. Its sweep gates are one transient each from the operating point, because a gate after a short park starts from other edges (design review B3), so the plan's several gates to a transient were not used.

## Economies after commit 229d98a

| Economy | Saves | Cost |
|---|---|---|
| The trim's level at 1.2 V opens its window 6 ns after GATE instead of 8 ns, and the level at 0.3 V at 3 ns instead of 8 ns (`benches/trim.inc`) | 7 ns of each of the 32 trims (tune, power, tot), about 290 core seconds | a settling error of at most 0.1 % at 1.2 V, against at least 40 % of margin in reach_high (`doc/reach.md`); the 0.3 V level is a bound in any case |
| The tot bench reads its codes 3.5 ns after GATE falls and watches them to 4.5 ns, instead of 4.5 and 6 ns, and its check gates are 7.5 ns apart instead of 9 ns | about 25 s of each tot run, about 75 core seconds | about 0.9 ns of margin over the latest stop and carry at ss (about 2.6 ns after GATE falls), where there were about 1.9 ns |
| The tot sweep's coarse gates start two periods before edge 4 instead of one and a half | costs one more gate, about 13 s of each tot run | none; at ss the change to code 4 lay only 20 ps inside the shorter range |

Together they were estimated to take about 330 core seconds, or 2.8 minutes, off the run above. `.ci/run` on a fresh clone of commit 6a5f806, with the economies, pinned to two cores in the same way, printed `300 passed, 0 failed` and ended after 52.7 minutes: tot took 1587 core seconds and tune 2779.

## Budget for the benches to come

About 7 minutes remain below 60, and 2.3 below 55. The jitter bench (1 run, a trim and 200 periods after 12 ns of settling, about 400 to 600 core seconds, 3.3 to 5 minutes on 2 cores) must therefore bring an economy of its own. One is at hand: the tune search windows opened at 10 ns instead of 12 ns save about 2.1 minutes, at the cost of a settling error of up to 0.15 % at ss and -20 C (`doc/reach.md`).
