* ------------------------------------------------------------------------------
* stage.spice  Follower stage for the offset share tests
* ------------------------------------------------------------------------------

.subckt stage in out vdd vss
XMF  vdd  in   out  vss  sky130_fd_pr__nfet_03v3_nvt  w=2.8  l=0.5  nf=2 $ follower
XRL  out  vss  vss  sky130_fd_pr__res_high_po  w=0.35
+ l=20
XCL  out  vss  sky130_fd_pr__cap_mim_m3_1  w=10  l=10
.ends stage
