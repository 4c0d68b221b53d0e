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

# Column build, with Read stretched to one cycle a channel
build/rtl/cuna_seq32.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -P cuna_seq.READ_CYCLES=32 -o $@ $(RTL_SOURCES)

rtl-lint: $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall $(RTL_SOURCES)
