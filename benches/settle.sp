CUNA reset kT/C left at the CDS clamp, node capacitance and dark current
* ------------------------------------------------------------------------------
* settle.sp  Reset residue passed through Settle
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice
.include common/sequencer.spice

.param tint   = 4
.param tframe = {(reset_cycles + settle_cycles + tint + hold_cycles + read_cycles)*tclk}
.param t0     = {tfirst_edge + startup_cycles*tclk}

* A charge packet stands in for the node's reset sample. It is placed 50 ns
* after the fall of rst in frame 2, where the CSC output still has the whole
* of Settle to follow it, and 200 ns after the fall of shr in frame 3, where
* the CDS stage sees all of it. The ratio of the two steps is the share of a
* reset sample that Settle passes into the CDS difference.
.param qpacket = {2000*1.602176634e-19}
.param twidth  = 20n
.param tpack2  = {t0 + 2*tframe + reset_cycles*tclk + 50n}
.param tpack3  = {t0 + 3*tframe + (reset_cycles + settle_cycles)*tclk + 200n}

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0  pwl(0 0 5u {vdd})
IREF    vdd   iref  pwl(0 0 5u 2u)
IPACK   det   0  pwl(0 0 {tpack2} 0 {tpack2 + 1n} {qpacket/twidth} {tpack2 + twidth} {qpacket/twidth}
+                   {tpack2 + twidth + 1n} 0 {tpack3} 0 {tpack3 + 1n} {qpacket/twidth}
+                   {tpack3 + twidth} {qpacket/twidth} {tpack3 + twidth + 1n} 0)
CDET    det   0  0.5p
XDLEAK  0     leak  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
VLEAK   leak  det  0

* Bench levels for the control block
VTP3    tp3   0  {tpack3}
RTP3    tp3   0  1meg
VQP     qp    0  {qpacket}
RQP     qp    0  1meg
VTCLK   tcy   0  {tclk}
RTCLK   tcy   0  1meg
VTFR    tfr   0  {tframe}
VTF0    tf0   0  {t0}
RTF0    tf0   0  1meg
RTFR    tfr   0  1meg
BTEMP   tk    0  v = temper + 273.15
RTEMP   tk    0  1meg

XCH     det iref seq_fast seq_rst seq_shr seq_shs seq_sel col vdd 0  cuna_channel
CCOL    col   0  2p

.tran 10n {t0 + 4*tframe + 1u}

.control
set num_threads=1
save col det seq_sel tp3 qp tk tcy tfr tf0 vleak#branch
run

* ---- Column levels ------------------------------------------------------------
* Frame 0 warms up, frame 1 is dark, frames 2 and 3 carry the packets
foreach frame 2 3 4
  meas tran tread$frame when v(seq_sel)=0.85 fall=$frame
end
let t2 = tread2 - 100n
let t3 = tread3 - 100n
let t4 = tread4 - 100n
meas tran vdark   find v(col) at=$&t2
meas tran vsettle find v(col) at=$&t3
meas tran vfull   find v(col) at=$&t4

* ---- Node capacitance and dark current -----------------------------------------
* The node capacitance is the packet over the node's step in frame 3. The
* dark current is the diode's mean over the whole of the dark frame, over
* which the node comes back to its level, so the switching edges' charge
* through the diode's capacitance cancels.
let tp = v(tp3)[0]
let tframe_s = v(tfr)[0]
let tb = tp - 100n
let tc = tp + 100n
meas tran nb find v(det) at=$&tb
meas tran nc find v(det) at=$&tc
let fa = v(tf0)[0] + tframe_s
let fb = fa + tframe_s
meas tran ileak avg i(vleak) from=$&fa to=$&fb
let q = v(qp)[0]
let cnode_ff = q/(nb - nc)*1e15
let dark_e_per_cycle = -ileak*v(tcy)[0]/1.602176634e-19

* ---- Residue ------------------------------------------------------------------
let kelvin = v(tk)[0]
let ktc_e = sqrt(1.380649e-23*kelvin*cnode_ff*1e-15)/1.602176634e-19
let settle_share = (vdark - vsettle)/(vdark - vfull)
let residue_e = abs(settle_share)*ktc_e
let packet_step_mv = (vdark - vfull)*1e3
print packet_step_mv settle_share cnode_ff ktc_e residue_e dark_e_per_cycle

* Figures for the datasheet
echo "cnode_ff = $&cnode_ff" > settle_levels.txt
echo "ktc_e = $&ktc_e" >> settle_levels.txt
echo "residue_e = $&residue_e" >> settle_levels.txt
echo "dark_e_per_cycle = $&dark_e_per_cycle" >> settle_levels.txt
.endc
.end
