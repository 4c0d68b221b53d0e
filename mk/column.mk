# ------------------------------------------------------------------------------
# column.mk  Column bench at the outer corners
# ------------------------------------------------------------------------------

COLUMN_CONFIG  := signoff/cuna_column.toml
COLUMN_CORNERS ?= ss_n40C_1v70,ff_85C_1v90

.PHONY: column-corners

# CI runs the column at tt only. Both corners take about half an hour, one
# core each, and the datasheet records their rows with the commit that ran
# them from build/column_corners/spec/table.md.
column-corners: deps rtl layout
	$(SIGNOFF) sim $(COLUMN_CONFIG) column --corner $(COLUMN_CORNERS) --samples 0 -j 2 \
		--out build/column_corners
