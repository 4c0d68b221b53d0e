CUNA CSC gain and Miller gain in the integrating state, over the swing
* ------------------------------------------------------------------------------
* csc.sp  CSC small-signal gains while the channel integrates
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice

* CSC swing behind the rated 0.6 V at the column: 0.6 V over the CDS gain of
* 2 and the buffer's 0.83, with the charge of the settle cycles that comes
* before the clamp opens at tint = 20
.param csc_swing = {0.6/(2*0.83)*(20 + settle_cycles)/20}

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0  {vdd}
IREF    vdd   iref  2u
IPH     det   0  dc 0 ac 1
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
VSWING  swing 0  {csc_swing}
RSWING  swing 0  1meg

* Integrating state: reset and clamp open, input switch closed, biases held.
* rst starts high, so that the first operating point is the reset state in
* which the hold samples the load.
VRST    rst_s   0  {vdd}
VSHR    shr_s   0  0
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

* DC-only paths, as in the noise bench. VSTEP lowers the integration node's
* DC level below vrst, which walks the CSC output along its swing. The load's
* gate follows the CSC output at DC through EHOLD at the reset point, as the
* hold samples it, and stays at that level through the walk.
LDET    det   dstep  1e12
VSTEP   dstep xch.vrst  0
LSUM    xch.xlane.cds  xch.xlane.xcds.sum  1e12
LHOLD   hold  xch.xlane.vbn_hold  1e12
EHOLD   hold  hfix  xch.xlane.csc 0  1
VHFIX   hfix  0  0
LHOLDC  xch.vcasp  xch.xlane.vcasp_hold  1e12
LHOLDM  xch.vcm  xch.xlane.vcm_hold  1e12

* The replica loop has a second, dead operating point, which holds only at
* DC and which an operating point can fall into
.nodeset v(xch.vrst)=1.1

.control
set num_threads=1
save det xch.xlane.csc xch.xlane.xcsc.d1 xch.xlane.vbn_hold swing

* ---- Reset operating point ----------------------------------------------------
op
let held = v(xch.xlane.vbn_hold)
set held = "$&held"
alter @ehold[gain] = 0
alter @vhfix[dc] = $held
alter @vrst[dc] = 0
op
set csc0 = "$&v(xch.xlane.csc)"
set span = "$&v(swing)"
ac lin 1 1k 1k
let g = mag(v(xch.xlane.csc)/v(det))
let m = mag(v(xch.xlane.xcsc.d1)/v(det))
set gain0 = "$&g"
set miller0 = "$&m"

* ---- Steps along the swing ----------------------------------------------------
* Each step moves the node by an eighth of the swing over the gain at the
* last point, so the steps follow the gain as it bends.
set gain_swing = $gain0
set gain_peak = $gain0
set miller_max = $miller0
set last_gain = $gain0
set covered = 0
set node_shift = 0
set points = 0
dowhile $covered < $span
  setplot const
  let shift = $node_shift - $span/8/$last_gain
  set node_shift = "$&shift"
  alter @vstep[dc] = $node_shift
  op
  let moved = v(xch.xlane.csc) - $csc0
  set covered = "$&moved"
  ac lin 1 1k 1k
  let g = mag(v(xch.xlane.csc)/v(det))
  let m = mag(v(xch.xlane.xcsc.d1)/v(det))
  set last_gain = "$&g"
  if g < $gain_swing
    set gain_swing = "$&g"
  end
  if g > $gain_peak
    set gain_peak = "$&g"
  end
  if m > $miller_max
    set miller_max = "$&m"
  end
  let count = $points + 1
  set points = "$&count"
  if count > 24
    set covered = $span
    set gain_swing = 0
  end
end

setplot const
let csc_reset_v = $csc0
let swing_v = $span
let gain = $gain0
let miller = $miller_max
let gain_swing = $gain_swing
let gain_peak = $gain_peak
let flatness_pct = (gain_peak - gain)/gain_peak*100
let points = $points
let miller_reset = $miller0
print csc_reset_v swing_v gain miller miller_reset gain_swing gain_peak flatness_pct points
.endc
.end
