# Corner crossings, run by hand before the corners close and kept out of CI

CROSSINGS_DIR := $(BUILD)/crossings

# corner, supply, temperature, configuration, slice configuration
CROSSING_ss_1v32 := ss 1.32 -40 signoff/kersa.toml signoff/slice.toml
CROSSING_ff_1v08 := ff 1.08 105 signoff/kersa.toml signoff/slice.toml
CROSSING_sf_1v32 := sf 1.32 -40 signoff/kersa.toml
CROSSING_fs_1v32 := fs 1.32 105 signoff/kersa.toml
CROSSING_ss_bcs := ss_bcs 1.08 -40 crossings/kersa_crossings.toml crossings/slice_crossings.toml
CROSSING_ff_wcs := ff_wcs 1.32 105 crossings/kersa_crossings.toml crossings/slice_crossings.toml
CROSSINGS := ss_1v32 ff_1v08 sf_1v32 fs_1v32 ss_bcs ff_wcs

# the slice's configuration holds tt, ss and ff, so its bench crosses ss and ff only
SLICE_CROSSINGS := ss_1v32 ff_1v08 ss_bcs ff_wcs

# short benches first, then the drift runs
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(crossing).mc $(crossing).rnm) \
  $(SLICE_CROSSINGS:%=%.slice) $(CROSSINGS:%=%.drift)
CROSSING_LOGS := $(CROSSING_RUNS:%=$(CROSSINGS_DIR)/%.log)

# figures named in the summary line of each bench
CROSSING_FIGURES_mc := margin_mv margin_one_mv split_mv split_one_mv offset_mv t_access_ns \
  write_margin_ns read_correct eq_residual_mv eq_wl_gap_ns
CROSSING_FIGURES_rnm := rnm_mv
CROSSING_FIGURES_drift := eq_level_frac eq_level_first_frac eq_level_last_frac eq_residual_mv eq_wl_gap_ns
CROSSING_FIGURES_slice := eq_residual_mv

crossing = $(basename $*)
crossing_bench = $(patsubst .%,%,$(suffix $*))
crossing_setting = $(word $(1),$(CROSSING_$(crossing)))
crossing_config = $(call crossing_setting,$(if $(filter slice,$(crossing_bench)),5,4))

.PHONY: crossings crossing-runs crossing-summary
crossings: all
	@status=0; $(MAKE) --no-print-directory -k -j2 crossing-runs || status=1; \
	$(MAKE) --no-print-directory crossing-summary; exit $$status

crossing-runs: $(CROSSING_LOGS)

# signoff sim exits with 1 for a missed row as well, so a run counts as
# failed only when its summary line holds no figures.
$(CROSSINGS_DIR)/%.log: FORCE
	@mkdir -p $(@D)
	@echo "crossing $*: signoff sim $(crossing_config) $(crossing_bench) --corner $(call crossing_setting,1)" \
	  "--at vdd=$(call crossing_setting,2) --at temp=$(call crossing_setting,3) --samples 0"
	@{ echo "commit $$(git --no-optional-locks describe --always --dirty 2>/dev/null), started $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  /usr/bin/time -f "time: %e s wall, %U s user, %S s system" \
	  signoff sim $(crossing_config) $(crossing_bench) --corner $(call crossing_setting,1) \
	    --at vdd=$(call crossing_setting,2) --at temp=$(call crossing_setting,3) --samples 0 \
	    --out $(BUILD)/signoff/crossings.$*; } > $@ 2>&1; \
	grep -Eq '^$(crossing_bench) [^:]*: [A-Za-z0-9_]+=' $@ || { echo "crossing $*: failed to run, see $@"; exit 1; }

crossing-summary:
	@for log in $(CROSSING_LOGS); do \
	  run=$$(basename $$log .log); bench=$${run#*.}; \
	  case $$bench in \
	    mc) figures="$(CROSSING_FIGURES_mc)";; \
	    rnm) figures="$(CROSSING_FIGURES_rnm)";; \
	    drift) figures="$(CROSSING_FIGURES_drift)";; \
	    slice) figures="$(CROSSING_FIGURES_slice)";; \
	  esac; \
	  if [ ! -f $$log ]; then echo "$$run: not run"; continue; fi; \
	  awk -v run=$$run -v bench=$$bench -v figures="$$figures" ' \
	    BEGIN { split(figures, wanted, " "); for (i in wanted) keep[wanted[i]] = 1 } \
	    index($$0, bench " ") == 1 && /^[^:]*: [A-Za-z0-9_]+=/ { \
	      line = substr($$0, index($$0, ": ") + 2); n = split(line, items, ", "); \
	      for (i = 1; i <= n; i++) { split(items[i], pair, "="); if (pair[1] in keep) found = found " " items[i] } } \
	    /^row .*, missed/ { split($$2, name, ","); missed = missed " " name[1] } \
	    /^time: / { seconds = $$2 } \
	    END { \
	      if (found == "") { print run ": FAILED to run"; exit } \
	      print run ":" found (missed == "" ? "" : ", missed:" missed) ", " seconds " s" }' $$log; \
	done

FORCE:
