# CI time

CI must end within 60 minutes on a machine with 2 cores. The times below are from `.ci/run` on a fresh clone of commit 13737b2 with an empty HOME, pinned to two cores (`taskset -c 0,1`), on a machine where nothing else ran on those two cores. It printed `177 passed, 0 failed` and ended after 38.7 minutes.

| Step | Minutes | Notes |
|---|---|---|
| install (apt, already installed) | 0.1 | |
| tests (`make test`) | 3.6 | benches.test 3.2 of them, 58 ngspice runs on stand-in cells |
| views | 0.1 | built by the tests already |
| signoff diff_ring | 0.0 | nothing drawn yet |
| signoff ring_timebase: lock, DRC, LVS, PEX of 10 cells | 0.2 | |
| signoff ring_timebase: spec | 34.4 | table below |
| signoff ring_timebase: faults stage_open and source_shrunk | 0.7 | |
| total | 38.7 | |

signoff runs the benches two at a time, one core each, so the spec step takes half the summed time of its runs. A run of the extracted block takes 1.3 to 1.4 s of one core per simulated nanosecond at the project's 5 ps step, with the KLU solver, operating points included.

| Bench | Runs | Simulated ns | Core seconds | Core seconds per ns |
|---|---|---|---|---|
| tune (27 points and reach_high_ss) | 28 runs, 150 levels | 2356 | 3234 | 1.37 |
| freq (40 mismatch samples) | 40 | 368 | 518 | 1.41 |
| power | 1, 5 levels and the current run | 127 | 162 | 1.28 |
| tspc, tspc_hold (bit 0 alone) | 5 | | 90 | |
| spec step | | | 4004, or 33.4 minutes on 2 cores | |

The tune levels are 13.2 ns at the two ends of the range and 17.2 ns in the search. A point takes four to six levels, 5.4 on average. The row reach_high_ss, which the fault source_shrunk needs, runs the tune bench at ss, 1.08 V, 80 C a second time in the main run, about 1 minute of the 34.

## Budget for the benches to come

21 minutes remain, 2560 core seconds, or about 1860 ns of the extracted block. The estimates below take 1.37 s per ns, each level with the tune bench's 12 ns of settling and a 5 ns window, and any trim with the tune bench's search (about 5 levels, 80 ns).

| Bench | Runs and simulated time | Core seconds | Minutes on 2 cores |
|---|---|---|---|
| tempco | 1 run, 7 temperatures of 17.2 ns, 120 ns | 165 | 1.4 |
| supply | 1 run, 5 supplies of 17.2 ns, 86 ns | 120 | 1.0 |
| hold | 2 runs, 200 us parked at a coarse step and a gate of a few periods at 5 ps | about 240, not measured | 2.0 |
| jitter | 1 run, a trim (80 ns) and 200 periods after 12 ns of settling (212 ns), trnoise on each ring node | about 400 to 600 | 3.3 to 5 |
| tot | 3 runs, one for each corner | what is left, about 1430 | 12 |

The tot bench has about 350 ns of each corner. Its trim takes 80 ns and its long gate with settling about 45 ns, which leaves about 225 ns for the gate checks and the stop-phase sweep. A bisection to well below 2 ps at two parities takes about 18 gates, so each gate must cost well under 15 ns: run several gates, each read and reset, in one transient instead of one gate to a transient, and let the gates settle once. If that does not fit, two economies in the tune bench are at hand: opening the windows at the ends of the range earlier (at 3 ns for 0.3 V, where the ring is stalled, and 6 ns for 1.2 V, where it settles to within 0.1 %) saves about 2.2 minutes, and opening the search windows at 10 ns instead of 12 ns saves about 2.1 minutes, at the cost of a settling error of up to 0.15 % at ss and -20 C (`doc/reach.md`).

The plan's budget put tune at 540 ns with two transients a point and a VCTRL staircase. Settling after each restart (design review B3) and the search made it 2356 ns.
