# MCML slice library

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := mcml_buf_1 mcml_and2_1 mcml_xor2_1 mcml_bias_1
LOGIC := mcml_buf_1 mcml_and2_1 mcml_xor2_1
KIT := sg13g2_buf_1 sg13g2_and2_1 sg13g2_xor2_1
BUILD := build
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SLICE := $(wildcard tcl/slice/*.tcl)
LOOP := $(wildcard tcl/loop/*.tcl)
CHAR := $(addprefix tcl/char/,spice.tcl cells.tcl measure.tcl decks.tcl run.tcl library.tcl \
	jobs.tcl job.tcl characterise.tcl pkgIndex.tcl verilog.tcl) benches/bias_fixture.sp signoff/mcml.toml
MODEL := $(addprefix tcl/char/,liberty.tcl verilog.tcl write_verilog.tcl)
WORKERS ?= $(shell nproc)
SAMPLES ?= 20

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
CDL := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).cdl)
SPICE := $(CELLS:%=$(BUILD)/extracted/%.spice)
KIT_SPICE := $(KIT:%=$(BUILD)/extracted/%.spice)
LIBS := $(BUILD)/lib/mcml_tt.lib $(BUILD)/lib/mcml_ss.lib
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)

.PHONY: all layouts extracted liberty models views datasheets mismatch test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(GDS) $(LEF) $(CDL) $(SPICE) $(KIT_SPICE) $(LIBS) $(VERILOG)

# Build one stage at a time, as CI times them
layouts: $(GDS) $(LEF) $(CDL)
extracted: $(SPICE) $(KIT_SPICE)
liberty: $(LIBS)
models: $(VERILOG)

# Draw a slice and write its GDS and LEF in batch Magic
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: cells/$$*/$$*.tcl $(SLICE)
	@mkdir -p $(BUILD)/log
	MCML_CELL=$* MCML_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) \
		tcl/slice/build.tcl < /dev/null > $(BUILD)/log/$*.magic.log 2>&1 \
		|| { cat $(BUILD)/log/$*.magic.log; exit 1; }
	@grep -E '^built ' $(BUILD)/log/$*.magic.log
	@test -s $(BUILD)/gds/$*.gds && test -s $(BUILD)/lef/$*.lef

# Write a cell's CDL from its parameters
$(BUILD)/cells/%.cdl: cells/%.tcl $(SLICE) $(LOOP)
	tclsh tcl/loop/write_cdl.tcl $< $@

# Extract a cell with signoff's own extraction
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/mcml.toml $*
	@test -s $@

# Extract the kit's cells that the chain bench times beside the slices
$(BUILD)/extracted/sg13g2_%.spice:
	signoff extract signoff/mcml.toml sg13g2_$*
	@test -s $@

# Characterise every cell at every corner, the logic cells on the bias cell's fixture
$(LIBS) &: $(SPICE) $(LEF) $(CHAR) $(wildcard cells/*/*.tcl)
	rm -rf $(BUILD)/char
	MCML_WORKERS=$(WORKERS) tclsh tcl/char/characterise.tcl $(BUILD)/char $(BUILD)/lib $(CELLS)

# Write a cell's Verilog model from the typical Liberty file
$(BUILD)/verilog/%.v: $(BUILD)/lib/mcml_tt.lib cells/$$*/$$*.cdl $(MODEL)
	tclsh tcl/char/write_verilog.tcl $(BUILD)/lib/mcml_tt.lib cells/$*/$*.cdl $@

# Copy freshly built LEF, CDL, Liberty and Verilog over the committed views
views: all
	for c in $(CELLS); do \
		cp $(BUILD)/lef/$$c.lef lef/$$c.lef; \
		cp $(BUILD)/cells/$$c/$$c.cdl cells/$$c/$$c.cdl; \
		cp $(BUILD)/verilog/$$c.v verilog/$$c.v; \
	done
	cp $(LIBS) lib/
	tclsh tcl/chain/write_deck.tcl benches/chain.sp

# Measure each bias device group's share of the replica's swing spread
mismatch: $(BUILD)/extracted/mcml_bias_1.spice
	rm -rf $(BUILD)/mismatch/contributions
	MCML_WORKERS=$(WORKERS) tclsh tcl/mismatch/contributions.tcl $(BUILD)/mismatch/contributions \
		cells/mcml_bias_1/mcml_bias_1.tcl $< benches/bias_fixture.sp $(SAMPLES)

# Write the datasheets from one named sign-off run
datasheets:
	@test -n "$(SIGNOFF_RUN)" -a -n "$(SLEW_PS)" || { \
		echo 'usage: make datasheets SIGNOFF_RUN="signoff run ... of commit ..., DATE" SLEW_PS=PS [LOAD_FF=FF]' >&2; \
		exit 2; }
	for c in $(LOGIC); do \
		tclsh tcl/char/write_datasheet.tcl -slew_ps $(SLEW_PS) $(if $(LOAD_FF),-load_ff $(LOAD_FF)) \
			$$c "$(SIGNOFF_RUN)" doc/datasheets/$$c.rst || exit 1; \
	done
	tclsh tcl/char/write_bias_datasheet.tcl "$(SIGNOFF_RUN)" doc/datasheets/mcml_bias_1.rst

# Time one stage of the tests
stage = start=$$(date +%s); $(2); status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

# Run the suites, then sign-off
test: all
	@$(call stage,suites,tclsh tests/all.tcl)
	@$(call stage,signoff,signoff run signoff/mcml.toml)

clean:
	rm -rf $(BUILD)
