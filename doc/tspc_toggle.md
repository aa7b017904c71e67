# tspc_toggle

`tspc_toggle` is bit 0 of the time base's ripple counter. It is a positive-edge true-single-phase-clock flop whose D input is its own stored node S, so S toggles on every rising CK edge. Stage 1 makes X = not S while CK is low. Stage 2 precharges Y while CK is low and evaluates Y = not X while CK is high. Stage 3 drives S = not Y while CK is high. Q is an inverter of S and QB an inverter of Q, so the outside never loads S. QB clocks bit 1, a kit `sg13g2_dfrbp_1`.

| Port | Direction | Function |
|---|---|---|
| CK | input | clock, toggles on the rising edge |
| RESET_B | input | low clears the cell (Q = 0, QB = 1) |
| Q | output | bit 0 |
| QB | output | complement of Q, clocks bit 1 |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Parked clock

While CK is parked low, X and Y are driven and only S floats. S therefore carries a weak keeper, an inverter from Q back to S with 0.15/1.0 um devices. Stage 3 overpowers it in DC at all five process corners, 1.08 to 1.32 V and -20 to 80 C: S reaches at least 0.963 VDD when written high, at most 0.014 VDD when written low, and at least 0.883 VDD under reset alone. These figures come from DC runs on the schematic made while the cell was sized, which CI does not repeat.

RESET_B low pulls S high through a PMOS. Stage 3's pull-down carries a third series NMOS gated by RESET_B. Without it, reset asserted while CK is high after an edge that set S low makes the reset PMOS fight two conducting NMOS, S stays at 0.10 to 0.18 VDD and 46 to 142 uA flow while reset is held.

You must park CK low. With CK parked high after an edge that left S = 1, Y floats and leaks, and Q flips after 2.9 us at ff, 1.32 V, 80 C. You must also release RESET_B with CK low, because stage 3 completes a pending evaluation at the release and the count is then one too high. The ring parks its counter tap low and releases reset while parked, so neither case arises in the block.

## Devices

Every device is one finger. Nets are given as drain, gate, source and bulk.

| Device | Type | W (um) | L (um) | Nets |
|---|---|---|---|---|
| MP1_D | pmos | 0.9 | 0.13 | X_STACK S VDD VDD |
| MP1_CK | pmos | 0.9 | 0.13 | X CK X_STACK VDD |
| MN1_D | nmos | 0.35 | 0.13 | X S VSS VSS |
| MP2_CK | pmos | 0.7 | 0.13 | Y CK VDD VDD |
| MN2_X | nmos | 0.9 | 0.13 | Y X Y_STACK VSS |
| MN2_CK | nmos | 0.9 | 0.13 | Y_STACK CK VSS VSS |
| MP3_Y | pmos | 1.2 | 0.13 | S Y VDD VDD |
| MN3_CK | nmos | 0.9 | 0.13 | S CK S_STACK1 VSS |
| MN3_Y | nmos | 0.9 | 0.13 | S_STACK1 Y S_STACK2 VSS |
| MN3_RST | nmos | 0.9 | 0.13 | S_STACK2 RESET_B VSS VSS |
| MP_RST | pmos | 0.4 | 0.13 | S RESET_B VDD VDD |
| MP_KEEP | pmos | 0.15 | 1.0 | S Q VDD VDD |
| MN_KEEP | nmos | 0.15 | 1.0 | S Q VSS VSS |
| MP_Q | pmos | 1.0 | 0.13 | Q S VDD VDD |
| MN_Q | nmos | 0.6 | 0.13 | Q S VSS VSS |
| MP_QB | pmos | 0.84 | 0.13 | QB Q VDD VDD |
| MN_QB | nmos | 0.56 | 0.13 | QB Q VSS VSS |

The layout (`layout/tspc_toggle.tcl`) draws seven columns: the three stages, the reset PMOS, the keeper and the two output inverters. S, X and Y are labelled in the top cell, so a bench can probe `v(xdut.s)` after extraction.

## Benches

Both benches drive CK from a pulse source through `sg13g2_inv_1` and `sg13g2_inv_2`, as the block's tap buffer does, and load QB with the clock pin of one `sg13g2_dfrbp_1` and Q with one `sg13g2_inv_1`.

| Bench | Figure | What it does |
|---|---|---|
| `benches/tspc.sp` | `f_max_ghz` | Runs 1, 2, 3, 4, 5, 6, 8 and 10 GHz, then four bisection steps above the highest frequency below which every listed one passed. A frequency passes when Q and QB each cross mid-rail exactly once in each of 16 one-period windows and reach 10 % and 90 % of VDD in every two periods. It prints 0 when nothing passes, and no figure at all when a transient stops early. |
| `benches/tspc_hold.sp` | `droop_v`, `toggled` | Resets the cell, parks CK for 100 us, gives one clock pulse and parks CK for 100 us more. `droop_v` is the worst distance of Q, QB and S from their rails over both windows. `toggled` is 1 only if the pulse moved all three to the opposite rails, and is printed only with `droop_v`. |

| Row | Figure | Limit | Corners |
|---|---|---|---|
| tspc_speed | tspc.f_max_ghz | at least 2.0 GHz | tt, ss, ff |
| tspc_hold | tspc_hold.droop_v | at most 0.3 V | ss 1.08 V and ff 1.32 V, both at 80 C |
| tspc_hold_toggled | tspc_hold.toggled | 1 | as tspc_hold |

## Results

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| f_max_ghz | tt, 1.2 V, 27 C | 6.125 | 4.8125 |
| f_max_ghz | ss, 1.08 V, 80 C | 3.9375 | 2.875 |
| f_max_ghz | ff, 1.32 V, -20 C | 8.875 | 7.5 |
| droop_v (V) | ss, 1.08 V, 80 C | 0.0043 | 0.0125 |
| droop_v (V) | ff, 1.32 V, 80 C | 0.0020 | 0.0074 |
| toggled | ss and ff, 80 C | 1 | 1 |

The schematic column is from `signoff sim BENCH --schematic` runs of the same decks on a scratch configuration, made while the cell was sized, and the extracted column is from the `signoff run signoff/ring_timebase.toml` that `.ci/run` made on a clean clone of commit 1d945fe on 2026-12-21 (RC extraction, with the kit cells of the bench extracted by Magic too). Extraction costs about 27 % of the speed at ss, and the row still holds by 44 %.

On the schematic at 1 GHz and tt, cell and buffer draw 44.7 uA, against the 50 uA that the block's current budget gives the buffer and bit 0. Clock-to-Q is 110 to 141 ps at tt and 171 to 218 ps at ss.

## Limits of the cell

Above f_max the first failure is swing: at ss, Q still divides by two up to 4.5 GHz but its low level stays at 0.23 to 0.32 V. Above that the count is wrong (Q crosses 0.69 times per period at 5 GHz), and at 8 GHz the kit buffer no longer swings.

Slow clock edges make the cell toggle on both edges. Driven straight from a source, it does so once the ramp reaches 800 ps at ff, 80 C. The kit buffer gives 21 to 41 ps edges, so it must stay between the starved ring tap and the cell.

A runt clock pulse either does nothing or toggles the cell. Near the threshold at tt (a 37.37 ps pulse into the buffer), Q sat at 0.66 V for 2 ns before it resolved. The block's stop-phase check (`tot.stop_errors`) is where this is judged after extraction.

## Tests of the benches

`tests/benches.test` runs both decks on stand-in cells from `tests/cases/` (behavioural toggle flops with a known droop, swing or failure) and checks what they print. It covers a divider at 95 % swing, one whose Q loses its swing between 7.19 and 7.2 GHz (the search must end at 7.125 GHz), a QB at 85 % swing, a Q that follows CK, a stuck cell, the worst droop in either window and on either node, a droop just inside and just past 0.3 V, and missing, garbled and unsolvable netlists, which must end in an ngspice error with no figure. It does not cover a cell that fails at a low frequency and passes at a higher one, nor a droop shorter than the hold bench's 20 ns step.
