# Icarus image of the sequencer for d_cosim

IVERILOG ?= iverilog
COSIM_VVP := $(BUILD)/cosim/kersa_seq.vvp

ALL_TARGETS += $(COSIM_VVP)

.PHONY: cosim
cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/kersa_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<
