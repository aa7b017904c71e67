# Skewed crossings

The reach rows of the specification (reach_high, reach_low and reach_trim, `doc/reach.md`) are held in CI at the tt, ss and ff processes, each at every combination of -20, 27 and 80 C and 1.08, 1.2 and 1.32 V. The specification's ranges also allow the skewed processes of the kit, sf (slow NMOS, fast PMOS) and fs (fast NMOS, slow PMOS), which no locked corner holds. `study/crossings.toml` runs the tune and freq testbenches at sf and fs at both supply ends and both temperature ends, with the three reach rows at their locked limits, so `signoff sim` prints each row as met or unmet. CI runs only `signoff/*.toml`, so these points are never run in CI.

## Running the crossings

Each point is one `signoff sim` run on the extracted block. A tune run takes 1.7 to 2.8 minutes of one core and a freq run 13 to 20 s. To run one point, for example sf at 1.08 V and -20 C:

```
taskset -c 4 signoff sim -j 1 study/crossings.toml tune --corner sf --at temp=-20 --at vdd=1.08 --out build/crossings/tune_sf_1.08_-20
taskset -c 4 signoff sim -j 1 study/crossings.toml freq --corner sf --at temp=-20 --at vdd=1.08 --samples 0 --out build/crossings/freq_sf_1.08_-20
```

To run all eight points of both testbenches in one folder, on two cores (7.5 minutes):

```
taskset -c 4,5 signoff sim -j 2 study/crossings.toml tune freq --corner sf,fs --at temp=-20,80 --at vdd=1.08,1.32 --samples 0 --out build/crossings/all
```

The two locked points in the table below run from the sign-off configuration in the same way, for example `signoff sim -j 1 signoff/ring_timebase.toml tune --corner ss --at temp=-20 --at vdd=1.08 --out build/crossings/tune_ss_1.08_-20`. Each folder holds `spec/table.md`, `spec/values.csv`, and the deck and log of every run. Pass `--samples 0` to freq, because its stretch row mismatch_spread would otherwise run 40 samples.

## Results

Every crossing meets all three reach rows. The ring runs at VCTRL 1.2 V and at every search level, and it stalls at 0.3 V at every point, as reach_low asks. Its window at 0.3 V holds no rising crossing of R0 at sf and one at fs (none at fs, 1.32 V, 80 C), so every `f_low_ghz` is the upper bound that the tune testbench gives for a stalled ring (`doc/reach.md`).

| Process | VDD (V) | Temp (C) | f_high_ghz | f_low_ghz, bound | f_trim_ghz | v_trim (V) | f at 0.610 V (GHz) | reach_high | reach_low | reach_trim |
|---|---|---|---|---|---|---|---|---|---|---|
| sf | 1.08 | -20 | 1.8549 | 0.2 | 0.99910 | 0.6540 | 0.8021 | met | met | met |
| sf | 1.08 | 80 | 1.7494 | 0.2 | 1.00014 | 0.6498 | 0.8649 | met | met | met |
| sf | 1.32 | -20 | 2.7529 | 0.2 | 1.00000 | 0.6333 | 0.8552 | met | met | met |
| sf | 1.32 | 80 | 2.4376 | 0.2 | 1.00001 | 0.6409 | 0.8520 | met | met | met |
| fs | 1.08 | -20 | 1.8481 | 0.4 | 1.00011 | 0.5966 | 1.0461 | met | met | met |
| fs | 1.08 | 80 | 1.7566 | 0.4 | 0.99996 | 0.5929 | 1.0512 | met | met | met |
| fs | 1.32 | -20 | 2.7898 | 0.4 | 1.00001 | 0.5749 | 1.2030 | met | met | met |
| fs | 1.32 | 80 | 2.4817 | 0.2 | 0.99931 | 0.5810 | 1.1434 | met | met | met |
| ss (locked) | 1.08 | -20 | 1.4946 | 0.2 | 0.99915 | 0.7265 | 0.5946 | met | met | met |
| ff (locked) | 1.08 | 80 | 2.1576 | 0.4 | 0.99987 | 0.5378 | 1.2920 | met | met | met |

The figures are from one run for each point and testbench on commit b62c3f2, with the views of `make views` on that commit, in folders of `build/crossings/` named for the testbench, process, VDD and temperature (for example `tune_sf_1.08_-20` and `freq_sf_1.08_-20`), run as in the first example above. The last two rows ran from `signoff/ring_timebase.toml`, and CI holds the same points. The run of all eight crossings in `build/crossings/all` gave every figure again within 0.02 %.

The slowest crossing at VCTRL 1.2 V is sf at 1.08 V and 80 C (1.7494 GHz), faster than the slowest locked point, 1.4052 GHz at ss, 1.08 V, 80 C in the CI run on commit 13737b2 (`doc/reach.md`). The trimmed VCTRL lies between 0.633 and 0.654 V at sf and between 0.575 and 0.597 V at fs, inside the span of the locked points in that CI run (0.538 to 0.744 V). The trim follows the NMOS process, so the record's Vctrl of 0.610 V gives 0.80 to 0.86 GHz at sf and 1.05 to 1.20 GHz at fs. The search took three transients at six points and four at sf at 1.32 V, fs at 1.32 V and -20 C and ss at 1.08 V and -20 C, and no trim is further than 0.09 % from 1 GHz.

## Settling of the freq window

The freq testbench opens its window 3.2 ns after the start, where a scratch run at the record's Vctrl found the period settled to within 0.1 % (`doc/ring_timebase.md`). At slow NMOS and low temperature it has not settled there. At ss, 1.08 V, -20 C the freq testbench reads 0.5946 GHz at 0.610 V, where the tune testbench's first search level, whose window opens at 12.2 ns, reads 0.6142 GHz. Scratch runs of a copy of `study/settle.sp` at VCTRL 0.610 V only, comparing the freq window (3.2 to 9.2 ns) and the tune search window (12.2 to 17.2 ns) with the frequency from 25 to 40 ns, gave the errors below (`build/crossings/settle_tt_1.2_-20` and the like, through the scratch configuration `build/crossings/settle.toml`, on commit b62c3f2, and on 6c862f3 for the four tt points, which changes none of the files that these runs read).

| Point | Settled (GHz) | Window from 3.2 ns | Window from 12.2 ns |
|---|---|---|---|
| ss, 1.08 V, -20 C | 0.6163 | -3.53 % | -0.34 % |
| sf, 1.08 V, -20 C | 0.8182 | -1.96 % | -0.15 % |
| sf, 1.32 V, -20 C | 0.8675 | -1.42 % | -0.08 % |
| fs, 1.32 V, -20 C | 1.2028 | -0.59 % | -0.003 % |
| tt, 1.08 V, -20 C | 0.9432 | -1.00 % | -0.04 % |
| tt, 1.2 V, -20 C | 1.0174 | -0.67 % | -0.01 % |
| tt, 1.08 V, 27 C | 0.9608 | -0.22 % | -0.001 % |
| tt, 1.2 V, 27 C | 1.0252 | +0.09 % | +0.03 % |

The f column of the results table therefore reads 2 % low at sf, 1.08 V, -20 C and 3.5 % low at ss, 1.08 V, -20 C. The points at 80 C were not checked. The error of the 3.2 ns window also depends on the operating point that ngspice lands on. At fs, 1.32 V, -20 C the freq run read 1.2030 GHz, within 0.02 % of settled, where the settle run, whose operating point came from the transient fallback, read 0.59 % low in the same window. The search levels open their window at 12.2 ns, where the error is at most 0.34 % (ss, -20 C, at 0.61 GHz), so a trimmed frequency that reads 0.999 GHz settles no higher than about 1.003 GHz, inside reach_trim. That error was measured at 0.610 V and not at each point's trimmed VCTRL. At tt the 3.2 ns window reads 0.67 % low at -20 C and 0.22 % low at 1.08 V, so the tempco and supply testbenches open theirs at 12.2 ns (`doc/temperature_supply_hold.md`). The freq testbench keeps its window, because its one row, mismatch_spread, runs at tt and 27 C, where the window is within 0.1 %.

## Log notes

Every run prints singular-matrix warnings while ngspice finds an operating point by gmin stepping, and some levels need source stepping (fs at 1.32 V and -20 C, ss at 1.08 V and -20 C). At fs, 1.08 V, -20 C, the level at VCTRL 0.3 V found its operating point only by the transient fallback, after gmin and source stepping failed. No run printed an error. The nodes between each switch and its source float while the ring is parked, which makes the operating point hard (`doc/reach.md`).

`signoff sim` extracts the layout again in each run, and the extracted netlist is not the same from run to run. With the same GDS, the runs gave two lengths of `cells.spice` (2561 and 2575 capacitors) and several assignments of device terminals to the pieces of a net, all with the same devices, the same 1023 resistors and the same total capacitance (204.48 fF). This is why a point repeats only to about 0.02 % and why its operating-point messages differ between runs.
