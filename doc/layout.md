# Layout generators

Every cell is drawn by a Magic Tcl script under `layout/` from the same sizes as its schematic. The transistors come from the kit's device generators (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`), with no via stacks and no guard ring. A device up to 5 um wide is one finger, and a wider one is drawn with fingers. The scripts add the routing, the rails with their taps, the N-well and the port labels, all in the top cell.

You build a layout through the Makefile, for example `make build/gds/ring_stage_draft_low.gds`. Magic runs in batch on `layout/build.tcl`, which reads the cell name, the generator, the record and the parking polarity from the environment, draws the cell, runs Magic's own DRC as a first check and writes the GDS. The log is in `build/magic/CELL/magic.log`, and its lines that start with `layout:` give the cell size, the Magic DRC count and the height of every track.

## Columns

The column builder builds a cell as a row of columns. A column is a stack of NMOS devices standing on the VSS rail and a stack of PMOS devices hanging from the VDD rail, joined at the column's middle net. This is the shape of an inverter with series devices on each side, which covers the ring stage, the TSPC stages, keepers and output inverters.

Each device is turned so that its width runs along x, its gate contact sits on the left and its diffusion contacts lie above and below the gate. Stacked devices are joined by metal 1 straps between their contacts. Every gate and every middle net reaches a vertical metal 2 lane beside its column, gates on the left and the middle net on the right, and every net other than the rails runs on one horizontal metal 3 track across the cell. Gates of the same net in one column share a lane.

The builder is split into four files, which `layout/build.tcl` sources in this order:

| File | Contents |
|---|---|
| `layout/paint.tcl` | the builder's rules and drawing primitives (boxes, vias, straps, taps) |
| `layout/devices.tcl` | devices from the kit generators, their contacts, turning and placing, finger bars |
| `layout/columns.tcl` | `columns::build`: device stacks, joins along each stack, middle nets, ties |
| `layout/tracks.tcl` | gate and middle lanes, metal 3 tracks, rails, ties and port labels |

| Quantity | Value |
|---|---|
| rail height (metal 1, over a tap) | 0.5 um |
| rail to first diffusion | 0.45 um |
| diffusion to diffusion in a stack | 0.3 um |
| NMOS to PMOS gap (N-well edge in the middle) | 1.0 um |
| via landing on each metal | 0.3 um square |
| lane and track pitch | 0.54 um |
| widest finger | 5 um |
| finger bars (metal 2), width and pitch | 0.3 um, 0.54 um |
| stack length beyond which a column gets its own tie | 18 um |

A cell script passes a list of columns and these options to `columns::build`. A device in a column is `{name width length gate fingers}` in um, where width is the total over all fingers and fingers may be left out for one finger.

| Option | Meaning |
|---|---|
| `ports` | nets that are ports, each with the edge its track runs to (`left`, `right` or `both`); VDD and VSS are labelled on their rails |
| `shared` | pairs of nets that take one track height, one from the left edge and one to the right |
| `order` | nets, bottom to top, whose tracks are spread evenly over the cell, so that variants of a cell keep the same track heights |
| `labels` | middle nets that get an internal label, so that benches can probe them after extraction |
| `height` | the cell's height in um, at least what its stacks need. The extra height goes between the NMOS and PMOS stacks, so a cell can take the height and the track heights of a cell it abuts. |

A gate or a middle net on VDD or VSS takes a metal 2 lane to its rail instead of a track. A column whose `middle` is two nets, NMOS first, is split: its stacks are not joined, and each stack's far end leaves on its own net. The bias cell uses a split column to stand its two MOS capacitors one above the other.

## Fingers

`illtoc::record::devices` gives every stage device its total width, length and finger count. The count is the fewest fingers of at most 5 um. The finger width is the width over the count, rounded to the nearest 5 nm step, and the total is the count times the finger width, so it can move from the record's width by up to half a grid step per finger. The largest record's 32 um PMOS switch, for example, becomes 7 fingers of 4.57 um, 31.99 um in all. The schematic passes the count to each device as `ng`, and the layout passes it to the kit generator as `nf`. The parking devices are always one finger at the kit minimum.

A device with fingers is turned like a single finger, so its fingers lie one above the other in the stack and its diffusion contacts alternate between its two nets. The generator joins the gates of the fingers with metal 1 over their poly contacts, and the gate lane meets that strap. The contacts of each net are joined by a vertical metal 2 bar over the device, with a via on every contact. The nets of a stack are counted from the rail, and even nets take their bar over the west end of the contacts and odd nets 0.54 um further right, so neighbouring nets never share a bar.

