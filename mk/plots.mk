# Datasheet plots from a whole sign-off run, and access time against supply

# make plots RUN=build/signoff/kersa RUN_NAME="CI run R7"
RUN ?= $(BUILD)/signoff/kersa
RUN_NAME ?=
PLOTS_DIR ?= doc
PLOTS_DATA := $(BUILD)/plots

# A run folder holds, below spec/, one folder a bench and in it one a point:
# the corner's name, then "_temp_T" and "_vdd_V" for a row's conditions and
# "_sample_N" for a mismatch sample (march/tt, mc/ss_temp_-40_sample_12,
# rnm/fs_sample_3). spec/values.csv lists every row's figure at each point.
RUN_SPEC = $(RUN)/spec
PLOTS := $(PLOTS_DIR)/march_dout_tt.png $(PLOTS_DIR)/butterfly_worst.png $(PLOTS_DIR)/read_margin_hist.png

# "extracted slice" or "schematic", from the slice_extracted flag that the
# benches holding a slice print in every run's log
slice_source = $$(flags=$$(cat $(1) 2>/dev/null | sed -n 's/^slice_extracted = *//p' | sort -u); \
  case "$$flags" in 1) echo "extracted slice";; 0) echo schematic;; *) echo unknown;; esac)

# the caller names the run, as it stands nowhere in the run folder
define plots_named
@test -n "$(RUN_NAME)" || { echo 'plots: name the run, as in RUN_NAME="CI run R7"' >&2; exit 1; }
@test -s $(RUN_SPEC)/values.csv || { echo "plots: $(RUN_SPEC)/values.csv is missing" >&2; exit 1; }
@mkdir -p $(PLOTS_DIR) $(PLOTS_DATA)
endef

.PHONY: plots curves curve-runs curve-table $(PLOTS)
plots: $(PLOTS)
$(PLOTS): packages

$(PLOTS_DIR)/march_dout_tt.png:
	$(plots_named)
	@source=$(call slice_source,$(RUN_SPEC)/march/tt/command.log); \
	if [ "$$source" = unknown ]; then echo "plots: no slice_extracted flag in $(RUN_SPEC)/march/tt/command.log" >&2; exit 1; fi; \
	gnuplot -c plots/march_dout.gp $(RUN_SPEC)/march/tt/rows0/march.dat $@ \
	  "march DOUT at tt, rows 0 to 3, $$source" "$(RUN_NAME)"
	@echo "plot: $@"

