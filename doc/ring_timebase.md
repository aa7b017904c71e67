# Gated ring time base

`ring_timebase` is the time base of a time-over-threshold converter. A current-starved ring of N stages runs while GATE is high, and a 5-bit ripple counter counts its periods, so the code left in the counter is the gate width in periods of about 1 ns. The block is built from the sizing record `sizing/ring_timebase.tcl` (N 3, the sizes of `doc/topology_study.md`), drawn whole in Magic, checked in DRC and LVS and extracted with R and C by `signoff` in every CI run.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | gate driver, tap buffer and counter, 1.2 V nominal, 1.08 to 1.32 V |
| VDDA | supply | ring and bias, at the same voltage as VDD |
| VSS | ground | |
| VCTRL | analog input | 0.3 to 1.2 V, sets the stage current. Every testbench drives it through 10 kOhm. |
| GATE | input | high while the ring counts |
| RESET_B | input | low clears the counter |
| Q0 to Q4 | output | the code, Q0 is the LSB |

The subcircuit's port order is VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4. VDDA is a pin of its own so that you can read the current of the ring and its bias apart from the rest, and so that the counter's supply current does not flow in the ring's rail. Tie both to one supply if you have no second one. The nets R0 to R2 (the ring nodes), VBP, GATE_B and CK (the buffered tap) carry labels in the top cell, so a testbench can probe them on the extracted netlist, for example `v(xdut.r0)`.

## Contents

| Part | Cells | Notes |
|---|---|---|
| ring | `ring_stage_low`, `ring_stage_high`, `ring_stage_low` | stage k drives Rk from R(k-1); R0 parks low and feeds the counter |
| bias | `ring_bias` | replica of the NMOS source (scaled by M) into the diode PMOS that sets VBP, each over a replica of its switch; 4 by 4 um MOS capacitors on VBP (to VDD) and VCTRL (to VSS) |
| stop gate | `sg13g2_inv_1`, `sg13g2_nand2_2` | EN = GATE or HOLD, the enable of the stages' NMOS switches and parking devices |
| hold flop | `sg13g2_inv_1`, `sg13g2_dfrbp_1` | samples GATE when R2 falls, just before each rising edge of R0, and holds EN high until it samples GATE low |
| gate driver | `sg13g2_inv_2` | GATE_B from EN |
| tap buffer | `sg13g2_inv_1`, `sg13g2_inv_2` | R0 to CK |
| bit 0 | `tspc_toggle` | clocked on rising edges of CK, see `doc/tspc_toggle.md` |
| bits 1 to 4 | `sg13g2_dfrbp_1` | each clocked by the previous bit's complement output, D tied to its own Q_N |

RESET_B clears all five bits and the hold flop. When GATE rises, EN rises through the stop gate at once, the parked edge at stage 0 starts the ring, and the first rising edge of R0 reaches the counter about 0.65 to 1.0 ns later at tt, ss and ff (the first edge in the results of `doc/tot.md`). The stop is retimed. The hold flop samples GATE on each falling edge of R2, about one stage delay before R0 rises, and while it holds a one, EN stays high. When GATE falls, the ring therefore runs on until the first falling edge of R2 after it, and EN falls after the rising edge of CK that follows. At ss, 1.08 V, 80 C, EN falls about 0.3 ns after that edge on the extracted block (0.23 ns on the schematic), while R0 falls. At the faster corners it falls sooner, while R0 is still rising after the tap has switched. A stop that cuts a rising edge of R0 short would leave R0 part way up, and the tap buffer would then pass a runt to bit 0, which at ss, 1.08 V, 80 C settled 3 ns after the stop on the earlier block that GATE stopped directly (design review B2). The code counts the rising edges of R0 up to the stop, so a gate that ends between two sampling edges leaves one count more than the edges inside it, and the transitions lie about one period and a stage delay before their edges. Read the code of a gate of 2 to 30 ns at least 3.5 ns after GATE falls. The stop comes up to about one and a half periods after GATE, and the carry through bits 1 to 4 takes up to about 0.8 ns more at ss. Hold RESET_B low for at least 2 ns. Bit 0 needs about 0.75 ns of reset at ss, 1.08 V, 80 C, and after 0.5 ns it still held a one (scratch runs of the extracted block on the benches of this release, outside CI). The hold flop and R2's inverter cost current: at tt, trimmed to 1 GHz, the block drew 261.3 uA, 148.7 uA of it from VDD, against 227.8 uA and 121.6 uA before the retime (`signoff sim signoff/ring_timebase.toml power --corner tt` on the working tree of the retimed block).

