# ------------------------------------------------------------------------------
# crossings.mk  Channel benches at the corner crossings
# ------------------------------------------------------------------------------

CROSSINGS_CONFIG  := build/crossings/cuna_crossings.toml
CROSSINGS_BENCHES ?= csc noise ramp ota frame short settle replica startup

.PHONY: crossings

# Results land in build/crossings/run/spec/table.md and values.csv; the
# datasheet records them by hand with the commit that ran them.
crossings: deps rtl layout
	$(PYTHON) tools/crossings_config.py signoff/cuna.toml $(CROSSINGS_CONFIG)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --samples 0 \
		--out build/crossings/run
