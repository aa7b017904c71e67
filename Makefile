# Illtoc build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

ILLTOC := tclsh bin/illtoc
XSCHEM := xschem -n -s -q -x -r --rcfile $(XSCHEMRC)
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# Stage cells: name, record, parking polarity
STAGES := ring_stage_draft_low:tests/cases/record_draft.tcl:low \
          ring_stage_draft_high:tests/cases/record_draft.tcl:high \
          ring_stage_min_high:tests/cases/record_min.tcl:high \
          ring_stage_max_low:tests/cases/record_max.tcl:low \
          ring_stage_wide_low:tests/cases/record_wide.tcl:low  ring_stage_low:sizing/ring_timebase.tcl:low  ring_stage_high:sizing/ring_timebase.tcl:high
STAGE_CELLS := $(foreach stage,$(STAGES),$(word 1,$(subst :, ,$(stage))))
CELLS := $(STAGE_CELLS) tspc_toggle

# Block and its bias, netlists from the block record
BLOCK_RECORD := sizing/ring_timebase.tcl
BLOCK_CELLS := ring_bias ring_timebase
BLOCK_PARTS := ring_stage_low ring_stage_high ring_bias tspc_toggle
BENCH_PARAMS := build/sizing/ring_timebase.spice

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BLOCK_CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds) $(BLOCK_CELLS:%=build/gds/%.gds)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Column builder, shared by every layout
BUILDER := layout/paint.tcl layout/devices.tcl layout/columns.tcl layout/tracks.tcl layout/build.tcl

stage_record = $(word 2,$(subst :, ,$(filter $(1):%,$(STAGES))))
stage_park = $(word 3,$(subst :, ,$(filter $(1):%,$(STAGES))))

.PHONY: all fit compare views netlists layouts test check clean
.SECONDEXPANSION:
.SECONDARY:

all: fit compare views

# Device fit of every corner, with its report
FIT := build/fit/report.md

fit: $(FIT)

$(FIT): illtoc/fit.tcl illtoc/ngspice.tcl illtoc/pool.tcl bin/illtoc
	$(ILLTOC) fit build/fit $@

# Delay models against ngspice, with the generated page
COMPARE := build/compare/results.tcl

compare: $(COMPARE)

$(COMPARE): $(FIT) illtoc/compare.tcl illtoc/delay.tcl illtoc/ring.tcl illtoc/record.tcl illtoc/ngspice.tcl illtoc/pool.tcl \
    bin/illtoc $(BLOCK_RECORD) study/results/block.md
	$(ILLTOC) compare build/fit build/compare build/compare/model_study.md

views: netlists layouts

netlists: $(NETLISTS) $(BENCH_PARAMS)

layouts: $(LAYOUTS)

# Stage netlists from the record
build/sizing/%.xschem.tcl: $$(call stage_record,$$*) illtoc/record.tcl
	$(ILLTOC) xschem-vars $(call stage_record,$*) $(call stage_park,$*) $@

