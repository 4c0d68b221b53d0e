# ------------------------------------------------------------------------------
# crossings.mk  Channel benches at the corner crossings
# ------------------------------------------------------------------------------

CROSSINGS_CONFIG  := build/crossings/cuna_crossings.toml
CROSSINGS_BENCHES ?= csc noise ramp ota frame short settle replica startup follow dip read_droop late_read

.PHONY: crossings

# Results land in build/crossings/run/spec/table.md and values.csv, and those
# of read_droop at tint = 4 under build/crossings/run_tint4; the datasheet
# records them by hand with the commit that ran them.
crossings: deps rtl layout
	$(PYTHON) tools/crossings_config.py signoff/cuna.toml $(CROSSINGS_CONFIG)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --samples 0 \
		--out build/crossings/run
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) read_droop --at tint=4 --samples 0 \
		--out build/crossings/run_tint4

# ------------------------------------------------------------------------------
# Column after a supply dip
# ------------------------------------------------------------------------------

COLUMN_DIP_CORNER ?= tt_27C_1v80

.PHONY: column-dip

# The column at transistor level for six frames, about half an hour on one
# core; the datasheet records its result with the commit that ran it
column-dip: deps rtl layout
	$(SIGNOFF) sim benches/column_dip.toml column_dip --corner $(COLUMN_DIP_CORNER) \
		--out build/column_dip
