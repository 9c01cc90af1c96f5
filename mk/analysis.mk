# Analysis benches, run by hand and kept out of CI

.PHONY: power-split
power-split: all
	signoff sim analysis/kersa_analysis.toml power_split --corner tt

# The routed sequencer's window delay on transistors at ss, at 1.0 V and at
# both temperature ends of 1.08 V
SEQ_PATH_POINTS := vdd=1.0,temp=27 vdd=1.08,temp=-40 vdd=1.08,temp=105

.PHONY: seq-path
seq-path: all
	@for point in $(SEQ_PATH_POINTS); do \
	  signoff sim analysis/kersa_analysis.toml seq_path --corner ss \
	    $$(echo $$point | tr ',' '\n' | sed 's/^/--at /') \
	    --out $(BUILD)/analysis/seq_path_$$(echo $$point | tr ',=.' '___') || exit 1; \
	done
