# KERSA build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
ARRAY := spice/kersa_array.sp spice/kersa_array_checkerboard.ic

ALL_TARGETS := $(LEAF_NETLISTS) $(ARRAY)
-include mk/*.mk

.PHONY: all netlists array unit test sim clean
all: $(ALL_TARGETS)

netlists: $(LEAF_NETLISTS)

# xschem refuses to start without its folder in HOME
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# committed beside its generator
array: $(ARRAY)
$(ARRAY) &: scripts/gen_array.tcl
	tclsh scripts/gen_array.tcl

unit: all
	tclsh tests/all.tcl

# every configuration in signoff/, the drawn slice first as it takes seconds
test: unit
	signoff run signoff/slice.toml
	signoff run signoff/kersa.toml

# checkerboard on the whole macro at typical, with a plot of DOUT
MARCH_TT := $(BUILD)/signoff/kersa.sim.march/spec/march/tt
sim: all
	signoff sim signoff/kersa.toml march --corner tt
	@mkdir -p $(BUILD)/sim
	tclsh scripts/plot.tcl $(MARCH_TT)/rows0/march.dat $(BUILD)/sim/march_dout.png \
	  --stacked --title "march, rows 0 to 3, tt, schematic"
	@echo "plot: $(BUILD)/sim/march_dout.png"

clean:
	rm -rf $(BUILD)
