CUNA CDS OTA loop stability in the clamp, integrate and hold phases
* ------------------------------------------------------------------------------
* ota.sp  CDS OTA phase margin over the switch phases
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0  {vdd}
IREF    vdd   iref  2u
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

* Switch levels, set per phase in the control block
VRST    rst_s   0  {vdd}
VSHR    shr_s   0  {vdd}
VSHS    shs_s   0  {vdd}
VSEL    sel_s   0  {vdd}
VFAST   fast_s  0  0
RRST    rst_s   rst   1k
RSHR    shr_s   shr   1k
RSHS    shs_s   shs   1k
RSEL    sel_s   sel   1k
RFAST   fast_s  fast  1k

* ------------------------------------------------------------------------------
* Channel, connected as in cuna_channel but with out and fb apart
* ------------------------------------------------------------------------------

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

XBIAS   iref fast_b vrst vrst vbn vcasp vcm vclp vbota vbcas vbsf vdd 0  cuna_bias
XHOLD   csc vbn_hold rst_b rst_n vdd 0                                          cuna_hold
XHOLDC  vcasp vcasp_hold rst_b rst_n vdd 0                                      cuna_hold
XHOLDM  vcm vcm_hold shr_b shr_n vdd 0                                          cuna_hold
XRESET  det vrst rst_n rst_b vdd 0                                              cuna_reset
XCSC    det csc vcasp_hold vbn_hold vclp shr_n vdd 0                  cuna_csc
XCDS    csc out fb shr_b shr_n shs_b shs_n vcm_hold vbota vbcas vdd_cds 0  cuna_cds
XBUF    out col sel_b sel_n vbsf vdd 0                                cuna_buf
CCOL    col   0  2p

CW_CSC   csc   0  15f
CW_CDS   out   0  15f
CW_VRST  vrst  0  20f
CW_VBN   vbn   0  20f

* OTA supply current
VICDS   vdd   vdd_cds  0

* ------------------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------------------

* Middlebrook double injection between out and fb, the only feedback path
VPROBE  fb    out  dc 0 ac 0
IPROBE  0     out  dc 0 ac 0

* ------------------------------------------------------------------------------
* DC-only paths
* ------------------------------------------------------------------------------

* With reset, clamp or input switch open, the integration node, the held
* biases, the summing node and node a have no DC path. The 1e12 H inductors
* fix them at the levels that the switches leave and are open above 100 Hz,
* where their impedance is about 4e5 times that of C2. dcpath_share is their
* summed current over the probe current at the crossing. VSHIFT moves out
* down from the summing node for the run at the bottom of the output range.
LDET    det       vrst        1e12
LHOLD   csc       vbn_hold    1e12
LHOLDC  vcasp     vcasp_hold  1e12
LHOLDM  vcm       vcm_hold    1e12
LSUM    out       shift       1e12
VSHIFT  shift     xcds.sum    0
LA      csc       xcds.a      1e12

.control
set num_threads=1
save vdd out fb csc det vicds#branch vprobe#branch
save ldet#branch lhold#branch lholdc#branch lholdm#branch lsum#branch la#branch

* ------------------------------------------------------------------------------
* Supply and OTA current
* ------------------------------------------------------------------------------

op
let supply = v(vdd)
let iota = vicds#branch*1e6
set supply = "$&supply"
set iota = "$&iota"
setplot const
let level = $supply

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

* Columns: clamp during reset, integrate, hold, integrate with out at
* out_low. The select switch stays closed, so the buffer and column load the
* stage in every phase. The last column shifts out from its level in the
* integrate column, where out and the summing node are equal at DC.
compose rst_level values 1 0 0 0
compose shr_level values 1 0 0 0
compose shs_level values 1 1 0 1
compose low_level values 0 0 0 1
let out_low = 0.4
set vout_1 = 0

foreach k 0 1 2 3
  let rl = rst_level[$k]*level
  let hl = shr_level[$k]*level
  let sl = shs_level[$k]*level
  let vs = low_level[$k]*(out_low - $vout_1)
  alter @vrst[dc]   = $&rl
  alter @vshr[dc]   = $&hl
  alter @vshs[dc]   = $&sl
  alter @vshift[dc] = $&vs

  op
  let vout = v(out)
  let vcsc = v(csc)
  set vnow = "$&vout"
  set vout_$k = "$&vout"
  set vcsc_$k = "$&vcsc"

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 100 1g
  let vx = v(out)
  let vy = v(fb)
  let ipath = mag(ldet#branch) + mag(lhold#branch) + mag(lholdc#branch)
  let ipath = ipath + mag(lholdm#branch) + mag(lsum#branch) + mag(la#branch)
  let share = ipath/mag(vprobe#branch)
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
  set wr_singlescale
  set wr_vecnames
  wrdata loop$k tmag tph
  let pm = 180 + phu
  if $vnow < 0.3 | $vnow > 1.4
    let pm = -1
  end
  let ugfm = ugf/1e6
  set pm_$k = "$&pm"
  set ugf_$k = "$&ugfm"
  set share_$k = "$&shu"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

setplot const
let out_clamp_v   = $vout_0
let out_int_v     = $vout_1
let out_hold_v    = $vout_2
let out_int_low_v = $vout_3
let csc_clamp_v   = $vcsc_0
let csc_int_v     = $vcsc_1
let pm_clamp_deg   = $pm_0
let pm_int_top_deg = $pm_1
let pm_hold_deg    = $pm_2
let pm_int_low_deg = $pm_3
let ugf_clamp_mhz   = $ugf_0
let ugf_int_top_mhz = $ugf_1
let ugf_hold_mhz    = $ugf_2
let ugf_int_low_mhz = $ugf_3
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

print out_clamp_v out_int_v out_hold_v out_int_low_v csc_clamp_v csc_int_v
print pm_clamp_deg pm_int_top_deg pm_int_low_deg pm_int_deg pm_hold_deg
print ugf_clamp_mhz ugf_int_top_mhz ugf_int_low_mhz ugf_hold_mhz
print pm_deg ugf_mhz iota_ua dcpath_share
.endc

.end
