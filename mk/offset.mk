# ------------------------------------------------------------------------------
# offset.mk  Offset shares of each channel device
# ------------------------------------------------------------------------------

OFFSET_RUNS    := build/offset_shares
OFFSET_CONFIG  := benches/offset_shares.toml
OFFSET_CORNER  := tt_27C_1v80

# The offset row's own figure and sample count, for the quadrature check
OFFSET_SIGMA_MV ?=
OFFSET_SAMPLES  ?= 20

.PHONY: offset-shares

# The copied sigma logs survive the steps' run, which empties the other
# folders of the configuration. About 20 minutes on two cores. The steps run on the schematics, because
# the extracted netlists rename and split the drawn devices.
offset-shares: deps rtl layout
	@mkdir -p $(OFFSET_RUNS)
	$(PYTHON) -m tools.offset_shares decks cells/cuna_channel.spice benches/offset.sp \
		$(OFFSET_RUNS) > $(OFFSET_RUNS)/decks.txt
	@cat $(OFFSET_RUNS)/decks.txt
	$(SIGNOFF) sim $(OFFSET_CONFIG) offset_sigma --corner $(OFFSET_CORNER) --samples 4 \
		-j 2 --out $(OFFSET_RUNS)/sigma_run
	@rm -rf $(OFFSET_RUNS)/sigma && mkdir -p $(OFFSET_RUNS)/sigma
	@for log in $(OFFSET_RUNS)/sigma_run/spec/offset_sigma/*/run.log; do \
		sample=$$(basename $$(dirname $$log)); mkdir -p $(OFFSET_RUNS)/sigma/$$sample; \
		cp $$log $(OFFSET_RUNS)/sigma/$$sample/; done
	$(SIGNOFF) sim $(OFFSET_CONFIG) offset_steps --corner $(OFFSET_CORNER) --samples 0 \
		--schematic -j 2 --at $$(grep '^probe=' $(OFFSET_RUNS)/decks.txt) \
		--out $(OFFSET_RUNS)/steps > $(OFFSET_RUNS)/steps.log
	$(PYTHON) -m tools.offset_shares report cells/cuna_channel.spice \
		$(OFFSET_RUNS)/sigma \
		$(OFFSET_RUNS)/steps/spec/offset_steps \
		$(if $(OFFSET_SIGMA_MV),$(OFFSET_SIGMA_MV) $(OFFSET_SAMPLES)) \
		> $(OFFSET_RUNS)/shares.txt; status=$$?; cat $(OFFSET_RUNS)/shares.txt; exit $$status
