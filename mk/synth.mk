# Gate-level sequencer on sg13g2_stdcell

YOSYS ?= yosys
TCLSH ?= tclsh
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ_PORTS := CLK4 RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 \
  EQ WLEN SE SAEN OLE WEN CYC RA0 RA1 RA2 RA3 CA0 CA1 D0 D1 D2 D3 VDD VSS

ALL_TARGETS += $(BUILD)/synth/kersa_seq.spice

.PHONY: synth
synth: $(BUILD)/synth/kersa_seq.spice

$(BUILD)/synth/kersa_seq.v: rtl/kersa_seq.sv synth/kersa_seq.tcl
	@mkdir -p $(@D)
	$(YOSYS) -q -l $(@D)/kersa_seq.log -c synth/kersa_seq.tcl -- $< $@
	@test -s $@

$(BUILD)/synth/kersa_seq.spice: $(BUILD)/synth/kersa_seq.v synth/vlog2spice.tcl
	$(TCLSH) synth/vlog2spice.tcl $< $(STDCELL_SPICE) $@ kersa_seq "$(SEQ_PORTS)"
