CUNA recovery from a supply dip, against a channel on a steady supply
* ------------------------------------------------------------------------------
* dip.sp  Supply dip in mid-frame, dipped and steady channels
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice
.include common/sequencer.spice

* Frames alternate dark and I, the first dark. The dip starts 12 us into
* the Integrate of frame 4, with no rst_n pulse, and vdd is back in frame 5.
.param frames     = 12
.param ifs        = {qfs/(tint*tclk)}
.param iph        = {ifs/4}
.param tframe     = {(reset_cycles + settle_cycles + tint + hold_cycles + read_cycles)*tclk}
.param t0         = {tfirst_edge + startup_cycles*tclk}
.param tstep      = {t0 + tclk}

.param dip_frame  = 4
.param dip_delay  = 12u
.param dip_edge   = 1u
.param dip_length = 20u
.param vdip       = 1.0
.param tdip       = {t0 + (dip_frame - 1)*tframe + (reset_cycles + settle_cycles)*tclk + dip_delay}
.param tback      = {tdip + 2*dip_edge + dip_length}

* A frame that reads further than this from the steady channel is bad
.param tolerance  = 1m

* ------------------------------------------------------------------------------
* Supplies, reference and detectors
* ------------------------------------------------------------------------------

* The sequencer's bridges and clock buffer stay on the steady supply, so the
* dipped channel's switch drivers see full-level inputs throughout. The logic
* does not brown out here.
VDD     vdd      0  pwl(0 0 5u {vdd})
VDIP    vdd_dip  0  pwl(0 0 5u {vdd} {tdip} {vdd} {tdip + dip_edge} {vdip}
+                       {tdip + dip_edge + dip_length} {vdip} {tback} {vdd})

* Each reference current comes from its own supply through a pad's 2 pF
IREFD   vdd_dip  iref_dip  pwl(0 0 5u 2u)
RIREFD  vdd_dip  iref_dip  100meg
CIREFD  iref_dip 0         2p
IREFS   vdd      iref      pwl(0 0 5u 2u)
RIREFS  vdd      iref      100meg
CIREFS  iref     0         2p

* The photocurrent steps one cycle into each Reset
IPHD    det_dip  0  pwl(0 0
+  {tstep + 1*tframe} 0     {tstep + 1*tframe + 10n} {iph}
+  {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0     {tstep + 3*tframe + 10n} {iph}
+  {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0     {tstep + 5*tframe + 10n} {iph}
+  {tstep + 6*tframe} {iph} {tstep + 6*tframe + 10n} 0
+  {tstep + 7*tframe} 0     {tstep + 7*tframe + 10n} {iph}
+  {tstep + 8*tframe} {iph} {tstep + 8*tframe + 10n} 0
+  {tstep + 9*tframe} 0     {tstep + 9*tframe + 10n} {iph}
+  {tstep + 10*tframe} {iph} {tstep + 10*tframe + 10n} 0
+  {tstep + 11*tframe} 0     {tstep + 11*tframe + 10n} {iph})
IPHS    det      0  pwl(0 0
+  {tstep + 1*tframe} 0     {tstep + 1*tframe + 10n} {iph}
+  {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0     {tstep + 3*tframe + 10n} {iph}
+  {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0     {tstep + 5*tframe + 10n} {iph}
+  {tstep + 6*tframe} {iph} {tstep + 6*tframe + 10n} 0
+  {tstep + 7*tframe} 0     {tstep + 7*tframe + 10n} {iph}
+  {tstep + 8*tframe} {iph} {tstep + 8*tframe + 10n} 0
+  {tstep + 9*tframe} 0     {tstep + 9*tframe + 10n} {iph}
+  {tstep + 10*tframe} {iph} {tstep + 10*tframe + 10n} 0
+  {tstep + 11*tframe} 0     {tstep + 11*tframe + 10n} {iph})
CDETD   det_dip  0  0.5p
CDETS   det      0  0.5p
XDLEAKD 0  det_dip  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAKS 0  det      sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

* Bench settings as levels for the control block
VTBACK  tback_v  0  {tback}
RTBACK  tback_v  0  1meg
VTOL    tol_v    0  {tolerance}
RTOL    tol_v    0  1meg
VNFR    frames_v 0  {frames}
RNFR    frames_v 0  1meg

* ------------------------------------------------------------------------------
* Channels and column loads
* ------------------------------------------------------------------------------

XCHD    det_dip iref_dip seq_fast seq_rst seq_shr seq_shs seq_sel col_dip vdd_dip 0  cuna_channel
XCHS    det     iref     seq_fast seq_rst seq_shr seq_shs seq_sel col     vdd     0  cuna_channel
CCOLD   col_dip  0  2p
CCOLS   col      0  2p

* A 100 ns step limit, because the sequencer's edges set the step in every
* cycle. At 20 ns the reads moved by 25 uV at most and the run took twice as
* long (doc/failures.md).
.tran 100n {t0 + frames*tframe + 1u}

.control
set num_threads=1
save col col_dip vdd_dip seq_sel tback_v tol_v frames_v
+ xchd.vrst xchs.vrst xchd.xlane.vcasp_hold xchs.xlane.vcasp_hold
+ xchd.xlane.vcm_hold xchs.xlane.vcm_hold xchd.xlane.vbn_hold xchs.xlane.vbn_hold
run

* Column levels 100 ns before the end of each Read. A failed measure keeps
* its old value, so each sample is cleared first and a miss stops the run.
let nframes = v(frames_v)[0]
let end_read = vector(nframes)
let dip_read = vector(nframes)
let steady_read = vector(nframes)
let index = 0
while index < nframes
  let count = index + 1
  unlet tread
  meas tran tread when v(seq_sel)=0.85 fall=$&count
  let at = tread - 100n
  unlet sample
  meas tran sample find v(col_dip) at=$&at
  let dip_read[index] = sample
  unlet sample
  meas tran sample find v(col) at=$&at
  let steady_read[index] = sample
  let end_read[index] = tread
  let index = index + 1
end
let back = v(tback_v)[0]
let tolerance_level = v(tol_v)[0]

* Table with the frame number as its scale
set tran_plot = $curplot
set curplot = new
let frame = vector({$tran_plot}.nframes) + 1
let dark = frame - 2*floor(frame/2)
let end_s = {$tran_plot}.end_read
let dip_v = {$tran_plot}.dip_read
let reference_v = {$tran_plot}.steady_read
let vdd_back = {$tran_plot}.back
let tolerance_v = {$tran_plot}.tolerance_level
set wr_singlescale
set wr_vecnames
wrdata dip_reads.txt dark end_s dip_v reference_v
echo "vdd_back_s = $&vdd_back" > dip_params.txt
echo "tolerance_v = $&tolerance_v" >> dip_params.txt

* Waveforms of the held levels for the failure notes
setplot $tran_plot
wrdata dip_wave.txt v(col) v(col_dip) v(vdd_dip) v(xchd.vrst) v(xchs.vrst)
+ v(xchd.xlane.vcasp_hold) v(xchs.xlane.vcasp_hold) v(xchd.xlane.vcm_hold) v(xchs.xlane.vcm_hold)
.endc
.end
