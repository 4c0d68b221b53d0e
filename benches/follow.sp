CUNA hold line follower loop stability, hold attached and apart
* ------------------------------------------------------------------------------
* follow.sp  Hold line follower phase margin
* ------------------------------------------------------------------------------

* A copy of the follower is driven from the bias generator's own vcasp line
* and its vbota line, and loads one channel's hold as in the channel. Its
* loop is broken between out and fb, its only feedback path.

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

VDD     vdd   0  {vdd}
IREF    vdd   iref  2u
VFAST   fast  0  0

XBIAS   iref fast vrst vrst vbn vcasp vcm vclp vbota vbcas vbsf vdd 0  cuna_bias
CW_VRST vrst  0  20f

* ------------------------------------------------------------------------------
* Follower, probe and hold
* ------------------------------------------------------------------------------

XFOL    vcasp out fb vbota vdd 0  cuna_follow

* Middlebrook double injection between out and fb
VPROBE  fb    out  dc 0 ac 0
IPROBE  0     out  dc 0 ac 0

* The hold's switch is closed during Reset and open otherwise. With the
* switch open, the 1e12 H inductor fixes the held level at DC only.
VRST    rst_s  0  {vdd}
RRST    rst_s  rst  1k
XIRST1  rst    0 0 vdd vdd rst_n  sky130_fd_sc_hd__inv_1
XIRST2  rst_n  0 0 vdd vdd rst_b  sky130_fd_sc_hd__inv_1
XHOLD   out   held rst_b rst_n vdd 0  cuna_hold
LHELD   out   held  1e12
CW_OUT  out   0  10f

.control
set num_threads=1
save vdd out fb vcasp vprobe#branch

op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let level = $supply

* Hold attached, then apart
compose rst_level values 1 0

foreach k 0 1
  let rl = rst_level[$k]*level
  alter @vrst[dc] = $&rl

  op
  let offset = (v(out) - v(vcasp))*1e3
  set offset_$k = "$&offset"

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 100 1g
  let vx = v(out)
  let vy = v(fb)
  set first = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 100 1g
  alter @iprobe[acmag] = 0
  let tv   = -{$first}.vx/{$first}.vy
  let ifwd = -vprobe#branch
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
let pm_held_deg   = $pm_0
let pm_apart_deg  = $pm_1
let ugf_held_mhz  = $ugf_0
let ugf_apart_mhz = $ugf_1
let loop_gain     = $gain_1
let offset_mv     = $offset_1

let pm_deg = pm_held_deg
if pm_apart_deg < pm_deg
  let pm_deg = pm_apart_deg
end

print pm_held_deg pm_apart_deg ugf_held_mhz ugf_apart_mhz loop_gain offset_mv
print pm_deg
.endc

.end
