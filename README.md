# Illtoc

Illtoc sizes gated ring-oscillator time bases for time-over-threshold converters on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V), and signs off the blocks it sizes. A sizing record, one Tcl dict, parameterises the xschem schematics, the ngspice benches and the Magic layout generators, so that every view of a block is built from the same sizes.

The first block is `ring_timebase`, a current-starved single-ended ring gated by the ToT pulse and followed by a 5-bit ripple counter. Its stage and bias were chosen by a topology study at schematic level (`doc/topology_study.md`), which wrote the block's sizing record `sizing/ring_timebase.tcl`. In this release the block is drawn whole, with DRC, LVS and extraction in every CI run, and its reach over the VCTRL range at 27 points of corner, supply and temperature, its supply current, its frequency over temperature and supply, and the hold of its stored code are measured on the extracted netlist, as is the code that a gate of known width leaves, with its INL, DNL and the stop-phase sweep (`doc/ring_timebase.md`, `doc/reach.md`, `doc/temperature_supply_hold.md`, `doc/tot.md`). These cells are drawn and signed off:

| Cell | What it is | Built from |
|---|---|---|
| `ring_timebase` | the block: three stages, the bias, the gate driver with its retimed stop, the tap buffer and the 5-bit counter | `sizing/ring_timebase.tcl` |
| `ring_bias` | the block's bias branch with its MOS capacitors | `sizing/ring_timebase.tcl` |
| `ring_stage_low`, `ring_stage_high` | the block's stage at its record's sizes, parked low and parked high | `sizing/ring_timebase.tcl` |
| `ring_stage_draft_low`, `ring_stage_draft_high` | one ring stage at the draft record, parked low and parked high | `tests/cases/record_draft.tcl` |
| `ring_stage_min_high`, `ring_stage_max_low` | one ring stage at the smallest and largest sizes the search may choose | `tests/cases/record_min.tcl`, `record_max.tcl` |
| `ring_stage_wide_low` | one ring stage at the stage study's starting point, with its switches and PMOS source in fingers, parked low | `tests/cases/record_wide.tcl` |
| `tspc_toggle` | the counter's bit 0, a TSPC toggle flop with a keeper (`doc/tspc_toggle.md`) | fixed sizes |

The other records are fixed test inputs in `tests/cases/` that hold sizes only. The sizing tool that will write records from a specification is not built yet. Its first parts run in every build: the fit of the kit's devices at every corner that all its predictions start from (`doc/fit.md`), and the three delay models of the reference thesis held against ngspice on plain rings of 3 to 9 stages (`doc/model_study.md`). `signoff/pending` lists the rest with every other open item.

## Commands

Run everything from the repository root.

| Command | What it does |
|---|---|
| `make` | fits the kit's devices at every corner (`build/fit/`), compares the delay models with ngspice (`build/compare/`), and builds every netlist and layout from source into `build/` |
| `make fit` | the device fit alone: DC sweeps and capacitances of sg13_lv_nmos and sg13_lv_pmos in ngspice at the five corners, and the fitted parameters of the three delay models (`doc/fit.md`) |
| `make compare` | the fit, then 36 plain rings in ngspice against the square law, the minimum-inverter model and the short-channel model, written to `build/compare/model_study.md` (`doc/model_study.md`) |
| `make check` | runs the device fit, the model comparison and the tool's tests, which hold the short-channel model to the specification's mark, builds every view, then runs `signoff run` on each configuration in `signoff/` |

`.ci/run` does what CI does on a fresh machine: it installs the Debian packages it needs (tcllib, make), makes `$HOME/.xschem`, runs `make check`, prints `signoff/pending`, the cores it had and the minutes it took, and ends with a line `N passed, N failed`.

The machine must provide Magic, xschem, ngspice, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) and the `signoff` command. The Makefile sets `PDK=ihp-sg13g2` for every tool it calls.

## Sign-off

