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

# Every configuration runs, and the target fails after the last if any failed
signoff: deps rtl layout
	@status=0; for config in $(CONFIGS); do \
		echo "---- signoff run $$config ----"; \
		$(SIGNOFF) run $$config || status=1; \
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
