CUNA integration ramp at the column for swing and INL
* ------------------------------------------------------------------------------
* ramp.sp  Integration ramp through CDS and buffer
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice

* About 1.4 times full scale, so the ramp runs past the end of the range
.param iramp = 1.05n

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0  {vdd}
IREF    vdd   iref  2u
IPH     det   0  pwl(0 0 1u 0 1.001u {iramp})
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

* Reset to 2 us, Settle to 4 us, then integrate with the column selected
VRST    rst_s   0  pwl(0 {vdd} 2u {vdd} 2.002u 0)
VSHR    shr_s   0  pwl(0 {vdd} 4u {vdd} 4.002u 0)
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
set wr_singlescale
set wr_vecnames
tran 20n 28u
let v_col = v(col)
let v_node = v(det)
wrdata ramp.txt v_col v_node
echo "ramp_t0_s = 4.1e-6" > ramp_params.txt
echo "ramp_t1_s = 27e-6" >> ramp_params.txt
echo "photocurrent_a = 1.05e-9" >> ramp_params.txt
.endc
.end
