CUNA column buffer: incremental gain over the column swing
* ------------------------------------------------------------------------------
* buf_gain.sp  Follower gain over the rated column swing, block alone
* ------------------------------------------------------------------------------

* ---- Supplies -----------------------------------------------------------------
VDD    vdd   0  {vdd}
VSS    vss   0  0

* ---- Sink bias ----------------------------------------------------------------
* The vbsf diode as the port definition of cuna_buf states it
IBSF   vdd   vbsf  5u
XDSF   vbsf  vbsf  vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- Select -------------------------------------------------------------------
* sel held high through 1 kohm into the lane's kit inverter pair
VSEL   sel_src 0  {vdd}
RSEL   sel_src sel_a 1k
XISEL1 sel_a  vss vss vdd vdd sel_n  sky130_fd_sc_hd__inv_1
XISEL2 sel_n  vss vss vdd vdd sel_b  sky130_fd_sc_hd__inv_1

* ---- Input --------------------------------------------------------------------
* The CDS output, whose dark level is vcm (two thirds of the supply), through
* the OTA's output resistance. The sweep below sets the level.
VIN    cds   0  {2*vdd/3}
RIN    cds   in 10k

* ---- Buffer and column --------------------------------------------------------
XDUT   in col sel_b sel_n vbsf vdd vss  cuna_buf
CCOL   col   0  2p

.control
set num_threads=1
save in col vdd

* ---- Sweep --------------------------------------------------------------------
* From the dark level down by 0.9 V, which carries the column past the rated
* 0.6 V below its dark level at every corner
op
let dark_in = 2*v(vdd)/3
let low_in = dark_in - 0.9
dc vin $&dark_in $&low_in -5m

* ---- Figures ------------------------------------------------------------------
* The lowest d(col)/d(in) where the column lies within 0.6 V below its dark
* level. Points beyond the swing are set high so that they never count.
let gain = deriv(v(col))
let dark_v = v(col)[0]
let inside = v(col) ge (dark_v - 0.6)
let masked = gain*inside + 10*(1 - inside)
let gain_min = vecmin(masked)
let gain_dark = gain[1]
let points = mean(inside)*length(inside)
print dark_v gain_min gain_dark points
.endc

.end
