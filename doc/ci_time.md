# CI time

CI must end within 60 minutes on a machine with 2 cores. The times below are from `.ci/run` on a fresh clone of commit e8a6fae with an empty HOME, pinned to two cores (`taskset -c 0,1`), on a machine where nothing else ran on those two cores. It printed `255 passed, 0 failed` and ended after 41.2 minutes.

| Step | Minutes | Notes |
|---|---|---|
| install, tests (`make test`) and views | 4.0 | benches.test runs 79 ngspice runs on stand-in cells |
| signoff diff_ring | 0.0 | nothing drawn yet |
| signoff ring_timebase: lock, DRC, LVS, PEX of 10 cells | 0.6 | |
| signoff ring_timebase: spec | 35.8 | table below |
| signoff ring_timebase: faults stage_open and source_shrunk | 0.8 | |
| total | 41.2 | |

signoff runs the benches two at a time, one core each, so the spec step takes about half the summed time of its runs. A run of the extracted block takes 1.1 to 1.4 s of one core per simulated nanosecond at the project's 5 ps step, with the KLU solver, operating points included. The core seconds below are the time from each run's deck to its log in the run folders of that sign-off run.

| Bench | Runs | Simulated time | Core seconds |
|---|---|---|---|
| tune (27 points and reach_high_ss) | 28 | about 2360 ns | 3009 |
| freq (40 mismatch samples) | 40 | 368 ns | 508 |
| power | 1 | 127 ns | 159 |
| tempco | 1 | 7 levels of 17.2 ns, 120 ns | 143 |
| supply | 1 | 5 levels of 17.2 ns, 86 ns | 98 |
| hold (ss and ff at 80 C) | 2 | 200 us parked at a 20 ns step limit, 10 ns around the gate at 5 ps or less | 167 |
| tspc, tspc_hold (bit 0 alone) | 5 | | 91 |
| spec step | | | 4175, or 34.8 minutes on 2 cores |

The tune levels are 13.2 ns at the two ends of the range and 17.2 ns in the search, and a point takes four to six levels. The row reach_high_ss, which the fault source_shrunk needs, runs the tune bench at ss, 1.08 V, 80 C a second time in the main run, about 1 minute of the 36.

## Budget for the benches to come

18.8 minutes remain, about 2250 core seconds, or about 1640 ns of the extracted block at 1.37 s per ns. The tempco, supply and hold benches took 3.4 minutes of the 21 that the budget of commit 13737b2 left, against the 4.4 it allowed them.

| Bench | Runs and simulated time | Core seconds | Minutes on 2 cores |
|---|---|---|---|
| jitter | 1 run, a trim (80 ns) and 200 periods after 12 ns of settling (212 ns), trnoise on each ring node | about 400 to 600 | 3.3 to 5 |
| tot | 3 runs, one for each corner | what is left, about 1650 to 1850 | 13.8 to 15.4 |

The tot bench has about 400 ns of each corner. Its trim takes 80 ns and its long gate with settling about 45 ns, which leaves about 275 ns for the gate checks and the stop-phase sweep. A bisection to well below 2 ps at two parities takes about 18 gates, so each gate must cost well under 15 ns: run several gates, each read and reset, in one transient instead of one gate to a transient, and let the gates settle once. If that does not fit, two economies in the tune bench are at hand: opening the windows at the ends of the range earlier (at 3 ns for 0.3 V, where the ring is stalled, and 6 ns for 1.2 V, where it settles to within 0.1 %) saves about 2.2 minutes, and opening the search windows at 10 ns instead of 12 ns saves about 2.1 minutes, at the cost of a settling error of up to 0.15 % at ss and -20 C (`doc/reach.md`).

The plan's budget put tune at 540 ns with two transients a point and a VCTRL staircase. Settling after each restart (design review B3) and the search made it about 2360 ns.
