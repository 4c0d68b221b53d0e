CUNA 1x32 column: channel order and crosstalk through the output multiplexer
* ------------------------------------------------------------------------------
* column.sp  Column order and crosstalk with the 32-cycle sequencer
* ------------------------------------------------------------------------------

.include ../cells/cuna_column32.spice
.include common/frame.spice
.include common/sequencer32.spice

* The column build of the sequencer reads one channel a cycle, and its
* start-up is long enough for the shared bias lines to charge the holds of
* 32 lanes. At tint = 4 the settle cycles would carry full scale past the
* CSC range, so the frames integrate for 8 cycles.
.param read_cycles    = 32
.param startup_cycles = {column_startup_cycles}
.param tint           = {column_tint}

.param ifs       = {qfs/(tint*tclk)}
.param tframe    = {(reset_cycles + settle_cycles + tint + hold_cycles + read_cycles)*tclk}
.param t0        = {tfirst_edge + startup_cycles*tclk}
.param tstep     = {t0 + tclk}
.param tpattern  = {tstep + tframe}
.param tramp     = {tstep + 2*tframe}
.param ramp_step = {1/32}

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

VDD     vdd   0  pwl(0 0 5u {vdd})
IREF    vdd   iref  pwl(0 0 5u 2u)

* The clock period and the ramp step as node voltages, for the control block
VTCLK   clock_period  0  {tclk}
VRSTEP  ramp_level    0  {ramp_step}

* ------------------------------------------------------------------------------
* Detectors
* ------------------------------------------------------------------------------

* Frames: dark, then the pattern with channel 13 dark among 31 at
* full scale, then the ramp with channel k at (k + 1)/32 of full scale. The
* pattern comes straight after the dark frame, so the dark channel carries no
* lag of a lit frame of its own into the crosstalk figure.
IPH0   det0   0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {1*ramp_step*ifs})
IPH1   det1   0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {2*ramp_step*ifs})
IPH2   det2   0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {3*ramp_step*ifs})
IPH3   det3   0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {4*ramp_step*ifs})
IPH4   det4   0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {5*ramp_step*ifs})
IPH5   det5   0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {6*ramp_step*ifs})
IPH6   det6   0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {7*ramp_step*ifs})
IPH7   det7   0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {8*ramp_step*ifs})
IPH8   det8   0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {9*ramp_step*ifs})
IPH9   det9   0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {10*ramp_step*ifs})
IPH10  det10  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {11*ramp_step*ifs})
IPH11  det11  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {12*ramp_step*ifs})
IPH12  det12  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {13*ramp_step*ifs})
IPH13  det13  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} 0 {tramp} 0 {tramp + 10n} {14*ramp_step*ifs})
IPH14  det14  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {15*ramp_step*ifs})
IPH15  det15  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {16*ramp_step*ifs})
IPH16  det16  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {17*ramp_step*ifs})
IPH17  det17  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {18*ramp_step*ifs})
IPH18  det18  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {19*ramp_step*ifs})
IPH19  det19  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {20*ramp_step*ifs})
IPH20  det20  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {21*ramp_step*ifs})
IPH21  det21  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {22*ramp_step*ifs})
IPH22  det22  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {23*ramp_step*ifs})
IPH23  det23  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {24*ramp_step*ifs})
IPH24  det24  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {25*ramp_step*ifs})
IPH25  det25  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {26*ramp_step*ifs})
IPH26  det26  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {27*ramp_step*ifs})
IPH27  det27  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {28*ramp_step*ifs})
IPH28  det28  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {29*ramp_step*ifs})
IPH29  det29  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {30*ramp_step*ifs})
IPH30  det30  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {31*ramp_step*ifs})
IPH31  det31  0  pwl(0 0 {tpattern} 0 {tpattern + 10n} {ifs} {tramp} {ifs} {tramp + 10n} {32*ramp_step*ifs})

CDET0   det0   0  0.5p
CDET1   det1   0  0.5p
CDET2   det2   0  0.5p
CDET3   det3   0  0.5p
CDET4   det4   0  0.5p
CDET5   det5   0  0.5p
CDET6   det6   0  0.5p
CDET7   det7   0  0.5p
CDET8   det8   0  0.5p
CDET9   det9   0  0.5p
CDET10  det10  0  0.5p
CDET11  det11  0  0.5p
CDET12  det12  0  0.5p
CDET13  det13  0  0.5p
CDET14  det14  0  0.5p
CDET15  det15  0  0.5p
CDET16  det16  0  0.5p
CDET17  det17  0  0.5p
CDET18  det18  0  0.5p
CDET19  det19  0  0.5p
CDET20  det20  0  0.5p
CDET21  det21  0  0.5p
CDET22  det22  0  0.5p
CDET23  det23  0  0.5p
CDET24  det24  0  0.5p
CDET25  det25  0  0.5p
CDET26  det26  0  0.5p
CDET27  det27  0  0.5p
CDET28  det28  0  0.5p
CDET29  det29  0  0.5p
CDET30  det30  0  0.5p
CDET31  det31  0  0.5p