build/xschem/%/ring_stage.spice: build/sizing/%.xschem.tcl xschem/ring_stage.sch
	@mkdir -p $(HOME)/.xschem $(@D)
	$(XSCHEM) --tcl "set undo_type memory; source $<" -o $(@D) xschem/ring_stage.sch > $(@D)/xschem.log 2>&1 || (cat $(@D)/xschem.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $*"; cat $(@D)/xschem.log; exit 1)

$(STAGE_CELLS:%=build/netlist/%.spice): build/netlist/%.spice: build/xschem/%/ring_stage.spice illtoc/netlist.tcl
	$(ILLTOC) subckt $< $@ $*

# Fixed cells
build/xschem/tspc_toggle/tspc_toggle.spice: xschem/tspc_toggle.sch
	@mkdir -p $(HOME)/.xschem $(@D)
	$(XSCHEM) --tcl "set undo_type memory" -o $(@D) $< > $(@D)/xschem.log 2>&1 || (cat $(@D)/xschem.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for tspc_toggle"; cat $(@D)/xschem.log; exit 1)

build/netlist/tspc_toggle.spice: build/xschem/tspc_toggle/tspc_toggle.spice illtoc/netlist.tcl
	$(ILLTOC) subckt $< $@ tspc_toggle

# Bias cell from the block record
build/sizing/ring_bias.xschem.tcl: $(BLOCK_RECORD) illtoc/record.tcl
	$(ILLTOC) bias-vars $< $@

build/xschem/ring_bias/ring_bias.spice: build/sizing/ring_bias.xschem.tcl xschem/ring_bias.sch
	@mkdir -p $(HOME)/.xschem $(@D)
	$(XSCHEM) --tcl "set undo_type memory; source $<" -o $(@D) xschem/ring_bias.sch > $(@D)/xschem.log 2>&1 || (cat $(@D)/xschem.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for ring_bias"; cat $(@D)/xschem.log; exit 1)

build/netlist/ring_bias.spice: build/xschem/ring_bias/ring_bias.spice illtoc/netlist.tcl
	$(ILLTOC) subckt $< $@ ring_bias

# Block schematic, written afresh from the record. The tests check that
# xschem/ring_timebase.sch matches it.
build/xschem/ring_timebase/ring_timebase.sch: $(BLOCK_RECORD) illtoc/schematic.tcl illtoc/record.tcl
	$(ILLTOC) top-schematic $< $@

build/xschem/ring_timebase/ring_timebase.spice: build/xschem/ring_timebase/ring_timebase.sch build/sizing/ring_bias.xschem.tcl \
    xschem/ring_stage_cell.sym xschem/ring_bias.sym xschem/ring_bias.sch xschem/tspc_toggle.sym xschem/tspc_toggle.sch
	@mkdir -p $(HOME)/.xschem $(@D)
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem $(XSCHEM) --tcl "set undo_type memory; source build/sizing/ring_bias.xschem.tcl" \
	    -o $(@D) $< > $(@D)/xschem.log 2>&1 || (cat $(@D)/xschem.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for ring_timebase"; cat $(@D)/xschem.log; exit 1)

build/netlist/ring_timebase.spice: build/xschem/ring_timebase/ring_timebase.spice $(BLOCK_PARTS:%=build/netlist/%.spice) illtoc/netlist.tcl
	$(ILLTOC) block $< $@ ring_timebase $(BLOCK_PARTS:%=build/netlist/%.spice)

# Testbench parameters from the block record
$(BENCH_PARAMS): $(BLOCK_RECORD) illtoc/record.tcl
	$(ILLTOC) bench-params $< $@

# Layouts
$(STAGE_CELLS:%=build/gds/%.gds): build/gds/%.gds: $$(call stage_record,$$*) layout/ring_stage.tcl $(BUILDER) illtoc/record.tcl
	@mkdir -p build/magic/$*
	cd build/magic/$* && ILLTOC_CELL=$* ILLTOC_GENERATOR=ring_stage ILLTOC_GDS=$(CURDIR)/$@ \
	    ILLTOC_RECORD=$(CURDIR)/$(call stage_record,$*) ILLTOC_PARK=$(call stage_park,$*) \
	    $(MAGIC) $(CURDIR)/layout/build.tcl < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	@grep "^layout:" build/magic/$*/magic.log

build/gds/tspc_toggle.gds: layout/tspc_toggle.tcl $(BUILDER)
	@mkdir -p build/magic/tspc_toggle
	cd build/magic/tspc_toggle && ILLTOC_CELL=tspc_toggle ILLTOC_GENERATOR=tspc_toggle ILLTOC_GDS=$(CURDIR)/$@ \
	    $(MAGIC) $(CURDIR)/layout/build.tcl < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	@grep "^layout:" build/magic/tspc_toggle/magic.log

# Bias and block from the block record
$(BLOCK_CELLS:%=build/gds/%.gds): build/gds/%.gds: $(BLOCK_RECORD) layout/$$*.tcl layout/ring_stage.tcl layout/ring_bias.tcl \
    layout/tspc_toggle.tcl $(BUILDER) illtoc/record.tcl
	@mkdir -p build/magic/$*
	cd build/magic/$* && ILLTOC_CELL=$* ILLTOC_GENERATOR=$* ILLTOC_GDS=$(CURDIR)/$@ ILLTOC_RECORD=$(CURDIR)/$(BLOCK_RECORD) \
	    $(MAGIC) $(CURDIR)/layout/build.tcl < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	@grep "^layout:" build/magic/$*/magic.log

# The driver's ring tests load bit 0 and the block stage from their netlists,
# the schematic tests read the netlists of the bias and the block, and the
# model's mark reads the comparison
test: build/netlist/tspc_toggle.spice build/netlist/ring_stage_low.spice \
    build/netlist/ring_bias.spice build/netlist/ring_timebase.spice $(COMPARE)
	tclsh tests/all.tcl

check: test fit views
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
