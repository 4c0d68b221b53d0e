# ------------------------------------------------------------------------------
# model.mk  Channel model parameters and long model records
# ------------------------------------------------------------------------------

MODEL_CORNERS := tt_27C_1v80 ss_n40C_1v70 ff_85C_1v90
MODEL_RUNS    := build/model

.PHONY: model-params model-linearity model-noise model-column model-records

# The model bench at each corner, in parallel, one folder a corner
model-params: deps rtl layout
	@rm -rf $(MODEL_RUNS) && mkdir -p $(MODEL_RUNS)
	@status=0; pids=""; for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/$$corner \
			> $(MODEL_RUNS)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h "^model " $(MODEL_RUNS)/*.log; exit $$status

# Each record is written to build/model and fails the target when missed
model-linearity model-noise model-column:
	@$(PYTHON) -m tools.model_runs $(@:model-%=%) $(MODEL_RUNS) $(MODEL_CORNERS) \
		> $(MODEL_RUNS)/$(@:model-%=%).txt; status=$$?; \
		cat $(MODEL_RUNS)/$(@:model-%=%).txt; exit $$status

model-records: model-params
	-$(MAKE) --no-print-directory model-linearity
	-$(MAKE) --no-print-directory model-noise
	-$(MAKE) --no-print-directory model-column
