CUNA 1x32 column after a supply dip in mid-frame
* ------------------------------------------------------------------------------
* column_dip.sp  Column frames after a supply dip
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
.param iph       = {ifs/4}

* Frames alternate dark and lit at a quarter of full scale, the first dark.
* vdd falls to 1.0 V 4.25 us into the Integrate of frame 3 and is back
* during its Read, so frame 4 is the first to begin after it. Its return
* falls a quarter cycle after a clock edge, because a return on the edge
* stopped the run twice on a time reversal between ngspice and the
* co-simulated sequencer.
.param frames     = 6
.param dip_frame  = 3
.param dip_delay  = 4.25u
.param dip_edge   = 1u
.param dip_length = 20u
.param vdip       = 1.0
.param tdip       = {t0 + (dip_frame - 1)*tframe + (reset_cycles + settle_cycles)*tclk + dip_delay}
.param tback      = {tdip + 2*dip_edge + dip_length}

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

* The sequencer's bridges stay on a steady supply, as in the channel's dip
* bench, so the logic does not brown out.
VDD     vdd   0  pwl(0 0 5u {vdd} {tdip} {vdd} {tdip + dip_edge} {vdip}
+                    {tdip + dip_edge + dip_length} {vdip} {tback} {vdd})
IREF    vdd   iref  pwl(0 0 5u 2u)
RIREF   vdd   iref  100meg
CIREF   iref  0     2p

* The clock period as a node voltage, for the control block
VTCLK   clock_period  0  {tclk}

* ------------------------------------------------------------------------------
* Detectors
* ------------------------------------------------------------------------------

IPH0   det0   0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH1   det1   0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH2   det2   0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH3   det3   0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH4   det4   0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH5   det5   0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH6   det6   0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH7   det7   0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH8   det8   0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH9   det9   0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH10  det10  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH11  det11  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH12  det12  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH13  det13  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH14  det14  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH15  det15  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH16  det16  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH17  det17  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH18  det18  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH19  det19  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH20  det20  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH21  det21  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH22  det22  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH23  det23  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH24  det24  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH25  det25  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH26  det26  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH27  det27  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH28  det28  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH29  det29  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH30  det30  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})
IPH31  det31  0  pwl(0 0 {tstep + tframe} 0 {tstep + tframe + 10n} {iph} {tstep + 2*tframe} {iph} {tstep + 2*tframe + 10n} 0
+  {tstep + 3*tframe} 0 {tstep + 3*tframe + 10n} {iph} {tstep + 4*tframe} {iph} {tstep + 4*tframe + 10n} 0
+  {tstep + 5*tframe} 0 {tstep + 5*tframe + 10n} {iph})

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
.tran 100n {t0 + frames*tframe + 1u}

.control
set num_threads=1
save out seq_sel clock_period vdd xcol.vrst xcol.vcasp xcol.vcm
+ xcol.xlane0.vcm_hold xcol.xlane31.vcm_hold xcol.xlane0.vcasp_hold xcol.xlane31.vcasp_hold
run

* Column 100 ns before the end of every slot of every Read
let reads = vector(192)
let period = v(clock_period)[0]
let frame = 0
while frame < 6
  let count = frame + 1
  unlet tread
  meas tran tread when v(seq_sel)=0.9 fall=$&count
  let slot = 0
  while slot < 32
    let at = tread - (31 - slot)*period - 100n
    unlet sample
    meas tran sample find v(out) at=$&at
    let reads[32*frame + slot] = sample
    let slot = slot + 1
  end
  let frame = frame + 1
end

* Largest error of frames 4 to 6 against frames 2 (lit) and 1 (dark)
let error4 = vecmax(abs(reads[96,127] - reads[32,63]))*1e3
let error5 = vecmax(abs(reads[128,159] - reads[0,31]))*1e3
let error6 = vecmax(abs(reads[160,191] - reads[32,63]))*1e3
let error3 = vecmax(abs(reads[64,95] - reads[0,31]))*1e3
let dark_spread = (vecmax(reads[0,31]) - vecmin(reads[0,31]))*1e3
print error3 error4 error5 error6 dark_spread
set wr_singlescale
set wr_vecnames
wrdata column_dip_wave.txt v(out) v(vdd) v(xcol.vrst) v(xcol.xlane0.vcm_hold) v(xcol.xlane0.vcasp_hold)
.endc
.end
