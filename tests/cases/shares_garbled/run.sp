* run at tt, 1.8 V, 27 C
.include /nokit/models/corners/tt.spice
.include cells.spice
.subckt cuna_sf_lane det sel vdd vss
XSF det sfo sel vbsf vdd vss cuna_sf
XCDS sfo cds cds shr shr_n sel sel_n vcm vbota vbcas vdd vss cuna_cds
.ends cuna_sf_lane
XDLEAK 0 det sky130_fd_pr__diode_pw2nd_05v5_nvt area=100 perim=40
.end