With an odd finger count, the two end contacts belong to different nets, and the device is strapped to its neighbours on metal 1 as a single finger is. With an even count, both end contacts belong to the net nearer the rail. The bar of the far net then runs on past the end contact to a via on the next device's near contact, where the end contacts are left unstrapped. At the end of a stack it runs to a via on the middle net's metal 1 wire in the well gap. Where the next device is too narrow to hold the via, its contact's metal 1 is extended to it. A cell in which no device has fingers is drawn exactly as before fingers were added.

A column whose stack reaches further than 18 um from its rail's tap gets a tie of its own, which keeps the kit's latch-up rules (LU.a and LU.b, at most 20 um from any source or drain diffusion to a tie of its well or substrate) with a margin. The tie is a tap strip beside the stack, from the rail to the far end of the stack, under a metal 1 strap joined to the rail. The middle lane moves right to make room for it. Only ring_stage_max_low has one, beside its PMOS stack, in which the seven fingers of the 2 um long PMOS source alone take 17 um.

Sign-off LVS compares the total width of each device, not its finger count, because parallel fingers are merged first and the kit's netgen set-up drops `ng`. The schematic and the layout get the same count only because both read it from `illtoc::record::devices`.

## Ring stage

`layout/ring_stage.tcl` draws one stage from a record. The main column holds, from VSS up, the NMOS switch (GATE), the NMOS source (VCTRL) and the inverter NMOS (IN), and from VDD down the PMOS switch (GATE_B), the PMOS source (VBP) and the inverter PMOS (IN), with OUT in the middle. A second column holds the parking device, an NMOS to VSS gated by GATE_B when the stage parks low and a PMOS to VDD gated by GATE when it parks high.

IN enters on the left edge and OUT leaves on the right edge on one metal 3 track, so stages abut in a row. VCTRL, VBP, GATE and GATE_B run from edge to edge on metal 3, and the rails run from edge to edge on metal 1. Because the tracks are ordered, a stage parked low and one parked high from the same record have the same track heights and the same height, so they can alternate in a row. Place the next stage at the right edge of the previous one's bounding box. A row of ring_stage_draft_low and ring_stage_draft_high placed so was clean in the kit's DRC deck in a scratch `signoff run --only drc` outside CI. A row of ring_stage_wide_low and a copy of it parked high, alternating four stages long, was clean in Magic's full DRC style and in the kit's deck, in a scratch check on the working tree on top of commit a7f7326. The block (below) abuts ring_stage_low and ring_stage_high in this way, and CI checks it in every run.

| Cell | Record | Parks | Fingers (NMOS switch, PMOS switch, PMOS source) | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| ring_stage_draft_low | draft | low | 1, 1, 1 | 13.24 by 9.70 | 132.35 |
| ring_stage_draft_high | draft | high | 1, 1, 1 | 13.44 by 9.70 | 134.40 |
| ring_stage_min_high | smallest | high | 1, 1, 1 | 9.24 by 9.08 | 86.67 |
| ring_stage_max_low | largest | low | 2, 7, 7 | 13.91 by 33.44 | 469.15 |
| ring_stage_wide_low | wide | low | 2, 3, 2 | 13.24 by 12.11 | 164.25 |
| ring_stage_low | block (`sizing/ring_timebase.tcl`) | low | 3, 4, 2 | 12.68 by 13.64 | 176.69 |
| ring_stage_high | block | high | 3, 4, 2 | 12.88 by 13.64 | 179.55 |

The wide record (`tests/cases/record_wide.tcl`) holds the stage study's starting point: a 9 um NMOS switch, a 13.5 um PMOS switch, a 6.3 um PMOS source and a 4.5 um inverter PMOS. In the largest record, the NMOS source and the inverter PMOS are two fingers as well.

The sizes are those that `make views` printed, and the areas those that `signoff run signoff/ring_timebase.toml --only drc,lvs,pex -j 2` reported, both on the working tree on top of commit a7f7326, and for the block's two cells on commit 97a91af. The areas are a little larger than width times height, because the N-well reaches 0.3 um past the top rail. The draft and smallest cells and tspc_toggle are the same, shape for shape, as those built from commit a7f7326 (compared with `strmxor`).

## Bias

`layout/ring_bias.tcl` draws the bias branch from a record, with the sizes of `illtoc::record::bias_devices`. The split column holds the 4 by 4 um NMOS capacitor on VCTRL under the 4 by 4 um PMOS capacitor on VBP. The main column holds, from VSS up, the replica of the NMOS switch (gate on VDD) and the NMOS replica source (VCTRL), and from VDD down the replica of the PMOS switch (gate on VSS) and the diode PMOS, with VBP in the middle. The cell takes the stage's height and track order, so its VCTRL and VBP tracks meet the stages' when the two abut. From the block record it is 16.58 by 13.64 um, and sign-off gives it 231.13 um2.

