CUNA CDS stage gain from an input step through its clamp and sample phases
* ------------------------------------------------------------------------------
* cds_gain.sp  CDS stage gain from a step at its input
* ------------------------------------------------------------------------------

.include ../cells/cuna_buf.spice

* ---- Supplies -----------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vss    vss   0  0

* ---- Biases -------------------------------------------------------------------
* Bias diodes as the port definitions of cuna_ota and cuna_buf state them, and
* vcm held on the 3 pF capacitor of its sample-and-hold
Ibota  vdd   vbota  5u
XDOTA  vbota vbota vss vss sky130_fd_pr__nfet_01v8 w=2   l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibcas  vdd   vbcas  5u
XDCAS  vbcas vbcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
Ibsf   vdd   vbsf   5u
XDSF   vbsf  vbsf  vss vss sky130_fd_pr__nfet_01v8 w=3   l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vcmsrc vcms  0    {2*vdd/3}
Rcm    vcms  vcm  10k
Ccm    vcm   0    3p

* ---- Input --------------------------------------------------------------------
* CSC output at its reset level, stepping 0.15 V up at 8 us, through its
* output resistance and capacitance
Vcsc   csc   0    pwl(0 0.6 8u 0.6 8.01u 0.75)
Rcsc   csc   in   130k
Ccsc   in    0    0.3p

* ---- Switch drive -------------------------------------------------------------
* Clamp (shr) until 7 us, sample (shs) until 11 us, through 1 kohm with 2 ns
* edges into the kit inverters that drive each switch
Vshr   shr_src 0  pwl(0 {vdd} 7u {vdd} 7.002u 0)
Vshs   shs_src 0  pwl(0 {vdd} 11u {vdd} 11.002u 0)
Vsel   sel_src 0  0
Rshr   shr_src shr_a 1k
Rshs   shs_src shs_a 1k
Rsel   sel_src sel_a 1k
XISHR1 shr_a  vss vss vdd vdd shr_n  sky130_fd_sc_hd__inv_1
XISHR2 shr_n  vss vss vdd vdd shr_b  sky130_fd_sc_hd__inv_1
XISHS1 shs_a  vss vss vdd vdd shs_n  sky130_fd_sc_hd__inv_1
XISHS2 shs_n  vss vss vdd vdd shs_b  sky130_fd_sc_hd__inv_1
XISEL1 sel_a  vss vss vdd vdd sel_n  sky130_fd_sc_hd__inv_1
XISEL2 sel_n  vss vss vdd vdd sel_b  sky130_fd_sc_hd__inv_1

* ---- Stage and load -----------------------------------------------------------
* fb joins out as in the channel. The stage drives the channel's own column
* buffer, whose 180 um native follower loads out with far more gate
* capacitance than a small stand-in would. sel is low, as in every phase
* before Read, so the follower's source floats and the column is off. Cout
* is the lane's wire estimate on out.
XCDS   in out out shr_b shr_n shs_b shs_n vcm vbota vbcas vdd vss  cuna_cds
XBUF   out   col  sel_b sel_n vbsf vdd vss  cuna_buf
Ccol   col   0    2p
Cout   out   0    15f

.tran 5n 12u

.control
set num_threads=1
save in out col
run

* ---- Figures ------------------------------------------------------------------
* Before the step, after the clamp has opened, and at the end of the sample
* phase. held_v is the output read after the input switch opens.
meas tran out_before find v(out) at=7.9u
meas tran out_after  find v(out) at=10.9u
meas tran in_before  find v(in)  at=7.9u
meas tran in_after   find v(in)  at=10.9u
meas tran held_v     find v(out) at=11.9u
let gain = (out_before - out_after)/(in_after - in_before)
let clamp_v = out_before
print gain clamp_v held_v
.endc

.end
