CUNA hold line follower loop stability, hold attached and apart
* ------------------------------------------------------------------------------
* follow.sp  Hold line follower phase margin
* ------------------------------------------------------------------------------

* Two copies of the follower are driven from the bias generator's own vcasp
* and vcm lines and its vbota line, and each loads one channel's hold as in
* the channel. Each loop is broken between out and fb, its only feedback
* path.

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

VDD     vdd   0  {vdd}
IREF    vdd   iref  2u
VFAST   fast  0  0

XBIAS   iref fast vrst vrst vbn vcasp vcm vclp vbota vbcas vbsf vdd 0  cuna_bias
CW_VRST vrst  0  20f

* ------------------------------------------------------------------------------
* Followers, probes and holds
* ------------------------------------------------------------------------------

XFOLC   vcasp outc fbc vbota vdd 0  cuna_follow
XFOLM   vcm   outm fbm vbota vdd 0  cuna_follow

* Middlebrook double injection between out and fb
VPROBEC fbc   outc  dc 0 ac 0
IPROBEC 0     outc  dc 0 ac 0
VPROBEM fbm   outm  dc 0 ac 0
IPROBEM 0     outm  dc 0 ac 0

* The holds' switches are closed during Reset and open otherwise. With a
* switch open, the 1e12 H inductor fixes the held level at DC only.
VRST    rst_s  0  {vdd}
RRST    rst_s  rst  1k
XIRST1  rst    0 0 vdd vdd rst_n  sky130_fd_sc_hd__inv_1
XIRST2  rst_n  0 0 vdd vdd rst_b  sky130_fd_sc_hd__inv_1
XHOLDC  outc  heldc rst_b rst_n vdd 0  cuna_hold
XHOLDM  outm  heldm rst_b rst_n vdd 0  cuna_hold
LHELDC  outc  heldc  1e12
LHELDM  outm  heldm  1e12
CW_OUTC outc  0  10f
CW_OUTM outm  0  10f

.control
set num_threads=1
save vdd outc fbc outm fbm vcasp vcm vprobec#branch vprobem#branch

op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let level = $supply

* Columns: vcasp with the hold attached and apart, then vcm likewise
compose rst_level values 1 0 1 0

foreach k 0 1 2 3
  let rl = rst_level[$k]*level
  alter @vrst[dc] = $&rl
  if $k > 1
    set line = m
  else
    set line = c
  end

  op
  if $k > 1
    let offset = (v(outm) - v(vcm))*1e3
  else
    let offset = (v(outc) - v(vcasp))*1e3
  end
  set offset_$k = "$&offset"

  alter @vprobe{$line}[acmag] = 1
  alter @iprobe{$line}[acmag] = 0
  ac dec 40 100 1g
  let vx = v(out{$line})
  let vy = v(fb{$line})
  set first = $curplot

  alter @vprobe{$line}[acmag] = 0
  alter @iprobe{$line}[acmag] = 1
  ac dec 40 100 1g
  alter @iprobe{$line}[acmag] = 0
  let tv   = -{$first}.vx/{$first}.vy
  let ifwd = -vprobe{$line}#branch
  let ti   = (1 - ifwd)/ifwd
  let t    = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph  = 180/pi*cph(t)
  let tdc  = tmag[0]
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  let ugfm = ugf/1e6
  set pm_$k = "$&pm"
  set ugf_$k = "$&ugfm"
  set gain_$k = "$&tdc"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

setplot const
let pm_vcasp_held_deg = $pm_0
let pm_vcasp_deg      = $pm_1
let pm_vcm_held_deg   = $pm_2
let pm_vcm_deg        = $pm_3
let ugf_vcasp_held_mhz = $ugf_0
let ugf_vcasp_mhz      = $ugf_1
let ugf_vcm_held_mhz   = $ugf_2
let ugf_vcm_mhz        = $ugf_3
let loop_gain_vcasp = $gain_1
let loop_gain_vcm   = $gain_3
let offset_vcasp_mv = $offset_1
let offset_vcm_mv   = $offset_3

let pm_deg = pm_vcasp_held_deg
if pm_vcasp_deg < pm_deg
  let pm_deg = pm_vcasp_deg
end
if pm_vcm_held_deg < pm_deg
  let pm_deg = pm_vcm_held_deg
end
if pm_vcm_deg < pm_deg
  let pm_deg = pm_vcm_deg
end

print pm_vcasp_held_deg pm_vcasp_deg pm_vcm_held_deg pm_vcm_deg
print ugf_vcasp_held_mhz ugf_vcasp_mhz ugf_vcm_held_mhz ugf_vcm_mhz
print loop_gain_vcasp loop_gain_vcm offset_vcasp_mv offset_vcm_mv
print pm_deg
.endc

.end
