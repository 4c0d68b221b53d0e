# ------------------------------------------------------------------------------
# flow.mk  Sequencer through the stock OpenROAD flow (ORFS, sky130hd)
# ------------------------------------------------------------------------------

SEQ_FLOW_PERIOD   ?= 1000
SEQ_SWEEP_PERIODS ?= 20 10 5 4 3 2.5 2

.PHONY: seq-flow flow-period-sweep

seq-flow:
	@flow/run.sh $(SEQ_FLOW_PERIOD) build/flow/main

flow-period-sweep:
	@flow/sweep.sh $(SEQ_SWEEP_PERIODS)
