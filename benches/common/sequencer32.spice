* ------------------------------------------------------------------------------
* sequencer32.spice  Frame sequencer with a 32-cycle Read, for the column
* ------------------------------------------------------------------------------

.include $ROOT/benches/common/sequencer_core.spice

.model seq_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/cuna_seq32.vvp"])