## Block

`layout/ring_timebase.tcl` draws the whole block in one Magic run. It draws both stage cells, the bias and bit 0 with their own generators, reads the kit's standard cells from the kit's GDS after `gds readonly true`, and places everything in two rows.

| Row | From left to right |
|---|---|
| ring row, on the VSS rail at y = 0 | stages 0 to N-1 (parked low, high, low), the bias, a gap for the VSS strap of at least 1.8 um, bit 0 (`tspc_toggle`) |
| kit row, upright above the ring row | the gate driver (`sg13g2_inv_2`), GATE's inverter (`sg13g2_inv_1`) and the stop gate (`sg13g2_nand2_2`), the tap buffer (`sg13g2_inv_1`, `sg13g2_inv_2`), R2's inverter (`sg13g2_inv_1`), the hold flop and bits 1 to 4 (`sg13g2_dfrbp_1`) |

The ring and the bias run from their own supply, VDDA, and everything else from VDD, so that a testbench can read the ring's current apart from the counter's. NWells on different nets must lie 1.8 um apart (NW.b1), which sets the least strap gap between the bias and bit 0. The kit row is longer than the ring row, so bit 0 is placed far enough out that the kit row ends 0.36 um before the VDD strap at bit 0's right edge, and the gap is wider. The kit row stands upright, so its VSS rail faces the ring's VDDA rail and its NWell lies 2.14 um above the ring's. It is lifted 0.7 um off the ring row, because the ties of the kit inverters must keep 0.24 um from the ring's NWell (NW.f). The stage tracks (metal 3) meet by abutment. The block's own wiring runs vertically on metal 4 and along the kit row on metal 3 and metal 2:

| Net | Route |
|---|---|
| R(N-1) to R0 (return wire) | metal 4 from the last stage's OUT track down to the VSS rail, along the row over the rail, and up to the first stage's IN track |
| EN, GATE_B | metal 4 from the stage tracks (the track named GATE in the stage cells carries EN) up to the gate driver and the stop gate |
| GATE | metal 4 along the kit row, over the tap buffer's pins, from GATE's inverter to the hold flop's D |
| HOLD_B | metal 3 along the top of the kit row from the hold flop's Q_N to the stop gate |
| R2, R2_B | metal 4 from the return wire up to R2's inverter, and metal 2 from it to the hold flop's CLK |
| R0 to CK | metal 4 from the R0 track up to the tap buffer, then metal 3 along the kit row and metal 4 down to bit 0's CK track |
| RESET_B | metal 3 along the kit row over the flops, metal 4 down to bit 0 |
| Q0_B to Q4_B | metal 3 along the kit row from each bit's Q_N to the next bit's CLK; D is tied to Q_N on metal 2 inside each flop |
| VSS | the ring row's rail, and metal 4 in the strap gap up to the kit row's VSS rail |
| VDDA | the ring row's VDD rail, from stage 0 to the end of the bias |
| VDD | the kit row's VDD rail along the top, metal 1 straps from bit 0's VDD rail up to a bar above bit 0, and metal 1 from the bar up to the top rail past the end of the kit row |

Every port is labelled in the top cell: VDD, VDDA and VSS on metal 1, VCTRL, RESET_B and Q0 on metal 3, GATE on metal 4, Q1 to Q4 on metal 2 over each flop's Q. The ring nodes R0 to R(N-1), VBP, CK and EN carry labels in the top cell too, so benches can probe them after extraction (`v(xdut.r0)`). With the retimed stop the block is 87.56 by 18.34 um, against 80.64 um before, and sign-off gives it 1620.8 um2, which misses the specification's 1500 um2 stretch row. The hold flop is the cell that does not fit: the kit row had about 9 um free beside the gate driver and 8.6 um at its end, and the flop is 13.92 um wide.

`layout/tspc_toggle.tcl` draws the counter's bit 0 in seven columns with fixed sizes, every device one finger. It is 24.03 um by 7.85 um, and sign-off gives it 195.89 um2 in the same run (see `doc/tspc_toggle.md`).

## Limits

Fingers stand one above the other, so a device with many fingers makes a tall stack, and a long one makes it taller still. The largest record's stage is now 13.9 um wide and 33.4 um tall, where it was 40.7 um wide with single fingers, and it needs its own well tie.

The lanes on the left of the main column take about 2.7 um of width. Tracks placed at the height of a gate would save them, and the area row (a stretch row for the block) may need that later.
