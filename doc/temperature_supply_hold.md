# Temperature, supply and hold

Rows 2 and 3 of the specification are the reason the time base has a temperature null and a flat supply response, and the project's row hold_code shows that a stored code survives a pixel's wait. Three testbenches hold them on the extracted block in every sign-off run.

| Row | Figure | Limit | Where it runs |
|---|---|---|---|
| temp_spread | `tempco.spread_pct` | at most 6 % | tt, the record's Vctrl, -20 to 80 C |
| supply_change | `supply.change_pct` | at most 15 % | tt, the record's Vctrl, 27 C, 1.08 to 1.32 V |
| hold_code | `hold.code_changes` | 0 | ss 1.08 V and ff 1.32 V, both at 80 C |
| hold_counted | `hold.code_after_gate` | at least 1 | with hold_code |

## tempco and supply testbenches

`benches/tempco.sp` and `benches/supply.sp` drive VCTRL with the record's Vctrl through 10 kOhm, as every bench of the block does, so a bias that drew DC current through the VCTRL pin would show here (design review, finding 14). Each level is one transient from its own operating point, and counts rising crossings of R0 through VDD/2 in the tune search's window, 12.2 to 17.2 ns after the start, at least three of them covering at least 3 ns of whole periods. The restart kicks VCTRL and VBP through the 10 kOhm drive, and the freq testbench's earlier window (3.2 to 9.2 ns) read 0.67 % low at -20 C and 0.22 % low at 1.08 V at tt, where the later one is within 0.04 % of the frequency from 25 to 40 ns (`doc/crossings.md`). With the earlier window the spread read 1.51 % and the change 7.84 % (`signoff sim signoff/ring_timebase.toml tempco --corner tt`, and supply, on the benches of commit 25f9031), against 0.80 % and 7.43 % with the later one (the same on commit 7e9f2c0).

The tempco testbench runs seven levels at -20, 0, 20, 27, 40, 60 and 80 C. ngspice's `reset` restores the deck's temperature, so each level sets its own with `option temp` after the reset. The figure is

spread_pct = 100 (f_max - f_min) / f(27 C)

over all seven levels. The supply testbench runs both supplies at 0.9, 0.95, 1, 1.05 and 1.1 times the corner's VDD, which at tt is 1.08 to 1.32 V in steps of 60 mV, with the bench's own drivers and loads on the same supply. Its figure is

change_pct = 100 (f_max - f_min) / f(1.2 V)

and it prints the end-to-end change (f(1.32 V) - f(1.08 V)) / f(1.2 V) beside it, whose sign shows the slope. Both print the frequency of every level that ran (`f_m20_ghz` to `f_80_ghz`, `f_090_ghz` to `f_110_ghz`). A level that gives no frequency, because the ring stalled or the transient stopped early, says so in the log, and then no spread or change is printed, so the row fails.

## hold testbench

`benches/hold.sp` resets the counter, leaves the ring parked for 100 us, raises GATE for 5.5 ns and parks the ring again for 100 us. The first window runs from 2 ns to GATE, and the second opens 4.5 ns after GATE falls, when the ring has stopped and the counter has rippled. The testbench prints:

| Figure | What it is |
|---|---|
| `code_changes` | changes of Q0 to Q4 through VDD/2 between neighbouring time points inside either window |
| `code_after_reset`, `code_after_gate` | the code at each window's first point |
| `bit_droop_v` | the worst distance of any Q from the rail it sat at when its window opened |
| `stored_changes`, `stored_droop_v` | the same for bit 0's stored node S, inside tspc_toggle |

The 5.5 ns gate leaves 4 at ss, 1.08 V, 80 C and 7 at ff, 1.32 V, 80 C, so bit 0 is held low at one corner and high at the other, and the second window holds ones and zeros at both. The row hold_counted fails a counter that never counts, which would otherwise pass hold_code.

ngspice keeps one step limit for a whole transient, so the testbench runs with a 20 ns limit and a pulse source whose corners fall every 5 ps from 0.1 ns before GATE rises to the second window. ngspice lands on every breakpoint, so no step of the gate, the ring's stop and the counter's ripple is longer than the project's 5 ps. The corners must not coincide: a pulse with a zero width puts two breakpoints on one time, and in scratch runs that version stored 2 instead of 4 at ss once and stopped on a time step too small another time.

Scratch runs compared three ways of stepping on the extracted block, with the parked windows cut to 200 ns (`build/scratch/hold.toml`, which CI does not run, with decks made from `benches/hold.sp` of commit b62c3f2 by setting `park` to 200 ns and changing only the step, `signoff sim build/scratch/hold.toml BENCH --corner ss` and `--corner ff`, the ff corner of that configuration at 1.32 V and 80 C):

| Stepping | Code after the gate, ss / ff | bit_droop_v, ss / ff (mV) | stored_droop_v, ss / ff (mV) | Run time at ss or ff |
|---|---|---|---|---|
| 5 ps throughout, the reference | 4 / 7 | 0.09 / 0.20 | 0.13 / 0.46 | 386 s at ff |
| 20 ns limit, breakpoints every 5 ps around the gate (the testbench) | 4 / 7 | 0.88 / 1.99 | 0.55 / 1.04 | 75 s at ss |
| 20 ns limit alone | 2 / 5 | 57 / 1.99 | 21 / 12.6 | 8 s at ss |

