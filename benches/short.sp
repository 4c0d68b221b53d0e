CUNA frames at the shortest integration time, up to full scale
* ------------------------------------------------------------------------------
* short.sp  Frames at tint = 4 with the sequencer
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice
.include common/sequencer.spice

.param tint = 4

* Full-scale photocurrent at tint = 4
.param ifs    = {qfs/(tint*tclk)}
.param tframe = {(reset_cycles + settle_cycles + tint + hold_cycles + read_cycles)*tclk}
.param t0     = {tfirst_edge + startup_cycles*tclk}
.param tstep  = {t0 + tclk}

VDD     vdd   0  pwl(0 0 5u {vdd})
IREF    vdd   iref  pwl(0 0 5u 2u)

* Two dark frames (the first is warm-up), half scale, then full scale
IPH     det   0  pwl(0 0 {tstep + 2*tframe} 0 {tstep + 2*tframe + 10n} {ifs/2}
+                   {tstep + 3*tframe} {ifs/2} {tstep + 3*tframe + 10n} {ifs})
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

XCH     det iref seq_fast seq_rst seq_shr seq_shs seq_sel col vdd 0  cuna_channel
CCOL    col   0  2p

.tran 20n {t0 + 4*tframe + 2u}

.control
save col seq_sel
run

foreach frame 2 3 4
  meas tran tread$frame when v(seq_sel)=0.85 fall=$frame
end
let t2 = tread2 - 100n
let t3 = tread3 - 100n
let t4 = tread4 - 100n
meas tran vdark find v(col) at=$&t2
meas tran vhalf find v(col) at=$&t3
meas tran vfull find v(col) at=$&t4
let step_half = vdark - vhalf
let step_full = vdark - vfull
let ratio_error_pct = abs(step_full / step_half - 2) / 2 * 100
let frame_us = (tread3 - tread2) * 1e6
print step_half step_full ratio_error_pct frame_us
.endc
.end
