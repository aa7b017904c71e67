# CI time

CI must end within 60 minutes. Its budget is held on 4 cores (`taskset -c 0-3`), where a run must stay within 50 minutes, so that a busier or smaller machine still ends in time. Until commit 9a052ce the budget was held on 2 cores, and the section "Runs on 2 cores" keeps those runs.

## Run on 4 cores

`.ci/run` on a fresh clone of commit bbe1634, with an empty HOME and pinned to cores 0 to 3 while nothing else ran on the machine, printed `4 cores, 25.8 minutes` and `410 passed, 0 failed`. ring_timebase ended SIGNOFF OPEN with only its pending jitter row open, and diff_ring SIGNOFF OPEN as pending. The steps are timed by the files each one wrote in the clone's `build/`.

| Step | Minutes | Notes |
|---|---|---|
| install, and the netlists that the tests read | 0.1 | |
| device fit (`make fit`) | 0.9 | 15 sweep decks on the job pool, then the fits of the five corners |
| model comparison (`make compare`) | 0.1 | 36 plain rings and four step checks on the job pool |
| tests (`make test`) | 4.3 | one core; benches.test runs 85 ngspice runs on stand-in cells |
| views | 0.1 | |
| signoff diff_ring | 0.0 | nothing drawn yet |
| signoff ring_timebase: lock, DRC, LVS, PEX of 10 cells | 0.3 | |
| signoff ring_timebase: spec | 19.8 | table below |
| signoff ring_timebase: faults stage_open, source_shrunk and drop_ln2 | 0.5 | |
| total | 25.8 | |

The plan gave the model comparison and the fault drop_ln2 1.3 minutes on 4 cores. They took about 0.2 minutes: 7 s for the comparison, a few seconds for its tests (two ngspice runs of one plain ring among them), and a few seconds for the fault, which runs `tests/delay.test` in a patched copy of the project.

signoff runs one bench per core. The core seconds below are the time from each run's deck to its last file in the run folders of that sign-off run.

| Bench | Runs | Core seconds |
|---|---|---|
| tune (27 points and reach_high_ss) | 28 | 1868 |
| tot (tt, ss, ff) | 3 | 1746 |
| freq (40 mismatch samples) | 40 | 330 |
| hold (ss and ff at 80 C) | 2 | 223 |
| tempco | 1 | 165 |
| power | 1 | 126 |
| supply | 1 | 120 |
| tspc, tspc_hold | 5 | 81 |
| spec step | | 4659, or 19.4 minutes on 4 cores |

## Runs on 2 cores

The times below are from `.ci/run` on a fresh clone of commit 37c59bf with an empty HOME, pinned to two cores (`taskset -c 0,1`), on a machine where other simulations ran on the other six cores. It printed `344 passed, 0 failed` and ended after 45.0 minutes. The steps are timed by the files each one wrote in the clone's `build/`.

| Step | Minutes | Notes |
|---|---|---|
| install and tests (`make test`) | 4.6 | benches.test runs 85 ngspice runs on stand-in cells, fit.test one sweep deck |
| device fit (`make fit`) | 1.2 | 15 sweep decks on the job pool, then the fits of the five corners, 8 to 10 s each |
| views | 0.1 | |
| signoff diff_ring | 0.0 | nothing drawn yet |
| signoff ring_timebase: lock, DRC, LVS, PEX of 10 cells | 0.2 | |
| signoff ring_timebase: spec | 38.4 | table below |
| signoff ring_timebase: faults stage_open and source_shrunk | 0.5 | |
| total | 45.0 | |

signoff runs the benches two at a time, one core each, so the spec step takes about half the summed time of its runs. A run of the extracted block takes 1.1 to 1.4 s of one core per simulated nanosecond at a 5 ps step, with the KLU solver, operating points included, and about 40 % less at 10 ps (section "Step of the frequency testbenches" below). The core seconds below are the time from each run's deck to its log in the run folders of that sign-off run, beside those of earlier runs: tune and tot from the run on commit 6a5f806, the rest from the run on commit 229d98a.

| Bench | Runs | Simulated time | Core seconds | Earlier run |
|---|---|---|---|---|
| tune (27 points and reach_high_ss) | 28 | about 2360 ns, the level at 1.2 V at 5 ps and the rest at 10 ps | 1942 | 2779 |
| tot (tt, ss, ff) | 3 | about 520 ns each: a trim, a 32.4 ns long gate, 27 sweep gates, four check gates, all at 5 ps | 1650 | 1587 |
| freq (40 mismatch samples) | 40 | 368 ns at 10 ps | 297 | 522 |
| hold (ss and ff at 80 C) | 2 | 200 us parked at a 20 ns step limit, 10 ns around the gate at 5 ps or less | 215 | 203 |
| power | 1 | 127 ns, the trim search at 10 ps | 131 | 161 |
| tempco | 1 | 7 levels of 17.2 ns, 120 ns | 158 | 152 |
| supply | 1 | 5 levels of 17.2 ns, 86 ns | 113 | 107 |
| tspc, tspc_hold (bit 0 alone) | 5 | | 82 | 83 |
| spec step | | | 4588, or 38.2 minutes on 2 cores | |

