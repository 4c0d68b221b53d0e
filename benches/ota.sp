CUNA CDS OTA loop stability in the clamp, integrate and hold phases
* ------------------------------------------------------------------------------
* ota.sp  CDS OTA phase margin over the switch phases
* ------------------------------------------------------------------------------

* ---- Supplies -----------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vdda   vdda  0  {vdd}
Vss    vss   0  0

* ---- Stand-ins for the bias generator and CSC ----------------------------------
* Bias diodes as the port definitions of cuna_ota and cuna_buf state them
Vcm    vcm   0  {2*vdd/3}
Ibota  vdd   vbota  5u
XDOTA  vbota vbota vss vss sky130_fd_pr__nfet_01v8 w=2   l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibcas  vdd   vbcas  5u
XDCAS  vbcas vbcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
Ibsf   vdd   vbsf   5u
XDSF   vbsf  vbsf  vss vss sky130_fd_pr__nfet_01v8 w=3   l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CSC output at its reset level, with its output resistance and capacitance
Vcsc   csc   0    0.5
Rcsc   csc   in   130k
Ccsc   in    0    0.3p

* ---- Switch drive -------------------------------------------------------------
* Levels are set per phase in the control block
Vshr   shr   0    {vdd}
Vshrn  shr_n 0    0
Vshs   shs   0    {vdd}
Vshsn  shs_n 0    0
Vsel   sel   0    {vdd}
Vseln  sel_n 0    0

* ---- Stage and load -----------------------------------------------------------
XCDS   in out fb shr shr_n shs shs_n vcm vbota vbcas vdda vss cuna_cds
XBUF   out col sel sel_n vbsf vdd vss cuna_buf
Ccol   col   0    2p
Cwout  out   0    20f
Cwfb   fb    0    20f
Cwin   in    0    20f

* ---- Loop probe ---------------------------------------------------------------
* Middlebrook double injection between out and fb, the only feedback path
Vprobe fb    out  dc 0 ac 0
Iprobe 0     out  dc 0 ac 0

* ---- DC paths -----------------------------------------------------------------
* With the clamp open the summing node and node a have no DC path. The 1e12 H
* inductors fix their operating point and are open above 100 Hz, where their
* impedance is about 4e5 times that of C2. dcpath_share is the inductor's
* current over the probe current at the crossing. Vshift moves out away from
* vcm for the run at the bottom of the output range.
Lsum   out   shift      1e12
Vshift shift xcds.sum   0
La     in    xcds.a     1e12

.control
set num_threads=1
save vdd out fb vdda#branch vprobe#branch lsum#branch

* ---- Supply and OTA current ---------------------------------------------------
op
let supply = v(vdd)
let iota = -vdda#branch*1e6
set supply = "$&supply"
set iota = "$&iota"
setplot const
let level = $supply

* ---- Phases -------------------------------------------------------------------
* Columns: clamp, integrate, hold, integrate with out 0.8 V below vcm.
* The shift is entered as a magnitude because compose reads "0 -0.8" as a
* subtraction.
compose shr_level   values 1 0 0 0
compose shs_level   values 1 1 0 1
compose shift_level values 0 0 0 0.8

foreach k 0 1 2 3
  let rl = shr_level[$k]*level
  let rn = level - rl
  let sl = shs_level[$k]*level
  let sn = level - sl
  let vs = -shift_level[$k]
  alter @vshr[dc]   = $&rl
  alter @vshrn[dc]  = $&rn
  alter @vshs[dc]   = $&sl
  alter @vshsn[dc]  = $&sn
  alter @vshift[dc] = $&vs

  op
  let vout = v(out)
  set vnow = "$&vout"
  set vout_$k = "$&vout"

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 100 1g
  let vx = v(out)
  let vy = v(fb)
  let share = mag(lsum#branch)/mag(vprobe#branch)
  set first = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 100 1g
  let tv   = -{$first}.vx/{$first}.vy
  let ifwd = -vprobe#branch
  let ti   = (1 - ifwd)/ifwd
  let t    = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph  = 180/pi*cph(t)
  let sh   = {$first}.share
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph at=ugf
  meas ac shu find sh at=ugf
  let pm = 180 + phu
  if $vnow < 0.3 | $vnow > 1.4
    let pm = -1
  end
  let ugfm = ugf/1e6
  set pm_$k = "$&pm"
  set ugf_$k = "$&ugfm"
  set share_$k = "$&shu"
end

* ---- Figures ------------------------------------------------------------------
setplot const
let out_clamp_v   = $vout_0
let out_int_v     = $vout_1
let out_hold_v    = $vout_2
let out_int_low_v = $vout_3
let pm_clamp_deg   = $pm_0
let pm_int_top_deg = $pm_1
let pm_hold_deg    = $pm_2
let pm_int_low_deg = $pm_3
let iota_ua = $iota

* Integrate phase at both ends of the range
let pm_int_deg = pm_int_top_deg
let ugf_int = $ugf_1
if pm_int_low_deg < pm_int_deg
  let pm_int_deg = pm_int_low_deg
  let ugf_int = $ugf_3
end

let pm_deg  = pm_clamp_deg
let ugf_mhz = $ugf_0
if pm_int_deg < pm_deg
  let pm_deg  = pm_int_deg
  let ugf_mhz = ugf_int
end
if pm_hold_deg < pm_deg
  let pm_deg  = pm_hold_deg
  let ugf_mhz = $ugf_2
end

let dcpath_share = $share_0
if $share_1 > dcpath_share
  let dcpath_share = $share_1
end
if $share_2 > dcpath_share
  let dcpath_share = $share_2
end
if $share_3 > dcpath_share
  let dcpath_share = $share_3
end

print out_clamp_v out_int_v out_hold_v out_int_low_v
print pm_clamp_deg pm_int_top_deg pm_int_low_deg pm_int_deg pm_hold_deg
print pm_deg ugf_mhz iota_ua dcpath_share
.endc

.end
