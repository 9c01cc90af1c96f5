# Analysis benches, run by hand and kept out of CI

.PHONY: power-split
power-split: all
	signoff sim analysis/kersa_analysis.toml power_split --corner tt