The tot bench's sweep gates are one transient each from the operating point, because a gate after a short park starts from other edges (design review B3), so the plan's several gates to a transient were not used.

A second run of `.ci/run` on commit b8f61e4, which changes only this page, pinned the same way while nothing else ran on the machine, printed `344 passed, 0 failed` after 50.5 minutes. Every bench ran 7 to 20 % slower there (spec 43.7 minutes, tune 2072 and tot 1987 core seconds, fit 1.3 minutes), so the figures of this page vary by about that much from run to run.

The run on commit 229d98a, before the economies below, took 57.2 minutes (tests and views 4.6, spec 51.3 with tune at 3081 and tot at 1726 core seconds, faults 0.7), and the run on commit 6a5f806, with them, 52.7 minutes.

## Economies after commit 229d98a

| Economy | Saves | Cost |
|---|---|---|
| The trim's level at 1.2 V opens its window 6 ns after GATE instead of 8 ns, and the level at 0.3 V at 3 ns instead of 8 ns (`benches/trim.inc`) | 7 ns of each of the 32 trims (tune, power, tot), about 290 core seconds | a settling error of at most 0.1 % at 1.2 V, against at least 40 % of margin in reach_high (`doc/reach.md`); the 0.3 V level is a bound in any case |
| The tot bench reads its codes 3.5 ns after GATE falls and watches them to 4.5 ns, instead of 4.5 and 6 ns, and its check gates are 7.5 ns apart instead of 9 ns | about 25 s of each tot run, about 75 core seconds | about 0.9 ns of margin over the latest stop and carry at ss (about 2.6 ns after GATE falls), where there were about 1.9 ns |
| The tot sweep's coarse gates start two periods before edge 4 instead of one and a half | costs one more gate, about 13 s of each tot run | none; at ss the change to code 4 lay only 20 ps inside the shorter range |

Together they were estimated to take about 330 core seconds, or 2.8 minutes, off the run on commit 229d98a. `.ci/run` on a fresh clone of commit 6a5f806, with the economies, pinned to two cores in the same way, printed `300 passed, 0 failed` and ended after 52.7 minutes: tot took 1587 core seconds and tune 2779.

## Step of the frequency testbenches

A frequency testbench runs at the largest maximum step at which halving it moves its figure by less than 0.1 % at the slowest and the fastest point that it runs. From commit a0ef944 the tune and power testbenches run the trim's level at 0.3 V and its search at 10 ps, and the freq testbench runs at 10 ps. The trim's level at 1.2 V, the power testbench's run over 32 periods, the tempco and supply testbenches and the whole tot testbench, its trim included, keep 5 ps.

| Testbench | Step of | Where it is set |
|---|---|---|
| tune, power | trim levels at 0.3 V and the search, 10 ps | `set trim_step` in the deck, read by `benches/trim.inc` |
| tune, power, tot | trim level at 1.2 V, 5 ps | `high_step` in `benches/trim.inc` |
| tot | trim levels at 0.3 V and the search, 5 ps | `benches/trim.inc`, where the deck sets no `trim_step` |
| freq | the one transient, 10 ps | `benches/freq.sp` |

### Comparison

The comparison was made on the extracted block. Each pair of figures comes from one run folder of `signoff sim` in a clone at commit bd0e0f0, all at 5 ps, and from a copy of its `run.sp` and `cells.spice` with only the step changed, run under `ngspice -b` in `/tmp/h_step/scratch`. At ff, 1.2 V, 80 C the run folder came from commit c8da7ec at 10 ps, and the copy ran the trim at 5 ps. The copies were scratch runs outside the project, with the kit's `.spiceinit`, one thread and ten printed digits. The freq comparison ran all 40 samples through `signoff sim` twice, the second time in a copy of the tree (`/tmp/h_step/trees/4`) whose `freq.sp` had the 10 ps step of commit c8da7ec.

A search level's VCTRL depends on the levels before it, so the two steps search along slightly different paths. The search is compared at its first level, which is at the record's 0.610 V at both steps, and near 1 GHz by reading the 5 ps frequency at the 10 ps trim's VCTRL on the line through the two nearest 5 ps levels.