XDLEAK0   0  det0   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK1   0  det1   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK2   0  det2   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK3   0  det3   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK4   0  det4   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK5   0  det5   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK6   0  det6   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK7   0  det7   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK8   0  det8   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK9   0  det9   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK10  0  det10  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK11  0  det11  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK12  0  det12  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK13  0  det13  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK14  0  det14  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK15  0  det15  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK16  0  det16  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK17  0  det17  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK18  0  det18  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK19  0  det19  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK20  0  det20  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK21  0  det21  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK22  0  det22  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK23  0  det23  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK24  0  det24  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK25  0  det25  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK26  0  det26  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK27  0  det27  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK28  0  det28  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK29  0  det29  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK30  0  det30  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
XDLEAK31  0  det31  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

* ------------------------------------------------------------------------------
* Column and its load
* ------------------------------------------------------------------------------

XCOL
+ det0 det1 det2 det3 det4 det5 det6 det7
+ det8 det9 det10 det11 det12 det13 det14 det15
+ det16 det17 det18 det19 det20 det21 det22 det23
+ det24 det25 det26 det27 det28 det29 det30 det31
+ iref seq_fast seq_rst seq_shr seq_shs seq_sel
+ seq_addr0 seq_addr1 seq_addr2 seq_addr3 seq_addr4 out vdd 0  cuna_column32
CCOL    out   0  2p

* The XSPICE bridges lower trtol to 1, which nearly doubles the time points
* of the 32 lanes. The SPICE default of 7 is restored, because the reads of a
* four-lane cut moved by less than 0.3 mV with it.
.option xtrtol=7

* A relative tolerance of 1e-3 in this bench alone, because the 32 lanes
* took over four times as long at 1e-4
.option reltol=1e-3
.tran 100n {t0 + 3*tframe + 1u}

.control
set num_threads=1
save out seq_sel seq_rst seq_shr clock_period ramp_level xcol.vcm xcol.vcasp xcol.vrst xcol.vclp xcol.vbsf
+ xcol.xlane0.vcm_hold xcol.xlane13.vcm_hold xcol.xlane31.vcm_hold
+ xcol.xlane0.vcasp_hold xcol.xlane13.vcasp_hold xcol.xlane31.vcasp_hold
run

* Column 100 ns before the end of every slot of the dark, pattern and ramp Reads
foreach frame 1 2 3
  meas tran tread$frame when v(seq_sel)=0.9 fall=$frame
end
let dark_read    = vector(32)
let pattern_read = vector(32)
let ramp_read    = vector(32)
let period = v(clock_period)[0]
let step = v(ramp_level)[0]
* A failed measure would keep its old value, so sample is cleared before each
* one and a failure stops the table with an error instead.
let slot = 0
while slot < 32
  let at = tread1 - (31 - slot)*period - 100n
  unlet sample
  meas tran sample find v(out) at=$&at
  let dark_read[slot] = sample
  let at = tread2 - (31 - slot)*period - 100n
  unlet sample
  meas tran sample find v(out) at=$&at
  let pattern_read[slot] = sample
  let at = tread3 - (31 - slot)*period - 100n
  unlet sample
  meas tran sample find v(out) at=$&at
  let ramp_read[slot] = sample
  let slot = slot + 1
end

* Held biases of the first, middle and last lanes when their switches open
* in the first frame after Start-up (rst for vcasp, shr for vcm), against
* the third frame's, in mV
foreach frame 1 3
  meas tran trst$frame when v(seq_rst)=0.9 fall=$frame
  meas tran tshr$frame when v(seq_shr)=0.9 fall=$frame
end
let hold_error = 0
foreach node xcol.xlane0.vcasp_hold xcol.xlane13.vcasp_hold xcol.xlane31.vcasp_hold
  unlet first last
  meas tran first find v($node) at=trst1
  meas tran last find v($node) at=trst3
  let error = abs(first - last)
  if error > hold_error
    let hold_error = error
  end
end
foreach node xcol.xlane0.vcm_hold xcol.xlane13.vcm_hold xcol.xlane31.vcm_hold
  unlet first last
  meas tran first find v($node) at=tshr1
  meas tran last find v($node) at=tshr3
  let error = abs(first - last)
  if error > hold_error
    let hold_error = error
  end
end
let hold_error_mv = 1000*hold_error
echo "bias_hold_error_mv = $&hold_error_mv"

* Table with the slot as its scale
set tran_plot = $curplot
set curplot = new
let slot = vector(32)
let dark = {$tran_plot}.dark_read
let pattern = {$tran_plot}.pattern_read
let ramp = {$tran_plot}.ramp_read
let ramp_step = {$tran_plot}.step
set wr_singlescale
set wr_vecnames
wrdata column_reads.txt dark pattern ramp
echo "dark_channel = 13" > column_params.txt
echo "ramp_step = $&ramp_step" >> column_params.txt
.endc
.end
