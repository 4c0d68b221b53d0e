# ------------------------------------------------------------------------------
# tb.mk  Sequencer testbench and reset test
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3

TB_BUILD     := build/tb
TB_TIMING    := $(TB_BUILD)/frame_timing.svh
MODEL_SOURCE := model/cuna_channel.sv

.PHONY: seq-bench seq-reset

$(TB_TIMING): benches/common/frame.spice tools/frame_timing.py
	@$(PYTHON) -m tools.frame_timing $@ $<

# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

# The compiler's messages go to a log, so that make -s prints only the
# testbench output, and are shown on stderr when the build fails.
$(TB_BUILD)/cuna_seq_tb.vvp: tb/cuna_seq_tb.sv rtl/cuna_seq.sv $(MODEL_SOURCE) $(TB_TIMING)
	@$(IVERILOG) -g2012 -I $(TB_BUILD) -o $@ tb/cuna_seq_tb.sv rtl/cuna_seq.sv \
		$(MODEL_SOURCE) > $@.log 2>&1 || { cat $@.log >&2; rm -f $@; exit 1; }

$(TB_BUILD)/cuna_seq_reset_tb.vvp: tb/cuna_seq_reset_tb.sv rtl/cuna_seq.sv $(TB_TIMING)
	@$(IVERILOG) -g2012 -I $(TB_BUILD) -o $@ tb/cuna_seq_reset_tb.sv rtl/cuna_seq.sv \
		> $@.log 2>&1 || { cat $@.log >&2; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# $(call run_bench,VVP,LAST) runs one testbench and fails unless vvp exits
# cleanly and the last line of its output matches LAST.
define run_bench
	@$(VVP) -n $(1) > $(1:.vvp=.out) 2>&1; status=$$?; \
	cat $(1:.vvp=.out); \
	if [ $$status -ne 0 ]; then \
		echo "$@: vvp exited with status $$status" >&2; exit 1; \
	fi; \
	if ! tail -n 1 $(1:.vvp=.out) | grep -Eq '^$(2) = [0-9]+$$'; then \
		echo "$@: the run ended without its $(2) line" >&2; exit 1; \
	fi
endef

seq-bench: $(TB_BUILD)/cuna_seq_tb.vvp
	$(call run_bench,$<,failures)

seq-reset: $(TB_BUILD)/cuna_seq_reset_tb.vvp
	$(call run_bench,$<,unknown_outputs)