| Testbench and level | Point | Figure | 5 ps | 10 ps | Change | Decision |
|---|---|---|---|---|---|---|
| tune, level at 1.2 V | ff, 1.32 V, -20 C | f_high_ghz | 3.07833 | 3.07106 | -0.236 % | 5 ps |
| tune, first search level | ss, 1.08 V, -20 C | f (GHz) | 0.579323 | 0.579276 | -0.008 % | 10 ps |
| | ss, 1.08 V, 80 C | | 0.644990 | 0.644911 | -0.012 % | |
| | tt, 1.08 V, -20 C | | 0.889196 | 0.889026 | -0.019 % | |
| | tt, 1.2 V, 27 C | | 0.964067 | 0.963773 | -0.031 % | |
| | ff, 1.2 V, 80 C | | 1.24012 | 1.23954 | -0.047 % | |
| | ff, 1.32 V, -20 C | | 1.33734 | 1.33652 | -0.061 % | |
| tune, at the trimmed VCTRL | ss, 1.08 V, -20 C | f (GHz) | 0.999699 | 0.999554 | -0.015 % | 10 ps |
| | ff, 1.32 V, -20 C | | 1.000474 | 1.000108 | -0.037 % | |
| tune, level at 0.3 V | the six points above | crossings | 0 or 1 | the same | none | 10 ps |
| power, whole testbench | tt | idd_ua | 261.302 | 261.386 | +0.032 % | trim at 10 ps |
| power, run at one VCTRL | tt | idd_ua | 261.386 | 261.412 | +0.010 % | 5 ps |
| | | f_ghz | 1.000113 | 0.999794 | -0.032 % | |
| freq, slowest sample (27) | tt | f_ghz | 0.941540 | 0.941271 | -0.029 % | 10 ps |
| freq, fastest sample (16) | tt | f_ghz | 1.002149 | 1.001834 | -0.031 % | |
| freq, 40 samples | tt | sigma/mean | 0.0134514 | 0.0134455 | -0.044 % | |
| tempco, slowest level (80 C) | tt | f_80_ghz | 0.955100 | 0.954819 | -0.029 % | 5 ps |
| tempco, fastest level (20 C) | | f_20_ghz | 0.964216 | 0.963922 | -0.031 % | |
| tempco | | spread_pct | 0.945613 | 0.944513 | -0.116 % | |
| supply, slowest level (1.08 V) | tt | f_090_ghz | 0.905627 | 0.905423 | -0.022 % | 5 ps |
| supply, fastest level (1.26 V) | | f_105_ghz | 0.972850 | 0.972512 | -0.035 % | |
| supply | | change_pct | 6.97298 | 6.96116 | -0.170 % | |

At 1.2 V the ring runs at 3.08 GHz at ff, 1.32 V, -20 C, and 10 ps reads it 0.24 % slow, so that level keeps 5 ps. The search ends within 0.2 % of 1 GHz, and every search level read at 10 ps is within 0.061 % of 5 ps. f_trim_ghz as printed moved by at most 0.002 %, and the trimmed VCTRL by up to 0.13 mV. The level at 0.3 V gives a bound from its crossing count, which was the same at both steps.

The tempco and supply figures are differences of nearly equal frequencies. Each frequency moves by about 0.03 % at 10 ps, but not by the same amount at every level, so spread_pct and change_pct move by 0.12 and 0.17 %. Between 2.5 and 5 ps they move by 0.068 and 0.034 % (spread_pct 0.946253, change_pct 6.97533 at 2.5 ps, same scratch runs), so 5 ps is the largest step that holds for them.

The power run at 10 ps holds on the block, but the testbench's window tests (`power-crossing-after`, `power-stops-after-33-first-after` in `tests/benches.test`) place a crossing of the stand-in 0.5 ps after the window opens. At 10 ps the linear interpolation between time points places that crossing 0.9 ps early, outside the window, so the run keeps 5 ps.

The tot trim keeps 5 ps because of a failure in the tot testbench. With the 10 ps search at ss, 1.08 V, 80 C the trim landed at 0.776974 V instead of 0.776844 V, and the check transient then stopped at 29.41 ns, at the falling corner of the first check gate, with `Timestep too small ... trouble with node "vgate#branch"`. The same run folder with the trim at 5 ps finished and passed. The corners of the check gates fall wherever the measured edges put them, so a small change of the trimmed VCTRL can hit this failure at 5 ps too. tot passed at tt and ff with the 10 ps trim.

Note that each `signoff sim` extracts the block again, and the node names and their order in the extracted netlist differ from call to call, while every element value is the same. That alone moves a figure by up to about 0.02 % (f_high_ghz at ss, 1.08 V, -20 C read 1.41480 and 1.41510 GHz at 5 ps in two calls). Every pair above was therefore run on one `cells.spice`.

### Sign-off rows after the change

Every row passed in `signoff sim` runs of the clone at the points below, which include the thinnest of reach_trim at ss and ff and the fastest and slowest ring. reach_high must be at least 1 GHz, reach_low at most 1 GHz (given as a bound), and reach_trim within 0.995 to 1.005 GHz.

