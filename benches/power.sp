CUNA channel supply power over one frame, with the sequencer
* ------------------------------------------------------------------------------
* power.sp  Average channel power from a transient
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice
.include common/sequencer.spice

* Half of full scale
.param iph    = {qfs/2/(tint*tclk)}
.param tframe = {(reset_cycles + settle_cycles + tint + hold_cycles + read_cycles)*tclk}
.param t0     = {tfirst_edge + startup_cycles*tclk}

VDD     vdd   0  pwl(0 0 5u {vdd})
IREF    vdd   iref  pwl(0 0 5u 2u)
IPH     det   0  pwl(0 0 {t0} 0 {t0 + 10n} {iph})
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

XCH     det iref seq_fast seq_rst seq_shr seq_shs seq_sel col vdd 0  cuna_channel
CCOL    col   0  2p

.tran 20n {t0 + 2*tframe + 2u}

.control
save vdd vdd#branch seq_sel col
run

* Second frame, from the end of one Read to the end of the next
meas tran tread1 when v(seq_sel)=0.85 fall=1
meas tran tread2 when v(seq_sel)=0.85 fall=2
meas tran isupply avg i(vdd) from=$&tread1 to=$&tread2
meas tran vsupply avg v(vdd) from=$&tread1 to=$&tread2
let power_uw = -isupply * vsupply * 1e6
let frame_us = (tread2 - tread1) * 1e6
print power_uw frame_us
.endc
.end