# The corner of the least mean read noise margin, and in it the sample of the
# least margin, whose three butterflies are drawn.
$(PLOTS_DIR)/butterfly_worst.png:
	$(plots_named)
	@set -- $$(sed -n 's/^read_noise_margin_mean,"\([^,]*\), mean of [0-9]* samples",\([^,]*\),[^,]*,\(.*\)$$/\2 \1 \3/p' \
	  $(RUN_SPEC)/values.csv | sort -g | head -n 1); \
	if [ $$# -ne 3 ]; then echo "plots: no read_noise_margin_mean in $(RUN_SPEC)/values.csv" >&2; exit 1; fi; \
	mean=$$1; corner=$$2; netlist=$$3; least=; \
	for folder in $(RUN_SPEC)/rnm/$${corner}_sample_*; do \
	  margin=$$(sed -n 's/^rnm_mv = *//p' $$folder/post.log 2>/dev/null); \
	  if [ -z "$$margin" ]; then echo "plots: no rnm_mv in $$folder/post.log" >&2; exit 1; fi; \
	  echo "$$margin $$folder"; \
	done > $(PLOTS_DATA)/rnm_$$corner.txt || exit 1; \
	set -- $$(sort -g $(PLOTS_DATA)/rnm_$$corner.txt | head -n 1); \
	sample=$${2##*_sample_}; \
	gnuplot -c plots/butterfly.gp $$2 $@ \
	  "$$(printf 'read butterflies, %s sample %s, %s\nleast rnm_mv of the corner, %.1f mV; corner mean %.1f mV' \
	    $$corner $$sample $$netlist $$1 $$mean)" "$(RUN_NAME)"
	@echo "plot: $@"

# margin_mv of the read of 0 in every sample at ss, 1.08 V
$(PLOTS_DIR)/read_margin_hist.png:
	$(plots_named)
	@for temp in -40 105; do \
	  for log in $(RUN_SPEC)/mc/ss_temp_$${temp}_sample_*/run.log; do \
	    margin=$$(sed -n 's/^margin_mv = *//p' $$log 2>/dev/null); \
	    if [ -z "$$margin" ]; then echo "plots: no margin_mv in $$log" >&2; exit 1; fi; \
	    echo "$$temp $$margin"; \
	  done; \
	done > $(PLOTS_DATA)/read_margin.dat; \
	source=$(call slice_source,$(RUN_SPEC)/mc/ss_temp_*_sample_*/post.log); \
	if [ "$$source" = unknown ]; then echo "plots: no single slice_extracted flag in the mc samples' post.log" >&2; exit 1; fi; \
	gnuplot -c plots/margin_hist.gp $(PLOTS_DATA)/read_margin.dat $@ \
	  "read margin over the mismatch samples at ss, 1.08 V, $$source" "$(RUN_NAME)"
	@echo "plot: $@"

# access time of nominal mc runs against supply, two runs at a time
CURVES_DIR := $(BUILD)/curves
CURVE_CORNERS := tt ss
CURVE_TEMPS := -40 27 105
CURVE_SUPPLIES := 1.08 1.2 1.32
CURVE_POINTS := $(foreach corner,$(CURVE_CORNERS),$(foreach temp,$(CURVE_TEMPS),$(foreach vdd,$(CURVE_SUPPLIES),$(corner)_$(vdd)_$(temp))))
CURVE_LOGS := $(CURVE_POINTS:%=$(CURVES_DIR)/%.log)
CURVES_NAME = $(or $(RUN_NAME),make curves on commit $(shell git --no-optional-locks describe --always --dirty 2>/dev/null))

curves: packages all
	@status=0; $(MAKE) --no-print-directory -k -j2 curve-runs || status=1; \
	$(MAKE) --no-print-directory curve-table || status=1; \
	mkdir -p $(PLOTS_DIR); \
	source=$(call slice_source,$(CURVE_POINTS:%=$(BUILD)/signoff/curves.%/spec/mc/*/post.log)); \
	gnuplot -c plots/access_curves.gp $(CURVES_DIR)/access.dat $(PLOTS_DIR)/access_curves.png \
	  "access time of mc against supply, nominal, $$source" "$(CURVES_NAME)" || status=1; \
	if [ $$status -eq 0 ]; then echo "plot: $(PLOTS_DIR)/access_curves.png"; fi; \
	exit $$status

curve-runs: $(CURVE_LOGS)

# signoff sim exits with 1 for a missed row as well, so a run counts as
# failed only when its summary line holds no access time.
$(CURVES_DIR)/%.log: FORCE
	@mkdir -p $(@D)
	@set -- $(subst _, ,$*); \
	echo "curves $*: signoff sim signoff/kersa.toml mc --corner $$1 --samples 0 --at vdd=$$2 --at temp=$$3"; \
	signoff sim signoff/kersa.toml mc --corner $$1 --samples 0 --at vdd=$$2 --at temp=$$3 -j 1 \
	  --out $(BUILD)/signoff/curves.$* > $@ 2>&1; \
	grep -Eq '^mc [^:]*: .*t_access_ns=[0-9.]+' $@ || { echo "curves $*: failed to run, see $@" >&2; exit 1; }

# corner, supply, temperature and access time, one curve's points in order of supply
curve-table:
	@{ echo "# corner vdd_v temp_c t_access_ns, nominal mc runs of make curves"; \
	  for point in $(CURVE_POINTS); do \
	    set -- $$(echo $$point | tr _ ' '); \
	    access=$$(sed -n 's/^mc [^:]*: .*t_access_ns=\([0-9.e+-]*\).*/\1/p' $(CURVES_DIR)/$$point.log 2>/dev/null); \
	    if [ -n "$$access" ]; then echo "$$1 $$2 $$3 $$access"; fi; \
	  done; } > $(CURVES_DIR)/access.dat
	@cat $(CURVES_DIR)/access.dat

FORCE:
