# KERSA build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists test sim clean
all: netlists

netlists: $(LEAF_NETLISTS)

# xschem refuses to start without this folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

-include mk/*.mk

clean:
	rm -rf $(BUILD)
