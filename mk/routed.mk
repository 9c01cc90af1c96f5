# Routed sequencer on sg13g2_stdcell, with its clock tree and wire loads

FLOW_HOME ?= /opt/orfs/flow
ROUTED := $(BUILD)/routed
ROUTED_WORK := $(ROUTED)/orfs
ROUTED_RESULTS := $(ROUTED_WORK)/results/ihp-sg13g2/kersa_seq/base

# SEQ_PORTS, from synth.mk, with the clock tree's supply before VDD and VSS
ROUTED_PORTS = $(filter-out VDD VSS,$(SEQ_PORTS)) VCLK VDD VSS

ALL_TARGETS += $(ROUTED)/kersa_seq_routed.spice

.PHONY: routed
routed: $(ROUTED)/kersa_seq_routed.spice

# The flow's own make must not take this make's flags from the environment.
# A failed run can leave both results behind, so the netlist goes with it.
$(ROUTED_RESULTS)/6_final.v $(ROUTED_RESULTS)/6_final.spef &: rtl/kersa_seq.sv flow/config.mk flow/kersa_seq.sdc
	rm -rf $(ROUTED_WORK)
	@mkdir -p $(ROUTED_WORK)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(ROUTED_WORK)) \
	  finish > $(ROUTED)/orfs.log 2>&1 \
	  || { tail -20 $(ROUTED)/orfs.log; rm -f $(ROUTED_RESULTS)/6_final.v; exit 1; }
	@test -s $(ROUTED_RESULTS)/6_final.v && test -s $(ROUTED_RESULTS)/6_final.spef

$(ROUTED)/kersa_seq_routed.spice: $(ROUTED_RESULTS)/6_final.v $(ROUTED_RESULTS)/6_final.spef synth/vlog2spice.tcl
	$(TCLSH) synth/vlog2spice.tcl --spef $(ROUTED_RESULTS)/6_final.spef --clock CLK4 --clock-supply VCLK \
	  $(ROUTED_RESULTS)/6_final.v $(STDCELL_SPICE) $@ kersa_seq "$(ROUTED_PORTS)"