With the step limit alone, ngspice's truncation-error control takes long steps through the gate and the ring loses two counts at both corners, so the breakpoints are needed. With them, the code matches the reference. The droop figures of the testbench come out larger than the reference's because the 20 ns steps start early in the first window, and stay two orders of magnitude below a flip. Near the gate ngspice cuts the step after every breakpoint and grows it again, so the steps there average about 1.2 ps, which is why the 10 ns of gate and ripple cost most of the run. The whole testbench takes about 85 s of one core at each corner (`signoff sim signoff/ring_timebase.toml hold --corner ss --at temp=80`, and ff, on the benches of commit 25f9031).

## Results

From the sign-off run in CI on commit e8a6fae (`.ci/run` on a fresh clone, `doc/ci_time.md`):

| Row | Figure | Limit | Where |
|---|---|---|---|
| temp_spread | 0.803 % | at most 6 % | tt, VCTRL 0.610 V |
| supply_change | 7.433 % (6.982 % from end to end) | at most 15 % | tt, VCTRL 0.610 V, 27 C |
| hold_code | 0 changes | 0 | ss 1.08 V and ff 1.32 V, 80 C |
| hold_counted | 4 at ss, 7 at ff | at least 1 | with hold_code |

| Temperature (C) | -20 | 0 | 20 | 27 | 40 | 60 | 80 |
|---|---|---|---|---|---|---|---|
| f (GHz) | 1.01727 | 1.02305 | 1.02534 | 1.02550 | 1.02506 | 1.02275 | 1.01878 |

| VDD (V) | 1.08 | 1.14 | 1.2 | 1.26 | 1.32 |
|---|---|---|---|---|---|
| f (GHz) | 0.96079 | 0.99952 | 1.02550 | 1.03701 | 1.03239 |

The frequency peaks near 27 C and falls by 0.80 % of f(27 C) toward -20 C and by 0.65 % toward 80 C. f(80 C) lies 0.15 % above f(-20 C), so the drawn block sits close to the temperature null that the study chose. Over the supply the frequency rises by 7.43 % of f(1.2 V) from 1.08 to 1.26 V and falls again by 0.45 % to 1.32 V, so the change is set by the low end. In the hold runs, no Q moved more than 2.0 mV from its rail (ff) and bit 0's stored node no more than 1.04 mV (ff), against 0.83 and 0.55 mV at ss.

## Second look at the spread and the change

`study/figures.tcl` runs both testbenches at tt on the extracted block and on the block schematic, computes each printed figure again from the frequencies printed in the same log, as a hand calculation would, and checks that every printed frequency agrees with the testbench's own line for its level, which names the temperature or VDD the transient ran at. Printed over hand must lie within 0.1 % of 1. The script writes `study/results/figures.md`, which also gives the ratio each of four mistakes would show: max and min swapped, the figure taken against -20 C or 1.08 V, against the largest level or against the mean, and the figure doubled. On the extracted block:

| Figure | printed (%) | hand (%) | swapped | against -20 C or 1.08 V | against the largest | doubled |
|---|---|---|---|---|---|---|
| spread_pct | 0.8032 | 0.8032 | -1, caught | 1.0081, caught | 1, not caught | 2, caught |
| change_pct | 7.4338 | 7.4338 | -1, caught | 1.0674, caught | 0.9889, caught | 2, caught |

f(27 C) is the largest of the seven temperatures, so a spread taken against the largest level reads the same here, and this check can't tell the two apart. The stand-in test tempco-middle-extremes, whose fastest level is at 0 C, would.

The study's figures for the chosen stage, on extracted stages in its own ring deck at its null, are 0.73 % and 7.23 %. The block reads 0.80 % and 7.43 % extracted, and 0.96 % and 8.55 % on its schematic, which runs about 10 % faster. At the record's Vctrl, f(80 C) / f(-20 C) - 1 is +0.15 % on the extracted block, so the drawn block sits close to the study's null. The figures are from `tclsh study/figures.tcl` on commit 8ce41e0, in `build/study/figures/`.

## Tests

`tests/benches.test` runs the three testbenches on stand-in blocks from `tests/cases/`, whose frequency follows ngspice's `temper` or `v(VDD)` and whose outputs and stored node follow pulse sources. For tempco and supply it covers a spread or change just past and just inside the limit (6.01 and 5.99 %, 15.01 and 14.99 %), the fastest and slowest levels at either end in both orders, extremes inside the range with a reference that is neither, a ring that stalls at one level, and a missing or garbled netlist. For hold it covers no change, one change in either window, a code that steps during the gate (not counted), a glitch that counts twice, the worst droop on a bit and on S in either window, a counter that never counts, and a missing or garbled netlist. The stand-ins do not test the step: the comparison above is the only run that does.