The hold flop samples GATE on the falling edges of R(N-1), which the block takes from the ring's return wire, and the schematic writer names its inverter's output R(N-1)_B. The plan retimed the stop to the tap's next falling edge with a static latch. That was not built, because at ss, 1.08 V, 80 C a rising edge of R0 is already under way about 0.41 ns before it reaches CK (the stop latency of the block without retiming, `doc/tot.md`), and a stop at the falling edge of CK, half a period before the next rising edge, plus the latch and gate delays, lands inside that window. A flop clocked by CK was tried first (scratch runs at ss, outside CI). With `sg13g2_or2_1` as the stop gate it gave codes one too high and codes that settled late on the schematic, and with `sg13g2_or2_2` EN still crossed VDD/2 0.65 ns after CK rose on the extracted block, inside the window. Sampling one stage earlier, on R(N-1), puts the stop in the first half of the period, and the tot testbench finds no stop error at tt, ss or ff (`doc/tot.md`).

## Views

`make views` builds every view from the record:

| View | Source | Built file |
|---|---|---|
| bias schematic | `xschem/ring_bias.sch`, sizes through `tcleval()` | `build/netlist/ring_bias.spice` |
| block schematic | `xschem/ring_timebase.sch`, written by `illtoc top-schematic` | `build/netlist/ring_timebase.spice`, with the subcircuits of both stages, the bias and bit 0 ahead of the block |
| bias and block layout | `layout/ring_bias.tcl`, `layout/ring_timebase.tcl` | `build/gds/ring_bias.gds`, `build/gds/ring_timebase.gds` |
| testbench parameters | the record | `build/sizing/ring_timebase.spice` (`.param vctrl=...`) |

xschem can't repeat a stage N times with alternating parking, so the tool writes the block schematic, and the tests fail if the committed copy differs from a fresh one. `doc/layout.md` describes the floorplan and the routing. The block is 87.56 by 18.34 um, 1620.8 um2 in sign-off, which misses the specification's 1500 um2 (a stretch row), and LVS matches 228 devices and 11 ports (`signoff run signoff/ring_timebase.toml --only drc,lvs -v` on the working tree of the retimed stop). Before the retime it was 80.64 um wide and 1492.7 um2.

## Extraction

The study sized the ring on extracted stage cells with an estimate of the return wire, because the block did not exist yet. `study/block.tcl` extracts the drawn block and its stage cells with `signoff extract` and runs the extracted block, the block schematic and the study's ring deck at the record's Vctrl with the study's window (rising edges of R0 from 13.2 to 23.2 ns, with GATE rising at 0.2 ns, tt, 1.2 V, 27 C). It also sums the wiring capacitance on every ring node of the extracted block.

<!-- Generated by study/block.tcl on e707e89, 2026-12-22 00:26 UTC. Do not edit. -->

| Ring at VCTRL 0.610 V, tt, 1.2 V, 27 C | f (GHz) | against the study |
|---|---|---|
| study deck: extracted stage cells, 6.04 fF of estimated return wire on R2 | 1.0029 | 1 |
| block schematic (build/netlist/ring_timebase.spice) | 1.1272 | 1.1240 |
| extracted block (signoff extract, R and C) | 1.0251 | 1.0221 |

| Ring node | wiring in the extracted block (fF) | the study's load (fF) |
|---|---|---|
| R0 | 5.97 | 4.80 |
| R1 | 4.78 | 4.80 |
| R2, the return node | 9.07 | 10.84 |

