# KERSA build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

# the fragments below define targets of their own
.DEFAULT_GOAL := all

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
ARRAY := spice/kersa_array.sp spice/kersa_array_checkerboard.ic

ALL_TARGETS := $(LEAF_NETLISTS) $(ARRAY)
-include mk/*.mk

.PHONY: all netlists array packages unit test sim clean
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

# Debian packages that test, sim and the plots need, where missing
packages:
	@bash scripts/packages.sh

unit: all
	tclsh tests/all.tcl

# every configuration in signoff/, the drawn slice first as it takes seconds
test: packages unit
	signoff run signoff/slice.toml
	signoff run signoff/kersa.toml

# checkerboard on the whole macro at typical, with a plot of DOUT
MARCH_OUT := $(BUILD)/signoff/kersa.sim.march
MARCH_TT := $(MARCH_OUT)/spec/march/tt
MARCH_MINUTES := 13
MARCH_POLL_SECONDS := 30

# The four ngspice runs print their simulated time to their logs as they go,
# so it is read back here every half minute to tell a slow run from a stuck
# one. The reader follows this shell and stops when the run ends.
march_progress = start=$$(date +%s); elapsed=0; \
  while kill -0 $$$$ 2>/dev/null; do \
    sleep 1; elapsed=$$((elapsed + 1)); \
    [ $$((elapsed % $(MARCH_POLL_SECONDS))) -eq 0 ] || continue; \
    found=0; \
    for log in $(MARCH_TT)/rows*/march.log; do \
      [ -f "$$log" ] && [ "$$log" -nt $(BUILD)/sim/started ] || continue; \
      found=1; folder=$$(dirname $$log); \
      end=$$(sed -n 's/^tran [^ ]* \([0-9.]*\)n .*/\1/p' $$folder/march.sp); \
      now=$$(tail -c 300 $$log | tr '\r' '\n' | sed -n 's/^ *Reference value : *//p' | tail -n 1); \
      if grep -q '^No. of Data Rows' $$log; then state=done; else state=running; fi; \
      awk -v run=$$(basename $$folder) -v now="$$now" -v end="$$end" -v state=$$state -v minutes=$$(( ($$(date +%s) - start) / 60 )) \
        'BEGIN { if (state == "done") printf "march %s: done, %g ns\n", run, end; \
          else if (now == "") printf "march %s: starting, %d min in\n", run, minutes; \
          else printf "march %s: %.0f of %g ns, %d min in\n", run, now * 1e9, end, minutes }'; \
    done; \
    [ $$found -eq 1 ] || echo "march: netlists, slice extraction and stimuli, $$(( ($$(date +%s) - start) / 60 )) min in"; \
  done

sim: packages all
	@echo "sim: the march at tt on the whole macro's transistors, the checkerboard and its inverse"
	@echo "sim: written to all 64 words and read back, as four ngspice runs of four rows each"
	@echo "sim: about $(MARCH_MINUTES) minutes on 8 cores, with the simulated time of each run every $(MARCH_POLL_SECONDS) s"
	@mkdir -p $(BUILD)/sim && touch $(BUILD)/sim/started
	@( $(march_progress) ) & progress=$$!; \
	status=0; signoff sim signoff/kersa.toml march --corner tt --out $(MARCH_OUT) || status=$$?; \
	kill $$progress 2>/dev/null; wait $$progress 2>/dev/null; \
	exit $$status
	@source=$(call slice_source,$(MARCH_TT)/command.log); \
	gnuplot -c plots/march_dout.gp $(MARCH_TT)/rows0/march.dat $(BUILD)/sim/march_dout.png \
	  "march DOUT at tt, rows 0 to 3, $$source" "make sim on commit $$(git --no-optional-locks describe --always --dirty 2>/dev/null)"
	@echo "plot: $(BUILD)/sim/march_dout.png"

clean:
	rm -rf $(BUILD)
