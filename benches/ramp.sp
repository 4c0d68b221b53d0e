CUNA integration ramp at the column for swing and INL
* ------------------------------------------------------------------------------
* ramp.sp  Integration ramp through CDS and buffer
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice

* A first ramp at half of full scale measures the conversion gain of the
* corner. The second is scaled to move the column by 0.8 V in 20 us, so it
* runs past the end of the linear range at every corner, with the same
* share of its signal before the clamp as a full-scale frame.
.param iramp  = {0.5*qfs/(20*tclk)}

* With rated_tint set, the second ramp runs instead at the full-scale
* photocurrent of that integration time, so the charge before the clamp is
* that of a full-scale frame at rated_tint.
.param rated_tint = 0
.param tstart = {1u}
.param trst   = {reset_cycles*tclk}
.param tclamp = {(reset_cycles + settle_cycles)*tclk}
.param tstop  = {tclamp + 24u}

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0  {vdd}
IREF    vdd   iref  2u
VRAMP   ramp_on 0  pwl(0 0 {tstart} 0 {tstart + 1n} 1)
RRAMP   ramp_on 0  1meg
BIPH    det   0  i = v(ramp_on)*v(iramp)
CDET    det   0  0.5p
XDLEAK  0     leak  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
VLEAK   leak  det  0
VRATED  rated 0  {rated_tint > 0 ? qfs/(rated_tint*tclk) : 0}
RRATED  rated 0  1meg
VIRAMP  iramp 0  {iramp}
RIRAMP  iramp 0  1meg
VTCL    tcl   0  {tclamp}
RTCL    tcl   0  1meg
VTRS    trs   0  {trst}
RTRS    trs   0  1meg

* Reset and Settle as the sequencer times them, then integrate with the
* column selected
VRST    rst_s   0  pwl(0 {vdd} {trst} {vdd} {trst + 2n} 0)
VSHR    shr_s   0  pwl(0 {vdd} {tclamp} {vdd} {tclamp + 2n} 0)
VSHS    shs_s   0  {vdd}
VSEL    sel_s   0  {vdd}
VFAST   fast_s  0  0
RRST    rst_s   rst   1k
RSHR    shr_s   shr   1k
RSHS    shs_s   shs   1k
RSEL    sel_s   sel   1k
RFAST   fast_s  fast  1k

XCH     det iref fast rst shr shs sel col vdd 0  cuna_channel
CCOL    col   0  2p

.tran 20n {tstop}

.control
set wr_singlescale
set wr_vecnames

* ---- Conversion gain of the corner --------------------------------------------
run
let ta = v(tcl)[0] + 3e-6
let tb = v(tcl)[0] + 8e-6
meas tran cola find v(col) at=$&ta
meas tran colb find v(col) at=$&tb
let slope = (cola - colb)/(tb - ta)

* A column that does not fall leaves the ramp unscaled, so the run ends with
* a record that the post script rejects rather than a division error
let scaled = v(iramp)[0]
if slope > 0
  let scaled = v(iramp)[0]*0.8/(slope*20e-6)
end
if v(rated)[0] > 0
  let scaled = v(rated)[0]
end
set scaled = "$&scaled"
alter @viramp[dc] = $scaled

* ---- Ramp past the end of the range --------------------------------------------
run
let v_col = v(col)
let v_node = v(det)
wrdata ramp.txt v_col v_node

* Block outputs for the channel model's transfer fits
let v_csc = v(xch.xlane.csc)
let v_cds = v(xch.xlane.cds)
wrdata ramp_blocks.txt v_node v_csc v_cds v_col
* The window opens once the CDS output follows the ramp after the clamp
let t0 = v(tcl)[0] + 0.5e-6
let t1 = v(tcl)[0] + 23e-6
let photocurrent = v(iramp)[0]
* Dark current is read while reset holds the node still, because the
* diode's charging current swamps its leakage along the ramp
let t_leak = v(trs)[0] - 1e-6
let t_release = v(trs)[0]
meas tran ileak avg i(vleak) from=$&t_leak to=$&t_release
let dark_current = -ileak
echo "ramp_t0_s = $&t0" > ramp_params.txt
echo "ramp_t1_s = $&t1" >> ramp_params.txt
echo "photocurrent_a = $&photocurrent" >> ramp_params.txt
echo "dark_current_a = $&dark_current" >> ramp_params.txt
let t_clamp = v(tcl)[0]
echo "reset_release_s = $&t_release" >> ramp_params.txt
echo "clamp_release_s = $&t_clamp" >> ramp_params.txt
.endc
.end
