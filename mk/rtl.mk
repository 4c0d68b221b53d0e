# ------------------------------------------------------------------------------
# rtl.mk  Sequencer build and lint
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog
VERILATOR ?= verilator

RTL_SOURCES := rtl/cuna_seq.sv

.PHONY: rtl rtl-lint

rtl: build/rtl/cuna_seq.vvp build/rtl/cuna_seq32.vvp

build/rtl/cuna_seq.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL_SOURCES)

# Column build, with Read stretched to one cycle a channel and the column's
# longer start-up from the common frame file
COLUMN_STARTUP_CYCLES := $(shell sed -n 's/^\.param column_startup_cycles *= *\([0-9][0-9]*\) *$$/\1/p' benches/common/frame.spice)
ifeq ($(COLUMN_STARTUP_CYCLES),)
  $(error benches/common/frame.spice gives no column_startup_cycles)
endif

build/rtl/cuna_seq32.vvp: $(RTL_SOURCES) mk/rtl.mk benches/common/frame.spice
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -P cuna_seq.READ_CYCLES=32 \
		-P cuna_seq.STARTUP_CYCLES=$(COLUMN_STARTUP_CYCLES) -o $@ $(RTL_SOURCES)

rtl-lint: $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall $(RTL_SOURCES)
