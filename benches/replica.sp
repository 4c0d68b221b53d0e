CUNA replica loop phase margin in the reset, integrate and start-up states
* ------------------------------------------------------------------------------
* replica.sp  Replica bias loop gain and phase margin
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0  {vdd}
IREF    vdd   iref  2u
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

* Control levels, each through a source resistance. rst is set per state in
* the control block.
VRST    rst_s   0  {vdd}
VSHR    shr_s   0  {vdd}
VSHS    shs_s   0  {vdd}
VSEL    sel_s   0  0
VFAST   fast_s  0  0
RRST    rst_s   rst   1k
RSHR    shr_s   shr   1k
RSHS    shs_s   shs   1k
RSEL    sel_s   sel   1k
RFAST   fast_s  fast  1k

* ------------------------------------------------------------------------------
* Channel with its replica loop opened
* ------------------------------------------------------------------------------

* The body of cuna_channel, repeated so that the probe can stand between the
* follower's output and vrst, which the channel joins directly. Every load of
* vrst stays on the far side of the probe.
XIRST1  rst    0 0 vdd vdd rst_n   sky130_fd_sc_hd__inv_1
XIRST2  rst_n  0 0 vdd vdd rst_b   sky130_fd_sc_hd__inv_1
XISHR1  shr    0 0 vdd vdd shr_n   sky130_fd_sc_hd__inv_1
XISHR2  shr_n  0 0 vdd vdd shr_b   sky130_fd_sc_hd__inv_1
XISHS1  shs    0 0 vdd vdd shs_n   sky130_fd_sc_hd__inv_1
XISHS2  shs_n  0 0 vdd vdd shs_b   sky130_fd_sc_hd__inv_1
XISEL1  sel    0 0 vdd vdd sel_n   sky130_fd_sc_hd__inv_1
XISEL2  sel_n  0 0 vdd vdd sel_b   sky130_fd_sc_hd__inv_1
XIFST1  fast   0 0 vdd vdd fast_n  sky130_fd_sc_hd__inv_1
XIFST2  fast_n 0 0 vdd vdd fast_b  sky130_fd_sc_hd__inv_1

XBIAS   iref fast_b vrst vdrive vbn vcasp vcm vclp vbota vbcas vbsf vdd 0  cuna_bias
XHOLD   csc vbn_hold rst_b rst_n vdd 0                                  cuna_hold
XHOLDC  vcasp vcasp_hold rst_b rst_n vdd 0                              cuna_hold
XHOLDM  vcm vcm_hold shr_b shr_n vdd 0                                  cuna_hold
XRESET  det vrst rst_n rst_b vdd 0                                      cuna_reset
XCSC    det csc vcasp_hold vbn_hold vclp shr_n vdd 0                    cuna_csc
XCDS    csc cds cds shr_b shr_n shs_b shs_n vcm_hold vbota vbcas vdd 0  cuna_cds
XBUF    cds col sel_b sel_n vbsf vdd 0                                  cuna_buf

CW_CSC   csc   0  15f
CW_CDS   cds   0  15f
CW_VRST  vrst  0  20f
CW_VBN   vbn   0  20f
CCOL     col   0  2p

* ---- Loop probe ---------------------------------------------------------------
* Middlebrook double injection at the follower's output, which every path
* from vrst back to vrst passes, including those through the detector node,
* the CSC and the held biases in the reset phase
Vprobe  vrst  vdrive  dc 0 ac 0
Iprobe  0     vdrive  dc 0 ac 0

* ---- Opened loop at DC ---------------------------------------------------------
* A second bias generator with its vrst input swept and its follower free.
* Each crossing of its output with its input is an operating point of the loop.
IOPEN   vdd   iopen  2u
VSWEEP  vsweep  0  0
XOPEN   iopen fast_b vsweep vopen vbn_o vcasp_o vcm_o vclp_o vbota_o vbcas_o vbsf_o vdd 0  cuna_bias

.control
set num_threads=1
save vdd vrst vdrive vprobe#branch xbias.x xbias.vref0 xbias.g vsweep vopen

* ---- Supply -------------------------------------------------------------------
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let level = $supply

* ---- States -------------------------------------------------------------------
* Column 0 is the reset phase (switch closed onto the detector node), column 1
* the integrate phase (switch open), column 2 the reset phase during start-up
* (fast high, filters bypassed, start-up aid enabled)
compose rst_level  values 1 0 1
compose fast_level values 0 0 1

foreach k 0 1 2
  let rl = rst_level[$k]*level
  let fl = fast_level[$k]*level
  alter @vrst[dc]  = $&rl
  alter @vfast[dc] = $&fl

  op
  let vrst_now = v(vrst)
  let offset_now = (v(xbias.x) - v(xbias.vref0))*1e3
  set vrst_$k = "$&vrst_now"
  set offset_$k = "$&offset_now"
  let bad = (abs(offset_now) gt 5) + (vrst_now lt 0.7) + (vrst_now gt 1.6)
  set bad = "$&bad"

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 0.1 1g
  let vx = v(vdrive)
  let vy = v(vrst)
  set first = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 0.1 1g
  let tv   = -{$first}.vx/{$first}.vy
  let ifwd = -vprobe#branch
  let ti   = (1 - ifwd)/ifwd
  let t    = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph  = 180/pi*cph(t)
  let tph  = tph - 360*floor((tph[0] + 180)/360)
  let tdb  = db(t)
  meas ac ugf  when tmag=1 fall=1
  meas ac ugfl when tmag=1 fall=last
  meas ac phu  find tph at=ugf
  meas ac phl  find tph at=ugfl
  meas ac gdc  find tdb at=0.1
  set wr_singlescale
  set wr_vecnames
  wrdata loop$k tmag tph
  let pm = 180 + phu
  let ugfw = ugf
  if phl < phu
    let pm = 180 + phl
    let ugfw = ugfl
  end

  * Outside the working range the margin means nothing
  if $bad > 0
    let pm = -1
  end
  let ugfk = ugfw/1e3
  set pm_$k = "$&pm"
  set ugf_$k = "$&ugfk"
  set gdc_$k = "$&gdc"
end

* ---- Operating points ---------------------------------------------------------
* The opened copy is swept with fast low and high; every crossing of its
* output with its input counts
foreach k 0 1
  let fl = fast_level[2*$k]*level
  alter @vfast[dc] = $&fl
  dc vsweep 0 $supply 10m
  let above = v(vopen) gt v(vsweep)
  let last = length(above) - 1
  let first = last - 1
  let flips = abs(above[1,$&last] - above[0,$&first])
  let count = mean(flips)*length(flips)
  set count_$k = "$&count"
end

* ---- Figures ------------------------------------------------------------------
setplot const
let vrst_v         = $vrst_0
let vrst_open_v    = $vrst_1
let vrst_fast_v    = $vrst_2
let x_offset_mv    = $offset_0
let pm_reset_deg   = $pm_0
let pm_open_deg    = $pm_1
let pm_fast_deg    = $pm_2
let ugf_reset_khz  = $ugf_0
let ugf_open_khz   = $ugf_1
let ugf_fast_khz   = $ugf_2
let gain_reset_db  = $gdc_0
let gain_open_db   = $gdc_1
let gain_fast_db   = $gdc_2
let points_op      = $count_0
let points_fast    = $count_1

let pm_deg  = pm_reset_deg
let ugf_khz = ugf_reset_khz
if pm_open_deg < pm_deg
  let pm_deg  = pm_open_deg
  let ugf_khz = ugf_open_khz
end
if pm_fast_deg < pm_deg
  let pm_deg  = pm_fast_deg
  let ugf_khz = ugf_fast_khz
end
let loop_gain_db = gain_reset_db
if gain_open_db < loop_gain_db
  let loop_gain_db = gain_open_db
end
if gain_fast_db < loop_gain_db
  let loop_gain_db = gain_fast_db
end

* A loop that can rest at a second point has no margin to speak of
let operating_points = points_op
if points_fast > operating_points
  let operating_points = points_fast
end
if operating_points <> 1
  let pm_deg = -1
end

print vrst_v vrst_open_v vrst_fast_v x_offset_mv
print pm_reset_deg pm_open_deg pm_fast_deg ugf_reset_khz ugf_open_khz ugf_fast_khz
print gain_reset_db gain_open_db gain_fast_db points_op points_fast
print pm_deg ugf_khz loop_gain_db operating_points
.endc

.end