Sign-off is the installed `signoff` command, which the project needs and does not contain. It runs the kit's KLayout DRC deck, Magic extraction with netgen LVS, RC extraction and the benches on the extracted netlists, and holds every figure against the specification table. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

The configurations are `signoff/ring_timebase.toml` and `signoff/diff_ring.toml`. Each includes its locked specification table (`signoff/NAME.limits.toml`), which is a copy of the lead's locked file and is never edited. Project rows, such as the TSPC speed and hold rows, are added in the configuration itself.

## Views

| View | Source | Built into |
|---|---|---|
| schematic | `xschem/*.sch`, stage sizes through `tcleval()` of `build/sizing/CELL.xschem.tcl` | `build/netlist/CELL.spice` |
| layout | `layout/*.tcl`, run in Magic with the kit's magicrc | `build/gds/CELL.gds` |
| benches | `benches/*.sp`, plain ngspice decks | run by `signoff` |

The stage generator draws every transistor with the kit's device generator (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`) and routes them in columns. A device wider than 5 um is drawn with fingers of at most 5 um, and the record gives the schematic the same finger count. See `doc/layout.md`.

The block's schematic `xschem/ring_timebase.sch` is written by the tool from the block record, because xschem can't repeat a stage N times with alternating parking. Don't edit it by hand. After you change the record or `illtoc/schematic.tcl`, write it afresh with `tclsh bin/illtoc top-schematic sizing/ring_timebase.tcl xschem/ring_timebase.sch`, and the tests fail until you do. The Makefile netlists its own copy in `build/`. Each stage is placed with `xschem/ring_stage_cell.sym`, which netlists as one instance line of the stage cell that its `cell` attribute names, so xschem never descends into `ring_stage.sch` from the block. The symbol must not be named `ring_stage.sym`, because xschem would then add its `cell` attribute to the stage cells' `.subckt` lines. To open the block in xschem, set `XSCHEM_USER_LIBRARY_PATH` to the `xschem/` folder. The bias cell `ring_bias` takes its sizes from the record through `tcleval()`, as the stage does.

The block has two supply pins, VDD for the gate driver, the tap buffer and the counter and VDDA for the ring and its bias (port order VDD VDDA VSS VCTRL GATE RESET_B Q0 to Q4). `build/netlist/ring_timebase.spice` holds the subcircuits of both stage cells, the bias and bit 0 ahead of the block, and leaves the kit's standard cells to `sg13g2_stdcell.spice`, which your testbench includes. The testbench also includes `build/sizing/ring_timebase.spice`, which sets `vctrl` to the record's Vctrl.

## Repository

| Folder | Contents |
|---|---|
| `illtoc/` | the Tcl package (record reader, netlist tools, ngspice driver and job pool, the ring decks, the device fit, the delay models and their comparison) |
| `sizing/` | the block's sizing record, written by `study/record.tcl` |
| `study/` | the topology study's scripts, attempts and results |
| `bin/` | the `illtoc` command |
| `xschem/` | schematics |
| `layout/` | Magic Tcl generators |
| `benches/` | ngspice decks for sign-off |
| `signoff/` | configurations, the locked tables and `pending` |
| `tests/` | tcltest files, `cases/` (inputs the project writes), `fixtures/` (files from elsewhere) |
| `doc/` | design review, topology study, device fit, model study, the block, reach and current, CI time, layout notes, tspc_toggle |

## Topology study

The study measures candidate stages in ngspice at schematic level, on their extracted stage cells, and is not part of CI. You run one attempt with `tclsh study/run.tcl attempt5` after `make views`, and it writes `study/results/attempt5.tcl` and `.md`. It uses every core of the machine unless you set `ILLTOC_JOBS`. `doc/topology_study.md` describes the figures, the attempts and the choice. `tclsh study/block.tcl` runs the extracted block against the study's ring and writes `study/results/block.md`.
