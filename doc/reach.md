# Reach and current

Row 1 of the specification asks that the ring reach 1.00 GHz inside the VCTRL range (0.3 to 1.2 V) at every process corner, supply end and temperature end, and row 5 caps the supply current of the whole block at 300 uA with the ring at 1 GHz. Both are held on the extracted block in every CI run, by the testbenches `benches/tune.sp` and `benches/power.sp`. They share one control script, `benches/trim.inc`, which runs the levels and the search for 1 GHz.

## tune testbench

Each level is one transient from its own operating point. The ring is parked at the level's VCTRL (driven through 10 kOhm), the counter is reset, GATE rises at 0.2 ns, and the testbench counts rising crossings of R0 through VDD/2 in a 5 ns window. A frequency is the number of whole periods between the first and last crossing in the window over the time between them, and it is given only when at least three crossings span at least 3 ns. The 5 ns window holds that much down to 0.8 GHz.

| Level | VCTRL | Window | Figure |
|---|---|---|---|
| 0 | 1.2 V | 6.2 to 11.2 ns | `f_high_ghz`, row reach_high (at least 1 GHz) |
| 1 | 0.3 V | 3.2 to 8.2 ns | `f_low_ghz`, row reach_low (at most 1 GHz) |
| 2 to 6 | the search | 12.2 to 17.2 ns | `f_trim_ghz`, row reach_trim (0.995 to 1.005 GHz), and `v_trim` |

The level at 1.2 V, where the ring runs above 3 GHz at ff, has a maximum step of 5 ps, and the other levels have 10 ps (`doc/ci_time.md`). The tot testbench runs every level of its trim at 5 ps.

At 0.3 V the ring is stalled or nearly so at every point. With k crossings in the window, its period is longer than 5 ns / (k + 1), so `f_low_ghz` is then the upper bound (k + 1) / 5 ns, and the log says that it is a bound. An upper bound is a safe figure for a row with a maximum.

The search runs only when 1 GHz lies between the frequencies at 0.3 V and 1.2 V. Otherwise it prints no `f_trim_ghz`, so the row fails instead of taking the nearest end of the range. It takes at most five transients:

1. the record's Vctrl (0.610 V), or the middle of the range if that lies outside,
2. the line from the 0.3 V level through the first search level,
3. from then on, the root of the parabola through the last three levels other than 0.3 V, inside the bracket, or the line through the last two, or the middle of the bracket.

The search stops at the first level within 0.2 % of 1 GHz, and `f_trim_ghz` is the level nearest 1 GHz. A search whose levels all fall on one side of 1 GHz, none within 0.2 %, has run into an end of the range, and it gives no `f_trim_ghz` either. In the CI run on commit 13737b2 the search took two or three levels at tt, three or four at ff, and three or four at ss, where the ring starts later and the line from 0.3 V overshoots.

### Settling

When GATE rises, the nodes between each switch and its source, which float while the ring is parked, kick VCTRL and VBP (design review B3). Both settle through the 10 kOhm drive and the decoupling capacitors, so the period approaches its final value slowly, and most slowly at ss and -20 C. `study/settle.sp` runs the extracted block for 40 ns at VCTRL 1.2, 0.75 and 0.3 V and compares the frequency in 5 ns windows with the frequency from 25 to 40 ns. The table gives the error of the windows that the testbench used until the tot testbench came (from 8.2 ns at 1.2 V and from 12.2 ns in the search), and of earlier ones (runs through a scratch configuration that names `study/settle.sp` as a bench, `signoff sim ... --corner C --at temp=T --at vdd=V`, on commit 2389e2f).

| Point | VCTRL 1.2 V, window from 8.2 ns | from 6.2 ns | VCTRL 0.75 V, window from 12.2 ns | from 8.2 ns |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | -0.015 % | -0.027 % | +0.016 % (1.57 GHz) | +0.036 % |
| tt, 1.08 V, -20 C | -0.036 % | -0.072 % | -0.021 % (1.41 GHz) | -0.070 % |
| ss, 1.08 V, -20 C | -0.042 % | -0.096 % | -0.066 % (1.06 GHz) | -0.333 % |
| ss, 1.08 V, 80 C | +0.003 % | -0.010 % | +0.007 % (1.01 GHz) | -0.020 % |
| ff, 1.32 V, -20 C | -0.031 % | -0.060 % | +0.007 % (2.28 GHz) | +0.017 % |
| ff, 1.32 V, 80 C | +0.013 % | +0.022 % | +0.032 % (1.98 GHz) | +0.090 % |

