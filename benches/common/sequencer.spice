* ------------------------------------------------------------------------------
* sequencer.spice  Frame sequencer in Icarus through d_cosim
* ------------------------------------------------------------------------------

.include $ROOT/benches/common/sequencer_core.spice

.model seq_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/cuna_seq.vvp"])