| tune point | Commit | reach_high (GHz) | reach_low (GHz) | reach_trim (GHz) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | a0ef944 | 2.0964 | 0.4 | 0.99997 |
| ss, 1.08 V, -20 C | a0ef944 | 1.4148 | 0.2 | 0.99955 |
| ff, 1.32 V, -20 C | a0ef944 | 3.0780 | 0.4 | 1.00011 |
| ss, 1.08 V, 80 C | c8da7ec | 1.3296 | 0.2 | 1.00086 |
| ff, 1.2 V, 80 C | c8da7ec | 2.3928 | 0.2 | 0.99916 |

| Row | Testbench and point | Commit | Figure | Limit |
|---|---|---|---|---|
| supply_current | power, tt | a0ef944 | 261.39 uA | at most 300 uA |
| mismatch_spread | freq, 40 samples at tt | b2ea268 | 0.0134454 | at most 0.03 |
| inl, dnl, first_edge | tot, ss, 1.08 V, 80 C | a0ef944 | 0.0074 LSB, 0.0087 LSB, 1.005 periods | at most 1 LSB, 0.5 LSB, 1.5 periods |
| stop_errors, tot_checks, tot_count | tot, ss, 1.08 V, 80 C | a0ef944 | 0, 0, 0 | 0 |

The tune and power testbenches of commit c8da7ec differ from those of a0ef944 only in how the step is set. freq.sp is the same at b2ea268 and a0ef944. The tot runs at tt and ff were made on c8da7ec, with the 10 ps trim that tot no longer uses, and passed every row.

### Saving

The core seconds below are single runs on cores 4 to 7 of the same machine. Times of `signoff sim` runs are from each run's deck to its log, and times of scratch runs are the user time that `/usr/bin/time` gave. Other simulations shared the machine, and a run's time depended on them by up to about a third, so the table gives two sets. The first set are the runs of the comparison, most of them made before other simulations used cores 4 and 5. In the second set the 5 ps and 10 ps runs of each point ran at the same time, from the same run folder, while other simulations shared cores 4 and 5.

| Run | Levels | 5 ps (s) | 10 ps (s) | Saved |
|---|---|---|---|---|
| tune, tt, 1.2 V, 27 C | 5 | 105 | 55 | 48 % |
| tune, tt, 1.08 V, -20 C | 5 | 98 | 55 | 44 % |
| tune, ss, 1.08 V, -20 C | 6 | 113 | 75 | 34 % |
| tune, ss, 1.08 V, 80 C | 5 | 88 | 60 | 32 % |
| tune, ff, 1.32 V, -20 C | 6 | 110 | 73 | 34 % |
| tune, ff, 1.2 V, 80 C | 5 | 112 | 65 | 42 % |
| power, tt, trim at 10 ps | | 155 | 120 | 23 % |
| freq, 40 samples | | 594 | 309 | 48 % |
| tune, tt, 1.2 V, 27 C, second set | 5 | 110 | 76 | 31 % |
| tune, ss, 1.08 V, -20 C, second set | 6 | 143 | 89 | 38 % |

The six tune runs of the first set took 626 core seconds at 5 ps and 383 at 10 ps, 39 % less, and the two pairs of the second set 35 % less. If every tune run of a sign-off saves 35 to 39 %, tune's 2779 core seconds on commit 6a5f806 fall by 970 to 1080. With freq's 522 falling by about 250 and power's 161 by about 35, a sign-off would take about 1250 to 1370 core seconds less, 10 to 11 minutes on 2 cores. That was an estimate from these runs. In the CI run on commit 37c59bf at the top of this page, tune took 1942 core seconds (837 less than on 6a5f806), freq 297 (225 less than on 229d98a) and power 131 (30 less), about 1090 core seconds or 9 minutes on 2 cores in all.

## Budget for the benches to come

The run on 4 cores on commit bbe1634 leaves 24 minutes below 50, and about 20 if a run is as much slower as the second 2-core run was than the first (about 15 %). The plan's lines still to come on 4 cores are the jitter bench on the extracted block (2 minutes), the sizing search at its worst case (1.5), the differential ring's rows, gated start and latch check on its schematic (2) and its fresh sizing (1.7), the threshold comparator (1.5), the fine stage (7.5) and the differential ring drawn (3), 19.2 minutes in all. They fit below 50 minutes, with about 5 minutes to spare, and less with the spread from run to run, so the fine stage must bring an economy of its own if its measured line exceeds its plan. One economy is at hand: the tune search windows opened at 10 ns instead of 12 ns saved about 2.1 minutes of 2 cores at 5 ps, which the 10 ps step scales to about 1.4 minutes on 2 cores, or 0.7 on 4 (an estimate, not run), at the cost of a settling error of up to 0.15 % at ss and -20 C (`doc/reach.md`).
