# ------------------------------------------------------------------------------
# Makefile  CUNA build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/cuna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps test channel corners signoff clean layout datasheet

include mk/rtl.mk
include mk/layout.mk
include mk/crossings.mk
include mk/tb.mk
include mk/model.mk
include mk/flow.mk
include mk/offset.mk
include mk/column.mk

all: rtl

# Python packages that the measurement code and its tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r tools/requirements.txt

test: deps rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Whole channel with its sequencer at the typical corner
channel: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) frame --corner tt_27C_1v80 --samples 0

# Every bench at its three corners, schematic netlists
corners: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) csc noise ramp ota power frame short offset replica startup read_droop --samples 0

# Every configuration runs, and the target fails after the last if any
# failed. The column's hour-long configuration and the drawn blocks' own
# run on one core each beside the channel's, and their logs follow its.
COLUMN_CONFIG := signoff/cuna_column.toml
BLOCK_CONFIGS := $(filter-out $(CONFIG) $(COLUMN_CONFIG),$(CONFIGS))
SIGNOFF_LOGS  := build/signoff-logs

# One configuration on one core, its log and exit status in SIGNOFF_LOGS
signoff_logged = name=$$(basename $(1) .toml); \
	$(SIGNOFF) run $(1) -j 1 > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	echo $$? > $(SIGNOFF_LOGS)/$$name.status

signoff: deps rtl layout
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS); status=0; \
	( $(call signoff_logged,$(COLUMN_CONFIG)) ) & column_job=$$!; \
	( for config in $(BLOCK_CONFIGS); do $(call signoff_logged,$$config); done ) & blocks=$$!; \
	channel=$$(basename $(CONFIG) .toml); \
	echo "---- signoff run $(CONFIG) ----"; \
	( $(SIGNOFF) run $(CONFIG); echo $$? > $(SIGNOFF_LOGS)/$$channel.status ) 2>&1 \
		| tee $(SIGNOFF_LOGS)/$$channel.log; \
	wait $$column_job $$blocks; \
	for config in $(COLUMN_CONFIG) $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "---- signoff run $$config ----"; \
		cat $(SIGNOFF_LOGS)/$$name.log; \
	done; \
	echo "---- verdicts ----"; \
	for config in $(CONFIG) $(COLUMN_CONFIG) $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		grep -E "^(FAIL|ERROR) |^ +fail " $(SIGNOFF_LOGS)/$$name.log; \
		echo "$$config: $$(tail -n 1 $(SIGNOFF_LOGS)/$$name.log)"; \
		test "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# Tables and curves from the last sign-off run and model records
DATASHEET_RUN ?= the latest signoff run in build/signoff
RECORDS_RUN   ?= make model-records
datasheet: deps
	$(PYTHON) -m tools.datasheet --run "$(DATASHEET_RUN)" --records build/model \
		--records-run "$(RECORDS_RUN)" doc/datasheet.md README.md
	$(PYTHON) -m tools.plots --runs build/signoff/cuna/spec --out doc

clean:
	rm -rf build
