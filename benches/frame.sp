CUNA channel frames at 0, I and 2I, and bright frames, with the sequencer
* ------------------------------------------------------------------------------
* frame.sp  Whole-channel frames from a supply ramp
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice
.include common/sequencer.spice

* Full-scale photocurrent at the sequencer's tint, and the frame signal I, so
* that 2I fills half of full scale
.param ifs    = {qfs/(tint*tclk)}
.param iph    = {ifs/4}
.param tframe = {(reset_cycles + settle_cycles + tint + hold_cycles + read_cycles)*tclk}
.param t0     = {tfirst_edge + startup_cycles*tclk}
.param tstep  = {t0 + tclk}

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0  pwl(0 0 5u {vdd})
IREF    vdd   iref  pwl(0 0 5u 2u)

* The photocurrent steps one cycle into each Reset phase: two dark frames
* (the first is warm-up), I, 2I, then 20 and 100 times full scale.
IPH     det   0  pwl(0 0  {tstep + 2*tframe} 0  {tstep + 2*tframe + 10n} {iph}
+                   {tstep + 3*tframe} {iph}  {tstep + 3*tframe + 10n} {2*iph}
+                   {tstep + 4*tframe} {2*iph}  {tstep + 4*tframe + 10n} {20*ifs}
+                   {tstep + 5*tframe} {20*ifs}  {tstep + 5*tframe + 10n} {100*ifs})
CDET    det   0  0.5p

* Frame settings, as levels for the control block
VTINT   tint_v  0  {tint}
RTINT   tint_v  0  1meg
VIPHV   iph_v   0  {iph}
RIPHV   iph_v   0  1meg
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

* ------------------------------------------------------------------------------
* Channel and column load
* ------------------------------------------------------------------------------

XCH     det iref seq_fast seq_rst seq_shr seq_shs seq_sel col vdd 0  cuna_channel
CCOL    col   0  2p

.tran 20n {t0 + 6*tframe + 2u}

.control
save col det vdd#branch seq_sel seq_shr seq_shs xch.xlane.csc xch.xlane.cds xch.vrst tint_v iph_v
run

* Waveforms for the datasheet's frame plot
set wr_singlescale
set wr_vecnames
wrdata frame_wave.txt v(col) v(det) v(xch.xlane.csc) v(xch.xlane.cds) v(seq_shr) v(seq_shs) v(seq_sel)

* Column level 100 ns before the end of each Read
foreach frame 1 2 3 4 5 6
  meas tran tread$frame when v(seq_sel)=0.85 fall=$frame
end
let t1 = tread1 - 100n
let t2 = tread2 - 100n
let t3 = tread3 - 100n
let t4 = tread4 - 100n
let t5 = tread5 - 100n
let t6 = tread6 - 100n
meas tran vwarm find v(col) at=$&t1
meas tran vdark find v(col) at=$&t2
meas tran vone  find v(col) at=$&t3
meas tran vtwo  find v(col) at=$&t4
meas tran vb20  find v(col) at=$&t5
meas tran vb100 find v(col) at=$&t6

let step_one = vdark - vone
let step_two = vdark - vtwo
let ratio = step_two / step_one
let ratio_error_pct = abs(ratio - 2) / 2 * 100
let bright_swing_v = min(vdark - vb20, vdark - vb100)
let frame_us = (tread3 - tread2) * 1e6
print step_one step_two ratio_error_pct bright_swing_v frame_us

* Settings and levels for the channel model's comparison
let tint_cycles = v(tint_v)[0]
let photocurrent = v(iph_v)[0]
echo "tint_cycles = $&tint_cycles" > frame_levels.txt
echo "photocurrent_a = $&photocurrent" >> frame_levels.txt
echo "v_dark = $&vdark" >> frame_levels.txt
echo "v_one = $&vone" >> frame_levels.txt
echo "v_two = $&vtwo" >> frame_levels.txt
.endc
.end