The study's load of a node is the IN and OUT wiring of the extracted ring_stage_low (4.80 fF), which its extracted cells hold, plus the estimated return wire on the return node.


The extracted block runs 2.2 % faster than the study's ring at the same VCTRL. The return node carries less wiring than the study estimated (its wire is drawn on metal 4 over the VSS rail), while R0 carries about 1.2 fF more, which is the tap wire up to the buffer. The record's Vctrl therefore gives 1.025 GHz, which is within the study's 3 % budget for the frequency at the null. The rows taken after a trim to 1 GHz (reach_trim, jitter, supply_current) do not depend on the frequency at the record's Vctrl. The spread and the supply change of the block are held by their own testbenches (`doc/temperature_supply_hold.md`). The block schematic runs 12 % faster than the extracted block, because it has no wiring at all. Use the extracted netlist for every figure.

## freq testbench

`benches/freq.sp` gives the frequency at the record's Vctrl for the stretch row mismatch_spread, which runs it on 40 fixed-seed mismatch samples at tt. The testbench resets the counter, raises GATE at 0.2 ns and counts rising crossings of R0 through VDD/2 from 3.2 to 9.2 ns. In a scratch run of the extracted block on commit a48b1b9, its period was within 0.1 % of its final value from the third edge on (2.83 ns), where the schematic block still settles for about 10 ns. The figure `f_ghz` is the number of whole periods between the first and last crossing over the time between them. The window is 6 ns long, so its whole periods cover at least 3 ns down to 0.67 GHz. The transient runs at a maximum step of 10 ps, which reads within 0.04 % of 5 ps on the slowest and the fastest mismatch sample (`doc/ci_time.md`).

| Result | What the testbench prints |
|---|---|
| 3 or more crossings covering at least 3 ns | `freq: N rising crossings of R0 span T ns` and `f_ghz` |
| 3 or more crossings covering less than 3 ns | a line saying so, and no figure |
| fewer than 3 crossings | `freq: no oscillation` with an upper bound, and no figure |
| a transient that stops early | a line saying so, and no figure |

At tt the testbench reads 1.026 GHz on the extracted block (`signoff sim signoff/ring_timebase.toml freq --samples 0` on commit e76e376). `study/block.tcl` measured 1.0251 GHz on the same netlist with the driver's own edge code over a later window, so the two computations agree within 0.1 %, which would catch a period counted twice or a wrong span. Over the 40 mismatch samples, sigma(f)/f is 1.27 % against the stretch row's 3 % (the sign-off run in CI on commit 13737b2).

A missing figure fails the row in sign-off, so a stalled ring is never read as a frequency. The testbench uses the KLU solver (`.option klu`), which runs the extracted block about three times faster than the default solver and gave the same 16 edge times to seven digits in a scratch run on the block of commit a48b1b9 (16 ns in 19 s against 57 s). On some mismatch samples the operating point then needs gmin stepping, which ngspice reports as a warning about a singular matrix before it completes. `tests/benches.test` runs the testbench on stand-in blocks for each line of the table, for crossings 50 ps either side of the window, and for a missing or garbled netlist.

## Reach and current

The tune and power testbenches hold rows 1 and 5 on the extracted block, at all 27 points of corner, supply and temperature for row 1. `doc/reach.md` describes them and gives the results.

## Temperature, supply and hold

The tempco, supply and hold testbenches hold rows 2 and 3 and the project's row hold_code on the extracted block. `doc/temperature_supply_hold.md` describes them and gives the results.

## ToT code

The tot testbench holds row 6 (inl), the stretch rows dnl and first_edge, and the project's rows stop_errors, tot_checks and tot_count on the extracted block at tt, ss and ff. `doc/tot.md` describes it and gives the results, and the stop-phase sweep there is what retimed the stop.

## Faults

The fault stage_open (`tests/faults/stage_open.patch`) leaves the bottom run of the return wire out of the block generator, so R2 no longer reaches stage 0. `signoff run` rebuilds the views with the patch and requires LVS of ring_timebase to fail. The fault source_shrunk shrinks the current sources through the record and must fail reach_high at ss (`doc/reach.md`).