Near 1 GHz at ss and -20 C the frequency is still 0.33 % low 8 ns after GATE, most of the reach_trim window, and within 0.07 % at 12 ns. That is why the search levels open their window 12 ns after GATE. The level at 1.2 V settles faster and opens its window at 6 ns, where every point of the table is within 0.1 %, and the level at 0.3 V, where the ring is stalled and gives only a bound, opens its window at 3 ns. Until the tot testbench came, both opened at 8 ns, and the earlier windows save about 7 ns of each trim (about 2.5 minutes of CI, `doc/ci_time.md`).

## power testbench

The power testbench runs the same levels and search at tt, 1.2 V, 27 C, and then one more transient at the trimmed VCTRL, long enough for 32 whole periods after the search's 12 ns of settling. Over those 32 periods the counter runs once through all its codes, so every bit toggles a whole number of times. The ring and the bias are fed from VDDA and the rest of the block from VDD, and the testbench's own drivers and loads from a third supply, so neither block figure holds their current.

| Figure | What it is |
|---|---|
| `ring_bias_ua` | average current of VDDA, the ring and its bias |
| `rest_ua` | average current of VDD, the gate driver, the tap buffer and the counter |
| `idd_ua` | their sum, row supply_current (at most 300 uA) |
| `f_ghz` | the frequency over the same 32 periods |
| `parked_ring_bias_ua`, `parked_rest_ua` | each supply's current at the operating point, with the ring parked |

## Fault source_shrunk

`tests/faults/source_shrunk.patch` multiplies the record's Nsource by 0.6 (0.75 to 0.45), which shrinks every current source of the ring and the bias replica, and `make views` builds the views again. Sign-off must then fail the project's row reach_high_ss, a copy of reach_high at ss, 1.08 V, 80 C only, so that the fault costs one point's tune runs and not 27. The factor is the mildest shrink on the record's 0.01 step of Nsource that fails there: scratch trials on clones of commit 2389e2f gave f_high_ghz at ss, 1.08 V, 80 C as below, and the record's own figure is from the sign-off run in CI on commit 13737b2.

| Nsource | 0.75 (record) | 0.55 | 0.54 | 0.53 | 0.52 | 0.47 | 0.46 | 0.45 | 0.44 |
|---|---|---|---|---|---|---|---|---|---|
| f_high_ghz | 1.4052 | 1.1418 | 1.1291 | 1.1158 | 1.0982 | 1.0147 | 1.0007 | 0.9866 | 0.9691 |

The frequency at 1.2 V follows the source width less than in proportion, because the inverter and the switches take a growing share of each stage's delay as the sources widen.

## Results

All 27 points of the three rows pass on the extracted block (the sign-off run inside `.ci/run` on commit 13737b2, `doc/ci_time.md`). Each point took four to six transients: two for the ends of the range and two to four for the search.

| Row | Worst figure | At | Limit |
|---|---|---|---|
| reach_high | 1.4052 GHz | ss, 1.08 V, 80 C | at least 1 GHz |
| reach_low | 0.4 GHz, an upper bound from one crossing in 5 ns | every point at 80 C but tt | at most 1 GHz |
| reach_trim | 1.0018 GHz (+0.18 %) | ss, 1.08 V, 80 C | 0.995 to 1.005 GHz |
| reach_trim, low side | 0.99823 GHz (-0.18 %) | ff, 1.2 V, 80 C | |

At VCTRL 0.3 V the ring gives at most one crossing in its window at every point, so every f_low_ghz is an upper bound. The trimmed VCTRL spans 0.538 V (ff, 1.08 V, 27 C) to 0.744 V (ss, 1.08 V, 80 C), well inside the range, and the ring reaches at least 1.40 times 1 GHz at VCTRL 1.2 V.

| Corner | f_high_ghz over the 9 points | trimmed VCTRL (V) |
|---|---|---|
| tt | 1.7588 to 2.7718 | 0.603 to 0.624 |
| ss | 1.4052 to 2.3454 | 0.673 to 0.744 |
| ff | 2.1575 to 3.2635 | 0.538 to 0.561 |

At some points, ss at -20 C among them, ngspice finds the operating point only by its transient fallback, after gmin and source stepping fail, and sign-off notes that a node may float. The nodes between each switch and its source do float while the ring is parked, which is what makes the operating point hard.

