# Topology study

The time base's stage is a CMOS inverter with a current source next to it on each side and a switch at each rail. The study sets its sizes and its bias against rows 1, 2, 3 and 5 of the specification at schematic level, before the block is drawn and before the sizing search exists. The chosen sizing is in `sizing/ring_timebase.tcl`, which `study/record.tcl` writes from the study's results.

## The chosen stage and bias

The record holds three stages of the plan's stage with these sizes. Widths above 5 um are drawn in fingers of equal width, and the schematic carries the same finger count.

| Key | Value | Devices it sets |
|---|---|---|
| N | 3 | |
| Wn, L | 3.5 um, 0.13 um | inverter NMOS 3.5 um |
| a | 1.5 | inverter PMOS 5.25 um (2 fingers) |
| Nswitch | 3 | NMOS switch 10.5 um (3 fingers), PMOS switch 15.76 um (4 fingers of 3.94 um) |
| Nsource, Lsource | 0.75, 0.5 um | NMOS source 2.625 um |
| ap | 3 | PMOS source 7.88 um (2 fingers of 3.94 um) |
| M | 4 | bias replica 0.655 um, diode PMOS 1.97 um, both 0.5 um long |
| Vctrl | 0.610 V | the temperature null, to 5 mV |

Its figures, from candidate w35_s075 of attempt 5, each at the null and on extracted stages:

| Figure | Conditions | Value | Budget | Row it protects |
|---|---|---|---|---|
| f | tt, 1.2 V, 27 C | 1.003 GHz | 1.00 GHz within 3 % | jitter, supply_current (trimmed) |
| spread | tt, 1.2 V, -20 to 80 C | 0.73 % | at most 4 % | temp_spread (6 %) |
| supply change | tt, 27 C, 1.08 to 1.32 V | 7.23 % (+6.71 % from end to end) | at most 12 % | supply_change (15 %) |
| replica margin | tt, 1.08 V, 27 C | 90 mV | at least 50 mV | supply_change |
| reach ratio | ss, 1.08 V, VCTRL 1.2 V, 80 C and -20 C | 1.378 and 1.469 | at least 1.25 | reach_high |
| f at VCTRL 0.3 V | ff, 1.32 V, -20 C | stalled (below 0.1 GHz) | at most 1 GHz | reach_low |
| ring, bias | tt, 1.2 V, 27 C, trimmed to 1 GHz | 89.4 uA, 19.3 uA | 150 uA together | supply_current (300 uA) |
| tap buffer, counter with gate and reset inverters | the same run | 20.9 uA, 61.9 uA | 110 uA together | supply_current |

The whole deck draws 191.5 uA at 1 GHz, against the specification's 300 uA, with bit 0 and the kit flops on their schematics. At ss, 1.08 V and 80 C the ring runs at 1.38 GHz with VCTRL at 1.2 V, 38 % above the target.

VBP moves when GATE starts the ring, because the PMOS sources' gate-drain capacitance kicks it, and it settles through its 4 by 4 um decoupling capacitor for about 10 ns. The first periods of a conversion are therefore a little slower than the rest. The block's tot bench measures what this costs in INL.

The stage cells `ring_stage_low` and `ring_stage_high` are built from this record by `make views` and checked by `signoff run` in every CI run. Both are clean in the kit's DRC deck and match their schematics in LVS (7 devices, 8 ports each) in a `signoff run signoff/ring_timebase.toml --only drc,lvs,pex` on commit a00a80c. Their areas are 176.69 and 179.55 um2 (12.68 by 13.64 um and 12.88 by 13.64 um).

## The study deck

`illtoc/ring.tcl` writes one ngspice deck for each point, and `illtoc/pool.tcl` runs the decks side by side, one thread each. A deck holds these parts.

| Part | What it is |
|---|---|
| ring | N stages (N odd), parked alternately by minimum devices, the tap R0 parked low. Each stage is either the schematic stage or an extracted cell, parked low or high. |
| bias | an NMOS replica of the stage source, Nsource·Wn/M wide and Lsource long, over a replica of the NMOS switch with its gate on VDD, into a diode PMOS of diode·ap·Nsource·Wn/M under a replica of the PMOS switch with its gate on VSS. VBP has a 4 by 4 um PMOS capacitor to VDD and VCTRL a 4 by 4 um NMOS capacitor to VSS. |
| drive | VCTRL from a source through 10 kOhm. GATE through two kit inverters, GATE_B from GATE through `sg13g2_inv_2`, RESET_B through `sg13g2_inv_1`. GATE rises at 0.2 ns. |
| tap | `sg13g2_inv_1` and `sg13g2_inv_2` on R0 into the CK input of `tspc_toggle` (its schematic netlist). Runs that measure current add bits 1 to 4, `sg13g2_dfrbp_1` each clocked by the previous bit's complement output. |
| supplies | ring, bias, tap buffer and counter (with the gate and reset inverters) on four sources at the same voltage, so each current is read on its own. |

