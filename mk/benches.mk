# Stimulus vectors of the plain benches

STIM_OPS := $(wildcard benches/*.ops)
STIM_VECTORS := $(STIM_OPS:benches/%.ops=$(BUILD)/stim/%.vec)

ALL_TARGETS += $(STIM_VECTORS)

.PHONY: stim
stim: $(STIM_VECTORS)

$(BUILD)/stim/%.vec: benches/%.ops scripts/stimulus.tcl
	@mkdir -p $(@D)
	tclsh scripts/stimulus.tcl --reset-cycles 1 --ops $< $@ $(@:.vec=.sched)