At tt, 1.2 V, 27 C the power testbench trimmed to 0.99997 GHz at VCTRL 0.6043 V, and over its 32 periods the ring ran at 0.99977 GHz (same run).

| Supply | Running (uA) | Parked (uA) | Plan's budget (uA) |
|---|---|---|---|
| VDDA, ring and bias | 106.2 | 18.84, the bias branch | 150 |
| VDD, gate driver, tap buffer and counter | 121.6 | 0.002 | 110 |
| total, row supply_current | 227.8 | | at most 300 |

The row holds with 72 uA to spare. The ring and bias stay 44 uA under their line of the plan's budget, and the digital part runs 11.6 uA over its 110 uA. With the bias at 18.8 uA, the ring itself draws 87.4 uA, which is 72.8 fF switched through 1.2 V once per period, or about 24 fF per ring node. These figures are from before the stop was retimed. On the block as it is now the same testbench gives 112.6 uA on VDDA and 148.7 uA on VDD, 261.3 uA in all, and the row holds with 39 uA to spare (`doc/ring_timebase.md`, and the run on commit 880f36e below).

## Second look at the current

`study/current.tcl` runs the power testbench once and sets each supply's current against a hand calculation. The ring and bias take I_bias + f VDD C_switched, where C_switched is the sum over the ring nodes of their extracted wiring and of the device capacitances on them. The device capacitances come from the device fit at tt, `build/fit/tt.tcl`, which `make fit` writes from ngspice AC runs of the kit's devices at 27 C (you can give another fit file as the script's argument). Every device of the extracted netlist carries pre_layout=0, so the count takes the fit's capacitances of devices simulated the same way (`c_gate_layout`, `c_side_layout` and `c_drain_layout`), and the layout's share stays in the extracted wiring. A device that carries pre_layout=1, or none, takes the schematic set (`c_gate`, `c_side` and `c_drain`), which at 0.13 um gives 32 % (NMOS) and 55 % (PMOS) more gate capacitance. A gate on a node brings c_gate W. A diffusion brings c_drain W scaled by its extracted area against the fit device's end diffusion (W by 0.34 um), because the shared inner diffusions are shorter and the bottom junction is most of the junction, and it brings c_side W as well when its gate is on another net. A missing or unreadable fit file stops the count, and so does a device on a counted node whose length the fit does not hold. The fit holds 0.13, 0.4, 0.5, 0.6 and 1 um, the last for bit 0's keepers. I_bias comes from an operating point of the extracted `ring_bias` alone, since the replica runs in moderate inversion, where no square law is tight enough. The rest takes the kit's Liberty energy per toggle of the tap buffer, the hold flop and its clock inverter on R2, and the flops at their clock rates, and the node capacitances of bit 0. The hold flop's clock runs at f while D and Q stay high.

The table is the run of `tclsh study/current.tcl` on commit 880f36e, with the fit file that `make fit` wrote on the same commit. `study/results/current.md` holds that run with every number that went into it. The testbench figures are those of the block with the retimed stop, so they differ from the results above, which are from commit 13737b2 before the retime.

| Comparison | bench (uA) | hand (uA) | bench / hand | band |
|---|---|---|---|---|
| VDDA, running | 112.6 | 106.8 | 1.06 | 0.75 to 1.25 |
| VDDA, running less parked (the ring's switched charge) | 92.3 | 86.4 | 1.07 | 0.75 to 1.25 |
| VDD, running | 148.7 | 155.1 | 0.96 | 0.75 to 1.25 |
| VDDA, parked, against the bias branch | 20.38 | 20.39 | 1.00 | 0.98 to 1.02 |
| VDD, parked, against leakage | 0.0027 | 0.0026 | 1.03 | 0.33 to 3 |

A current counted twice moves the running rows to 1.9 to 2.1, outside their band. A swap of VDD and VDDA moves the running rows to 1.39 (VDDA) and 0.73 (VDD), the ring's switched part to 1.72 and the parked rows by orders of magnitude, so every row catches it. A reading of the testbench's own supply falls to 0.03 or below in every row but the parked VDD one, where it gives 0.16, still outside the band. The ring's hand figure reads 5 to 6 % low, and it leaves out the current through both halves of a stage at once, which would make the testbench read above the hand. On VDD the hand reads about 4 % high, and the Liberty's energy of a flop on the falling clock is about 10 fJ above that of one flop toggling alone in ngspice.