The diode factor is 1 unless a table says otherwise. With a factor above 1 the PMOS sources carry M/diode times the replica's current. A larger ap widens the diode and the PMOS sources together, which is the wide low-overdrive diode at an unchanged PMOS current.

The frequency of a run is taken from the rising crossings of R0 through VDD/2 between 13.2 and 23.2 ns, as the number of whole periods between the first and last crossing over the time between them. The window opens 13 ns after GATE rises, because VBP settles through its decoupling capacitor for about 10 ns, and a window that opened at 3.2 ns read f 0.5 % low at -20 C. With fewer than three crossings the driver returns the ring as stalled with an upper bound of (crossings + 1) / 10 ns on its frequency, never as a number.

Every run uses the project's maximum time step of 5 ps. Halving it moved the frequency of the chosen ring at 1 GHz by 0.008 % (`study/step.tcl`, table below), and `tests/step.test` repeats that comparison at the record's Vctrl in every CI run.

## Figures

`study/run.tcl ATTEMPT` measures every candidate of `study/attempts/ATTEMPT.tcl` and writes `study/results/ATTEMPT.tcl` and `.md`. Every figure is taken at the candidate's own temperature null.

| Figure | Corner and conditions | How it is found |
|---|---|---|
| null | tt, 1.2 V, -20 and 80 C | VCTRL from 0.40 to 1.00 V in 50 mV steps, then bisection on the 5 mV grid inside the first step where f(80 C)/f(-20 C) - 1 falls through zero. The null is the end of the final 5 mV bracket with the smaller drift. |
| f | tt, 1.2 V, 27 C, at the null | one run |
| spread | tt, 1.2 V, at the null, at -20, 0, 20, 27, 40, 60 and 80 C | (max - min) / f(27 C) |
| supply | tt, 27 C, at the null, at 1.08, 1.14, 1.2, 1.26 and 1.32 V | (max - min) / f(1.2 V), the specification's figure. The tables give the end-to-end change (f(1.32 V) - f(1.08 V)) / f(1.2 V) beside it, whose sign shows the slope. Many responses peak inside the range, so the two differ. |
| replica margin | tt, 1.08 V, 27 C, at the null | drain-source voltage of the bias replica minus its saturation voltage (PSP's vds and vdss) at the operating point of a deck of the bias branch alone |
| reach 80 C, reach -20 C | ss, 1.08 V, VCTRL 1.2 V | f over f at the null, tt, 1.2 V, 27 C |
| f low | ff, 1.32 V, -20 C, VCTRL 0.3 V | one run, a bound when the ring is stalled |
| currents | tt, 1.2 V, 27 C, trimmed to 1 GHz | secant steps on VCTRL until f is within 0.2 % of 1 GHz (at most four), then each supply's average current over the whole periods of the window, interpolated to 1 GHz between the two runs nearest to it |

The budgets that the choice must meet are the plan's: reach ratio at least 1.25 at both temperatures, spread at most 4 %, supply change at most 12 % either way, ring and bias at most 150 uA at 1 GHz on their own supply, f at the null within 3 % of 1 GHz, and a replica margin of at least 50 mV.

## Node load

Each candidate's stage is drawn parked low and parked high by the same Magic generator as the block's cells (`study/load.tcl`), netlisted from the same schematic, and extracted with `signoff extract` on a scratch configuration. The ring deck then uses the extracted cells in place of the schematic stage, so the wiring inside a stage and its devices' layout parasitics load the nodes as they will in the block. The node wiring column of the tables gives the capacitance on the IN and OUT nets of the low cell, for reference.

The wire that closes the ring from the last stage back to the first is not in any cell. It is estimated as N times the stage width, at the capacitance per um of the extracted stage's edge-to-edge metal 3 tracks (VCTRL, VBP and GATE, each with its lane and gate contact, so the rate is on the high side), and placed as a capacitor on the last node. For the chosen stage this is 6.04 fF. In the drawn block the return node carries 9.07 fF, against 10.84 fF here (`doc/ring_timebase.md`).

A first pass of the study loaded the schematic stage with the extracted IN and OUT wiring as a capacitor on every node, as the plan's c_wire does. `study/crosscheck.tcl` runs the chosen record three ways at the same points: the schematic stages with the return wire, the same with the extracted wiring lumped on every node, and the extracted stages with the return wire.

<!-- Generated by study/crosscheck.tcl on a00a80c, 2026-12-21 23:46 UTC. Do not edit. -->

Every ring has the return wire (6.04 fF) on its last node. The lumped ring also has the 4.80 fF of the extracted IN and OUT nets on every node.

| Point | schematic stages (GHz) | schematic stages with lumped wiring (GHz) | extracted stages (GHz) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.9954 | 0.7793 | 1.0029 |
| tt, 1.2 V, -20 C | 0.9889 | 0.7776 | 0.9958 |
| tt, 1.2 V, 80 C | 0.9836 | 0.7672 | 0.9956 |
| tt, 1.08 V, 27 C | 0.9354 | 0.7462 | 0.9410 |
| tt, 1.32 V, 27 C | 0.9908 | 0.7676 | 1.0083 |
| ss, 1.08 V, 80 C, VCTRL 1.2 V | 1.3910 | 1.1378 | 1.3821 |

| Figure | schematic stages | schematic stages with lumped wiring | extracted stages |
|---|---|---|---|
| drift -20 to 80 C | -0.53 % | -1.34 % | -0.02 % |
| supply change 1.08 to 1.32 V | +5.56 % | +2.75 % | +6.71 % |
| reach ratio at 80 C | 1.397 | 1.460 | 1.378 |

The kit's transistor model for schematics (`pre_layout=1`) carries its own allowance for layout parasitics in its overlap and charge lengths, which the extracted netlist's devices (`pre_layout=0`) drop because the extraction adds them. The extracted stages therefore run close to the schematic stages, and the lumped wiring counts the layout twice. Every attempt from 2 on uses the extracted stages, and the first pass's results were discarded. The plan's c_wire input, a wiring capacitance per node from extraction added to schematic stages, would make the sizing search oversize the ring in the same way. Schematic stages with the return wire alone are no safe stand-in either. For the chosen record they run 0.7 % slower than the extracted stages, but across eight candidates of this study the difference runs from -6 % to +3.5 % with the device widths, and the schematic supply change reads 0.7 to 1.75 points low. The sizing search must therefore check its candidates on extracted stages, as the study does (design review, S1 and R1).

## Attempts

### Attempt 1: the plan's trials again

Every row of the plan's trial table ("Stage topology against the supply row") was run on the study deck with 2 fF on every node and M 2, as the trials had. This is a second simulation of the plan's figures.

<!-- Generated by study/table.tcl from the results of study/run.tcl attempt1 on eb542bc, 2026-12-21 23:08 UTC. Do not edit. -->

Load: the schematic stage with 2.00 fF on every node.

| Candidate | N | Wn (um) | a | Nswitch | Nsource | Lsource (um) | ap | M | diode | node wiring (fF) | return (fF) | null (V) | f (GHz) | spread (%) | supply (%) | supply, 1.08 to 1.32 V (%) | replica margin (V) | reach 80 C | reach -20 C | f low (GHz) | ring (uA) | bias (uA) | buffer (uA) | counter (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| w3_s055 | 3 | 3.00 | 1.5 | 3 | 0.55 | 0.50 | 3.0 | 2 | 1 | 2.00 | 0.00 | 0.575 | 0.5266 | 1.36 | 8.02 | -7.18 | 0.147 | 1.920 | 2.080 | below 0.100 | 84.4 | 43.7 | 20.8 | 61.8 |
| w3_s07 | 3 | 3.00 | 1.5 | 3 | 0.7 | 0.50 | 3.0 | 2 | 1 | 2.00 | 0.00 | 0.585 | 0.7272 | 1.13 | 3.73 | -0.77 | 0.125 | 1.639 | 1.763 | below 0.100 | 84.2 | 40.5 | 20.9 | 61.9 |
| w3_s08 | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 3.0 | 2 | 1 | 2.00 | 0.00 | 0.595 | 0.8905 | 0.95 | 5.61 | +4.24 | 0.105 | 1.459 | 1.560 | below 0.100 | 83.4 | 38.5 | 21.0 | 61.9 |
| w35_s075 | 3 | 3.50 | 1.5 | 3 | 0.75 | 0.50 | 3.0 | 2 | 1 | 2.00 | 0.00 | 0.595 | 0.9455 | 0.96 | 5.47 | +3.82 | 0.103 | 1.474 | 1.571 | below 0.100 | 88.8 | 39.3 | 21.0 | 61.9 |
| w4_s06 | 3 | 4.00 | 1.2 | 3 | 0.6 | 0.50 | 3.0 | 2 | 1 | 2.00 | 0.00 | 0.580 | 0.7122 | 1.10 | 4.65 | -2.39 | 0.130 | 1.700 | 1.829 | below 0.100 | 97.5 | 46.3 | 20.9 | 61.8 |
| w4_s07 | 3 | 4.00 | 1.2 | 3 | 0.7 | 0.50 | 3.0 | 2 | 1 | 2.00 | 0.00 | 0.590 | 0.8977 | 0.96 | 5.01 | +3.32 | 0.108 | 1.492 | 1.593 | below 0.100 | 96.5 | 43.7 | 21.0 | 61.8 |
| w2_s09 | 3 | 2.00 | 1.5 | 3 | 0.9 | 0.50 | 3.0 | 2 | 1 | 2.00 | 0.00 | 0.610 | 0.9634 | 0.78 | 8.31 | +8.23 | 0.084 | 1.328 | 1.414 | below 0.100 | 59.4 | 28.0 | 21.0 | 61.8 |

At the plan's null voltage, tt, 1.2 V, 27 C (plan against this run):

| Candidate | VCTRL (V) | f (GHz) | drift -20 to 80 C (%) | supply, 1.08 to 1.32 V (%) | supply (%) | current (uA) | reach 80 C |
|---|---|---|---|---|---|---|---|
| w3_s055 | 0.631 | 0.70 / 0.7010 | - / -4.64 | +4.1 / +1.00 | - / 3.62 | 104 / 103.6 | 1.45 / 1.442 |
| w3_s07 | 0.644 | 0.97 / 0.9488 | - / -4.44 | +10.4 / +7.29 | - / 7.62 | 139 / 137.9 | 1.25 / 1.256 |
| w3_s08 | 0.650 | 1.14 / 1.1152 | - / -4.15 | +14.9 / +11.40 | - / 11.40 | 162 / 160.3 | 1.16 / 1.165 |
| w35_s075 | 0.636 | 1.05 / 1.1252 | - / -3.02 | +11.6 / +9.54 | - / 9.54 | 166 / 168.5 | 1.25 / 1.239 |
| w4_s06 | 0.627 | 0.91 / 0.8924 | - / -3.77 | +6.9 / +4.41 | - / 5.60 | 148 / 146.6 | 1.34 / 1.357 |
| w4_s07 | 0.636 | 1.11 / 1.0932 | - / -3.52 | +12.9 / +9.62 | - / 9.62 | 178 / 176.8 | 1.22 / 1.225 |
| w2_s09 | 0.600 | 0.95 / 0.9220 | - / +1.08 | +11.2 / +6.91 | - / 7.42 | 101 / 99.7 | 1.36 / 1.388 |

At the plan's own null voltages, this run agrees with the plan on frequency (within 3 % on six rows, 7 % on Wn 3.5 um), on current (within 1.5 %) and on the reach ratio (within 2 %), and its end-to-end supply change is 2.1 to 4.3 points lower. It puts six of the seven nulls 41 to 59 mV below the plan's, where f(80 C) is 3.0 to 4.6 % below f(-20 C) at the plan's voltages. The plan's trial decks are not in the repository, so the cause was not found. At their own nulls the rows run slower and flatter than the plan says. The Wn 3.5 um row, for example, is 5.5 % below 1 GHz with a supply change of 5.5 %.

### Attempt 2: the same rows on extracted stages

<!-- Generated by study/table.tcl from the results of study/run.tcl attempt2 on eb542bc, 2026-12-21 23:12 UTC. Do not edit. -->

Load: extracted stage cells (node wiring is that of their IN and OUT nets), with the return wire as a capacitor on the last node.

| Candidate | N | Wn (um) | a | Nswitch | Nsource | Lsource (um) | ap | M | diode | node wiring (fF) | return (fF) | null (V) | f (GHz) | spread (%) | supply (%) | supply, 1.08 to 1.32 V (%) | replica margin (V) | reach 80 C | reach -20 C | f low (GHz) | ring (uA) | bias (uA) | buffer (uA) | counter (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| w3_s055 | 3 | 3.00 | 1.5 | 3 | 0.55 | 0.50 | 3.0 | 2 | 1 | 3.79 | 5.54 | 0.585 | 0.6015 | 1.13 | 5.33 | -4.00 | 0.130 | 1.790 | 1.940 | below 0.100 | 79.9 | 39.4 | 20.8 | 61.8 |
| w3_s07 | 3 | 3.00 | 1.5 | 3 | 0.7 | 0.50 | 3.0 | 2 | 1 | 3.77 | 5.89 | 0.600 | 0.8514 | 0.79 | 4.71 | +3.34 | 0.100 | 1.485 | 1.593 | below 0.100 | 79.8 | 36.5 | 20.8 | 61.9 |
| w3_s08 | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 3.0 | 2 | 1 | 3.77 | 6.00 | 0.610 | 1.0307 | 0.70 | 8.10 | +8.04 | 0.079 | 1.334 | 1.421 | below 0.100 | 79.3 | 34.9 | 20.9 | 61.8 |
| w35_s075 | 3 | 3.50 | 1.5 | 3 | 0.75 | 0.50 | 3.0 | 2 | 1 | 4.80 | 6.04 | 0.605 | 0.9979 | 0.75 | 6.89 | +6.31 | 0.086 | 1.391 | 1.483 | below 0.100 | 89.8 | 39.0 | 20.9 | 61.9 |
| w4_s06 | 3 | 4.00 | 1.2 | 3 | 0.6 | 0.50 | 3.0 | 2 | 1 | 4.05 | 6.20 | 0.595 | 0.8480 | 0.87 | 4.08 | +2.12 | 0.104 | 1.530 | 1.641 | below 0.100 | 91.5 | 41.0 | 20.9 | 61.9 |
| w4_s07 | 3 | 4.00 | 1.2 | 3 | 0.7 | 0.50 | 3.0 | 2 | 1 | 4.05 | 6.34 | 0.605 | 1.0554 | 0.63 | 7.82 | +7.59 | 0.083 | 1.355 | 1.442 | below 0.100 | 90.7 | 38.9 | 20.9 | 61.8 |
| w2_s09 | 3 | 2.00 | 1.5 | 3 | 0.9 | 0.50 | 3.0 | 2 | 1 | 3.37 | 5.75 | 0.615 | 0.9977 | 0.63 | 9.55 | +9.55 | 0.075 | 1.287 | 1.369 | below 0.100 | 59.5 | 27.5 | 20.9 | 61.9 |

On their extracted stages with the return wire, the rows run 4 to 18 % faster at their nulls than with 2 fF on the schematic stage, and no single capacitance per node would give that spread. The plan's families reach 1 GHz at a lower Nsource. Wn 3.5 um at Nsource 0.75 gives 1.00 GHz at its null with a supply change of 6.89 % and a reach ratio of 1.39, and Wn 3 um at Nsource 0.8 gives 1.03 GHz with 8.10 %.

### Attempt 3: one knob at a time around Wn 3 um

<!-- Generated by study/table.tcl from the results of study/run.tcl attempt3 on eb542bc, 2026-12-21 23:18 UTC. Do not edit. -->

Load: extracted stage cells (node wiring is that of their IN and OUT nets), with the return wire as a capacitor on the last node.

| Candidate | N | Wn (um) | a | Nswitch | Nsource | Lsource (um) | ap | M | diode | node wiring (fF) | return (fF) | null (V) | f (GHz) | spread (%) | supply (%) | supply, 1.08 to 1.32 V (%) | replica margin (V) | reach 80 C | reach -20 C | f low (GHz) | ring (uA) | bias (uA) | buffer (uA) | counter (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 3.0 | 2 | 1 | 3.77 | 6.00 | 0.610 | 1.0307 | 0.70 | 8.10 | +8.04 | 0.079 | 1.334 | 1.421 | below 0.100 | 79.3 | 34.9 | 20.9 | 61.8 |
| m4 | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 3.0 | 4 | 1 | 3.77 | 6.00 | 0.615 | 1.0365 | 0.67 | 8.50 | +8.50 | 0.082 | 1.321 | 1.407 | below 0.100 | 78.9 | 17.3 | 20.9 | 61.8 |
| m8 | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 3.0 | 8 | 1 | 3.77 | 6.00 | 0.625 | 1.0677 | 0.81 | 9.71 | +9.71 | 0.067 | 1.276 | 1.357 | below 0.100 | 78.7 | 8.9 | 20.9 | 61.8 |
| a12 | 3 | 3.00 | 1.2 | 3 | 0.8 | 0.50 | 3.0 | 2 | 1 | 3.62 | 5.97 | 0.615 | 1.1383 | 0.49 | 10.97 | +10.97 | 0.068 | 1.256 | 1.331 | below 0.100 | 72.5 | 31.5 | 20.9 | 61.8 |
| a10 | 3 | 3.00 | 1.0 | 3 | 0.8 | 0.50 | 3.0 | 2 | 1 | 3.53 | 6.05 | 0.620 | 1.2177 | 0.48 | 13.31 | +13.31 | 0.055 | 1.192 | 1.257 | below 0.200 | 68.0 | 29.4 | 20.9 | 61.9 |
| ap25 | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 2.5 | 2 | 1 | 3.77 | 5.89 | 0.600 | 0.9511 | 0.77 | 6.82 | +6.31 | 0.067 | 1.363 | 1.453 | below 0.100 | 79.8 | 36.2 | 20.9 | 61.9 |
| ap4 | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 4.0 | 2 | 1 | 3.81 | 6.26 | 0.620 | 1.1399 | 0.50 | 10.75 | +10.75 | 0.106 | 1.307 | 1.392 | below 0.100 | 78.4 | 32.8 | 20.9 | 61.8 |
| ap6 | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 6.0 | 2 | 1 | 3.90 | 6.86 | 0.640 | 1.3418 | 0.26 | 16.71 | +16.71 | 0.135 | 1.221 | 1.302 | below 0.100 | 76.3 | 29.6 | 21.1 | 61.7 |
| sw2 | 3 | 3.00 | 1.5 | 2 | 0.8 | 0.50 | 3.0 | 2 | 1 | 3.76 | 5.97 | 0.610 | 1.0245 | 0.67 | 8.44 | +8.42 | 0.076 | 1.314 | 1.390 | below 0.100 | 78.8 | 34.5 | 20.9 | 61.8 |
| d15 | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 3.0 | 2 | 1.5 | 3.77 | 6.00 | 0.605 | 0.8849 | 0.88 | 6.91 | +6.01 | 0.155 | 1.499 | 1.601 | below 0.100 | 76.7 | 41.9 | 21.0 | 61.9 |
| d075 | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 3.0 | 2 | 0.75 | 3.77 | 6.00 | 0.605 | 1.0607 | 0.48 | 8.17 | +8.17 | 0.037 | 1.318 | 1.403 | below 0.200 | 80.6 | 32.1 | 20.8 | 61.8 |
| ls04_s07 | 3 | 3.00 | 1.5 | 3 | 0.7 | 0.40 | 3.0 | 2 | 1 | 3.78 | 5.74 | 0.635 | 1.0328 | 0.75 | 7.33 | +7.33 | 0.066 | 1.328 | 1.414 | below 0.100 | 81.6 | 38.2 | 20.8 | 61.8 |
| ls06_s095 | 3 | 3.00 | 1.5 | 3 | 0.95 | 0.60 | 3.0 | 2 | 1 | 3.87 | 6.34 | 0.615 | 1.2438 | 0.12 | 16.49 | +16.49 | 0.049 | 1.160 | 1.227 | below 0.200 | 75.8 | 30.2 | 21.0 | 61.8 |
| w25_s095 | 3 | 2.50 | 1.5 | 3 | 0.95 | 0.50 | 3.0 | 2 | 1 | 3.50 | 5.81 | 0.620 | 1.2049 | 0.47 | 13.11 | +13.11 | 0.061 | 1.201 | 1.272 | below 0.200 | 68.4 | 29.5 | 20.9 | 61.9 |

At the same sizes, a larger M cuts the bias current (34.9 uA at M 2, 17.3 uA at M 4, 8.9 uA at M 8) and makes the ring a little faster and steeper (8.10 %, 8.50 % and 9.71 %). M 8 leaves the replica 67 mV, and M 4 was kept for its margin. A smaller a or a larger ap makes the ring faster and its supply response steeper, and ap 2.5 leaves the replica 67 mV. A larger diode factor slows the PMOS side and flattens the response (6.91 % at 0.88 GHz), at a cost in frequency that Nsource must win back, and a smaller one leaves the replica 37 mV. Nswitch 2 changes little. A 0.4 um source reaches the base's frequency with a flatter response (7.33 % against 8.10 %), and a 0.6 um one is worse on every figure. Wn 2.5 um is worse than Wn 3 um.

### Attempt 4: N of 5 and a folded row

<!-- Generated by study/table.tcl from the results of study/run.tcl attempt4 on eb542bc, 2026-12-21 23:28 UTC. Do not edit. -->

Load: extracted stage cells (node wiring is that of their IN and OUT nets), with the return wire as a capacitor on the last node.

| Candidate | N | Wn (um) | a | Nswitch | Nsource | Lsource (um) | ap | M | diode | node wiring (fF) | return (fF) | null (V) | f (GHz) | spread (%) | supply (%) | supply, 1.08 to 1.32 V (%) | replica margin (V) | reach 80 C | reach -20 C | f low (GHz) | ring (uA) | bias (uA) | buffer (uA) | counter (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| m4_fold | 3 | 3.00 | 1.5 | 3 | 0.8 | 0.50 | 3.0 | 4 | 1 | 3.77 | 2.00 | 0.620 | 1.1508 | 0.63 | 10.52 | +10.52 | 0.074 | 1.273 | 1.352 | below 0.100 | 73.9 | 15.6 | 21.0 | 61.8 |
| n5_w2_s13 | 5 | 2.00 | 1.5 | 3 | 1.3 | 0.50 | 3.0 | 4 | 1 | 3.37 | 10.05 | 0.590 | 0.6697 | 0.88 | 6.57 | +6.41 | 0.119 | 1.329 | 1.413 | below 0.100 | 110.5 | 30.5 | 20.5 | 61.9 |
| n5_w2_s16 | 5 | 2.00 | 1.5 | 3 | 1.6 | 0.50 | 3.0 | 4 | 1 | 3.40 | 10.49 | 0.590 | 0.8167 | 0.77 | 10.80 | +10.80 | 0.115 | 1.200 | 1.263 | below 0.200 | 110.8 | 27.8 | 20.5 | 61.9 |
| n5_w15_s16 | 5 | 1.50 | 1.5 | 3 | 1.6 | 0.50 | 3.0 | 4 | 1 | 3.24 | 9.57 | 0.595 | 0.7353 | 0.81 | 10.62 | +10.62 | 0.110 | 1.204 | 1.271 | below 0.100 | 90.8 | 25.5 | 20.5 | 61.9 |
| n5_w15_s20 | 5 | 1.50 | 1.5 | 3 | 2.0 | 0.50 | 3.0 | 4 | 1 | 3.26 | 9.96 | 0.590 | 0.8826 | 0.69 | 15.05 | +15.05 | 0.113 | 1.103 | 1.152 | below 0.200 | 90.9 | 22.9 | 20.5 | 61.9 |

Five stages draw more current at a lower frequency than three, and their supply response is steeper at the same frequency, because each stage must switch faster and is starved less. The return wire of a five-stage row is about 10 fF. The folded row takes the return wire of the base from 6.0 to 2.0 fF, and the same stage then runs 11 % faster with 7 % less ring and bias current. Its supply change follows its frequency as the straight rows' does, so a folded row buys frequency, which a smaller Nsource can turn into flatness or current. The block's issue decides whether to draw one.

### Attempt 5: M 4 near 1 GHz

<!-- Generated by study/table.tcl from the results of study/run.tcl attempt5 on eb542bc, 2026-12-21 23:33 UTC. Do not edit. -->

Load: extracted stage cells (node wiring is that of their IN and OUT nets), with the return wire as a capacitor on the last node.

| Candidate | N | Wn (um) | a | Nswitch | Nsource | Lsource (um) | ap | M | diode | node wiring (fF) | return (fF) | null (V) | f (GHz) | spread (%) | supply (%) | supply, 1.08 to 1.32 V (%) | replica margin (V) | reach 80 C | reach -20 C | f low (GHz) | ring (uA) | bias (uA) | buffer (uA) | counter (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| w35_s075 | 3 | 3.50 | 1.5 | 3 | 0.75 | 0.50 | 3.0 | 4 | 1 | 4.80 | 6.04 | 0.610 | 1.0029 | 0.73 | 7.23 | +6.71 | 0.090 | 1.378 | 1.469 | below 0.100 | 89.4 | 19.3 | 20.9 | 61.9 |
| w35_s073 | 3 | 3.50 | 1.5 | 3 | 0.73 | 0.50 | 3.0 | 4 | 1 | 4.80 | 6.01 | 0.610 | 0.9769 | 0.80 | 6.79 | +6.11 | 0.090 | 1.393 | 1.486 | below 0.100 | 89.5 | 19.5 | 20.9 | 61.9 |
| w35_ls04_s066 | 3 | 3.50 | 1.5 | 3 | 0.66 | 0.40 | 3.0 | 4 | 1 | 4.82 | 5.77 | 0.640 | 1.0302 | 0.83 | 7.03 | +6.90 | 0.069 | 1.341 | 1.427 | below 0.100 | 92.0 | 21.1 | 20.8 | 61.9 |
| w3_s078 | 3 | 3.00 | 1.5 | 3 | 0.78 | 0.50 | 3.0 | 4 | 1 | 3.77 | 5.98 | 0.615 | 1.0085 | 0.76 | 7.98 | +7.81 | 0.083 | 1.336 | 1.425 | below 0.100 | 79.1 | 17.5 | 20.9 | 61.9 |
| w4_a12_s068 | 3 | 4.00 | 1.2 | 3 | 0.68 | 0.50 | 3.0 | 4 | 1 | 4.05 | 6.31 | 0.610 | 1.0295 | 0.75 | 7.60 | +7.21 | 0.087 | 1.360 | 1.448 | below 0.100 | 90.4 | 19.4 | 20.9 | 61.8 |

Every candidate of this attempt but one meets every budget. The 0.4 um source runs 3.02 % above 1 GHz at its null, just outside the 3 % that a smaller Nsource would win back, and w35_s073 sits 2.3 % below it. Wn 3.5 um at Nsource 0.75 (w35_s075) is the one chosen. It is 0.3 % from 1 GHz at its null, its supply change and current leave 4.8 points and 41 uA of the budgets, and its reach ratio is 10 % above the budget. The 0.4 um source is as flat but draws more current and leaves the replica 69 mV, and Wn 3 and 4 um are steeper.

## Time step

<!-- Generated by study/step.tcl attempt5 w35_s075 on eb542bc, 2026-12-21 23:44 UTC. Do not edit. -->

| Maximum step (ps) | f (GHz) | f at half the step (GHz) | change (%) |
|---|---|---|---|
| 20.00 | 0.998188 | 0.999509 | -0.1322 |
| 10.00 | 0.999509 | 0.999837 | -0.0328 |
| 5.00 | 0.999837 | 0.999919 | -0.0082 |
| 4.00 | 0.999876 | 0.999929 | -0.0053 |
| 3.00 | 0.999908 | 0.999952 | -0.0044 |
| 2.50 | 0.999919 | 0.999957 | -0.0038 |
| 2.00 | 0.999929 | 0.999964 | -0.0036 |
| 1.50 | 0.999952 | 0.999993 | -0.0041 |
| 1.00 | 0.999964 | 1.000014 | -0.0050 |

Largest step that halving moves by less than 0.1 %: 5.00 ps.

## What was not tried

- A source-gate bias that falls as VDD rises. The supply row is met with margin without it, and every simple form of it either draws DC current through the VCTRL pin (review finding 14) or needs an amplifier, which is not among this release's blocks.
- The sf and fs corners and the crossings of the specification's ranges. The block's tune and freq testbenches were run there later (`doc/crossings.md`).
- Mismatch. The stretch row mismatch_spread is measured on the extracted block.
- N of 7 and 9, a above 1.5, Lsource below 0.4 um or above 0.6 um, and M between 4 and 8.
- A folded row drawn in layout. Attempt 4 only shortens the return wire estimate.
- The extracted row with its real return wire, which the block's issue draws.

## Running the study

You run an attempt with `tclsh study/run.tcl attempt5` from the repository root, after `make views` has built `tspc_toggle`'s netlist. It uses every core unless you set `ILLTOC_JOBS`, and its runs are in `build/study/runs/ATTEMPT/`. The block record is written with `tclsh study/record.tcl ATTEMPT CANDIDATE`, the step table with `tclsh study/step.tcl ATTEMPT CANDIDATE`, and the comparison of node loads with `tclsh study/crosscheck.tcl` after `make views`. An attempt of five candidates takes about 5 minutes on 8 cores.
