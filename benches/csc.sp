CUNA CSC gain and Miller gain at the reset operating point
* ------------------------------------------------------------------------------
* csc.sp  CSC small-signal gains inside the whole channel
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0  {vdd}
IREF    vdd   iref  2u
IPH     det   0  dc 0 ac 1
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

* Reset phase levels, each through a source resistance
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

XCH     det iref fast rst shr shs sel col vdd 0  cuna_channel
CCOL    col   0  2p

.control
ac dec 10 10 10meg
meas ac node_1k  find vm(det) at=1k
meas ac out_1k   find vm(xch.csc) at=1k
meas ac d1_1k    find vm(xch.xcsc.d1) at=1k
let gain = out_1k / node_1k
let miller = d1_1k / node_1k
print gain miller
.endc
.end
