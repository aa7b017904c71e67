# Layout generators

Every cell is drawn by a Magic Tcl script under `layout/` from the same sizes as its schematic. The transistors come from the kit's device generators (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`), one finger each, with no via stacks and no guard ring. The scripts add the routing, the rails with their taps, the N-well and the port labels, all in the top cell.

You build a layout through the Makefile, for example `make build/gds/ring_stage_draft_low.gds`. Magic runs in batch on `layout/build.tcl`, which reads the cell name, the generator, the record and the parking polarity from the environment, draws the cell, runs Magic's own DRC as a first check and writes the GDS. The log is in `build/magic/CELL/magic.log`, and its lines that start with `layout:` give the cell size, the Magic DRC count and the height of every track.

## Columns

`layout/columns.tcl` builds a cell as a row of columns. A column is a stack of NMOS devices standing on the VSS rail and a stack of PMOS devices hanging from the VDD rail, joined at the column's middle net. This is the shape of an inverter with series devices on each side, which covers the ring stage, the TSPC stages, keepers and output inverters.

Each device is turned so that its width runs along x, its gate contact sits on the left and its diffusion contacts lie above and below the gate. Stacked devices are joined by metal 1 straps between their contacts. Every gate and every middle net reaches a vertical metal 2 lane beside its column, gates on the left and the middle net on the right, and every net other than the rails runs on one horizontal metal 3 track across the cell. Gates of the same net in one column share a lane.

| Quantity | Value |
|---|---|
| rail height (metal 1, over a tap) | 0.5 um |
| rail to first diffusion | 0.45 um |
| diffusion to diffusion in a stack | 0.3 um |
| NMOS to PMOS gap (N-well edge in the middle) | 1.0 um |
| via landing on each metal | 0.3 um square |
| lane and track pitch | 0.54 um |

A cell script passes these options to `columns::build`:

| Option | Meaning |
|---|---|
| `ports` | nets that are ports, each with the edge its track runs to (`left`, `right` or `both`); VDD and VSS are labelled on their rails |
| `shared` | pairs of nets that take one track height, one from the left edge and one to the right |
| `order` | nets, bottom to top, whose tracks are spread evenly over the cell, so that variants of a cell keep the same track heights |
| `labels` | middle nets that get an internal label, so that benches can probe them after extraction |

## Ring stage

`layout/ring_stage.tcl` draws one stage from a record. The main column holds, from VSS up, the NMOS switch (GATE), the NMOS source (VCTRL) and the inverter NMOS (IN), and from VDD down the PMOS switch (GATE_B), the PMOS source (VBP) and the inverter PMOS (IN), with OUT in the middle. A second column holds the parking device, an NMOS to VSS gated by GATE_B when the stage parks low and a PMOS to VDD gated by GATE when it parks high.

IN enters on the left edge and OUT leaves on the right edge on one metal 3 track, so stages abut in a row. VCTRL, VBP, GATE and GATE_B run from edge to edge on metal 3, and the rails run from edge to edge on metal 1. Because the tracks are ordered, a stage parked low and one parked high from the same record have the same track heights and the same height, so they can alternate in a row. Place the next stage at the right edge of the previous one's bounding box. A row of ring_stage_draft_low and ring_stage_draft_high placed so was clean in the kit's DRC deck in a scratch `signoff run --only drc` outside CI, and CI will check such rows once the block is drawn.

| Cell | Record | Parks | Size (um) |
|---|---|---|---|
| ring_stage_draft_low | draft | low | 13.24 by 9.70 |
| ring_stage_draft_high | draft | high | 13.44 by 9.70 |
| ring_stage_min_high | smallest | high | 9.24 by 9.08 |
| ring_stage_max_low | largest | low | 40.73 by 12.70 |

The sizes are those that `make layouts` printed in `.ci/run` on a clean clone of commit 1d945fe. Sign-off reported areas of 132.35, 134.40, 86.67 and 529.55 um2 in the same run. They are a little larger than width times height, because the N-well reaches 0.3 um past the top rail.

`layout/tspc_toggle.tcl` draws the counter's bit 0 in seven columns with fixed sizes. It is 24.03 um by 7.85 um, and sign-off gives it 195.89 um2 in the same run (see `doc/tspc_toggle.md`).

## Limits

Every device is one finger, so a wide device makes a wide cell. The largest record has a 32 um PMOS switch and a 32 um PMOS source, and its stage is 40.7 um wide. Multi-finger devices need straps across fingers, which the column builder does not draw yet.

The lanes on the left of the main column take about 2.7 um of width. Tracks placed at the height of a gate would save them, and the area row (a stretch row for the block) may need that later.
