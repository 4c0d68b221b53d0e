CUNA bias hold: droop of the held level over the longest integration
* ------------------------------------------------------------------------------
* hold_droop.sp  Held level droop over 255 cycles, block alone
* ------------------------------------------------------------------------------

.include common/frame.spice

* The sequencer's longest tint, an 8-bit count
.param tint_max = 255
.param topen    = {reset_cycles*tclk}

* ---- Supplies -----------------------------------------------------------------
VDD    vdd   0  {vdd}
VSS    vss   0  0

* ---- Level to hold ------------------------------------------------------------
* Middle of the range, through the 200 kohm of the bias generator's string.
* The load bias hold samples the CSC output, which then rises with the signal
* while the switch is open. The input steps by the CSC's full-scale swing with
* Settle (0.44 V) one cycle after the switch opens, so the open switch leaks
* with that across it, as in the bright frame.
.param csc_swing = 0.44
VLEVEL level 0  pwl(0 {vdd/2} {topen + 2*tclk} {vdd/2} {topen + 3*tclk} {vdd/2 + csc_swing})
RLEVEL level in 200k

* ---- Switch drive -------------------------------------------------------------
* rst falls after the Reset phase, through 1 kohm with a 2 ns edge into the
* lane's kit inverter pair
VRST   rst_src 0  pwl(0 {vdd} {topen} {vdd} {topen+2n} 0)
RRST   rst_src rst 1k
XIRST1 rst    vss vss vdd vdd rst_n  sky130_fd_sc_hd__inv_1
XIRST2 rst_n  vss vss vdd vdd rst_b  sky130_fd_sc_hd__inv_1

* ---- Hold and load ------------------------------------------------------------
* The held load bias drives the gate of the CSC's load
XDUT   in out rst_b rst_n vdd vss  cuna_hold
XLOAD  vss out vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=8 ad=8.7 as=10.2 pd=64.6 ps=76.4

* ---- Read marks ---------------------------------------------------------------
* Steps at the two read times, one cycle after the switch opens (past its
* injection step) and 255 cycles later, so the control section takes them
* from the frame parameters
VMARK  mark  0  pwl(0 0 {topen + tclk} 0 {topen + tclk + 1n} 1
+                  {topen + (tint_max + 1)*tclk} 1 {topen + (tint_max + 1)*tclk + 1n} 2)

.tran 10n {topen + (tint_max + 2)*tclk}

.control
set num_threads=1
save in out mark
run

* ---- Figures ------------------------------------------------------------------
* droop_uv is the size of the change between the two read times
meas tran tstart when v(mark)=0.5 rise=1
meas tran tend   when v(mark)=1.5 rise=1
meas tran held_v  find v(out) at=$&tstart
meas tran end_v   find v(out) at=$&tend
meas tran level_v find v(in)  at=$&tstart
let droop_uv = abs(end_v - held_v)*1e6
let injection_mv = (held_v - level_v)*1e3
print droop_uv injection_mv
.endc

.end
