CUNA dark-frame output level at the column, for offset over mismatch
* ------------------------------------------------------------------------------
* offset.sp  Dark frame after CDS, with the sequencer
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice
.include common/sequencer.spice

.param tframe = {(reset_cycles + settle_cycles + tint + hold_cycles + read_cycles)*tclk}
.param t0     = {tfirst_edge + startup_cycles*tclk}

VDD     vdd   0  pwl(0 0 5u {vdd})
IREF    vdd   iref  pwl(0 0 5u 2u)
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

XCH     det iref seq_fast seq_rst seq_shr seq_shs seq_sel col vdd 0  cuna_channel
CCOL    col   0  2p

.tran 20n {t0 + 2*tframe + 2u}

.control
save col seq_sel
run

* Second dark frame, 100 ns before the end of its Read
meas tran tread2 when v(seq_sel)=0.85 fall=2
let tsample = tread2 - 100n
meas tran vdark find v(col) at=$&tsample
let offset_mv = vdark * 1000
print offset_mv
.endc
.end
