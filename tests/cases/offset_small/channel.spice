* ------------------------------------------------------------------------------
* channel.spice  Two-level channel for the offset share tests
* ------------------------------------------------------------------------------

.include stage.spice

.subckt cuna_channel in out vdd vss
XINV  in   vss vss vdd vdd in_n  sky130_fd_sc_hd__inv_1
XST   in   out vdd vss  stage
CW    out  vss  10f
.ends cuna_channel
