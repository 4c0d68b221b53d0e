Sequencer phase lengths through d_cosim
* ------------------------------------------------------------------------------
* seq_cosim.sp  Sequencer phase lengths through d_cosim
* ------------------------------------------------------------------------------

vdd  vdd  0  pwl(0 0 5u {vdd})

.include $ROOT/benches/common/sequencer.spice

* ------------------------------------------------------------------------------
* Kit inverter loads
* ------------------------------------------------------------------------------

xload_rst   seq_rst   0 0 vdd vdd load_rst   sky130_fd_sc_hd__inv_1
xload_shr   seq_shr   0 0 vdd vdd load_shr   sky130_fd_sc_hd__inv_1
xload_shs   seq_shs   0 0 vdd vdd load_shs   sky130_fd_sc_hd__inv_1
xload_sel   seq_sel   0 0 vdd vdd load_sel   sky130_fd_sc_hd__inv_1
xload_fast  seq_fast  0 0 vdd vdd load_fast  sky130_fd_sc_hd__inv_1
xload_a0    seq_addr0 0 0 vdd vdd load_a0    sky130_fd_sc_hd__inv_1
xload_a1    seq_addr1 0 0 vdd vdd load_a1    sky130_fd_sc_hd__inv_1
xload_a2    seq_addr2 0 0 vdd vdd load_a2    sky130_fd_sc_hd__inv_1
xload_a3    seq_addr3 0 0 vdd vdd load_a3    sky130_fd_sc_hd__inv_1
xload_a4    seq_addr4 0 0 vdd vdd load_a4    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Phase lengths, second frame
* ------------------------------------------------------------------------------

.tran 100n 120u

* Every output must stay low while rst_n is low.
.meas tran idle_max   max par('v(seq_rst) + v(seq_shr) + v(seq_shs) + v(seq_sel) + v(seq_fast)
+ + v(seq_addr0) + v(seq_addr1) + v(seq_addr2) + v(seq_addr3) + v(seq_addr4)') from=0.1u to=7.9u

.meas tran fast_delay trig v(seq_rst_n_a) val={vdd/2} rise=1 targ v(seq_fast) val={vdd/2} rise=1
.meas tran fast_len   trig v(seq_fast) val={vdd/2} rise=1 targ v(seq_fast) val={vdd/2} fall=1
* rst rises a second time with sel, at the start of the first Read, and stays
* high through the Reset that follows
.meas tran read_rst   trig v(seq_sel)  val={vdd/2} rise=1 targ v(seq_rst)  val={vdd/2} rise=2
.meas tran reset_len  trig v(seq_sel)  val={vdd/2} fall=1 targ v(seq_rst)  val={vdd/2} fall=2
.meas tran settle_len trig v(seq_rst)  val={vdd/2} fall=2 targ v(seq_shr)  val={vdd/2} fall=2
.meas tran cds_len    trig v(seq_shr)  val={vdd/2} fall=2 targ v(seq_shs)  val={vdd/2} fall=2
.meas tran hold_len   trig v(seq_shs)  val={vdd/2} fall=2 targ v(seq_sel)  val={vdd/2} rise=2
.meas tran read_len   trig v(seq_sel)  val={vdd/2} rise=2 targ v(seq_sel)  val={vdd/2} fall=2
.meas tran addr_step  trig v(seq_sel)  val={vdd/2} rise=2 targ v(seq_addr0) val={vdd/2} rise=2
.meas tran addr0_len  trig v(seq_addr0) val={vdd/2} rise=2 targ v(seq_addr0) val={vdd/2} fall=2
.meas tran frame_len  trig v(seq_sel)  val={vdd/2} fall=1 targ v(seq_sel)  val={vdd/2} fall=2

.end
