* ------------------------------------------------------------------------------
* cuna_sf_channel.spice  Channel with the source-follower reference cell
* ------------------------------------------------------------------------------
* cuna_channel with cuna_sf_lane, for the noise comparison only

.include cuna_bias.spice
.include cuna_sf_lane.spice

.subckt cuna_sf_channel det iref fast rst shr shs sel col vdd vss

* Bias filter bypass drive
XIFST1  fast   vss vss vdd vdd fast_n  sky130_fd_sc_hd__inv_1
XIFST2  fast_n vss vss vdd vdd fast_b  sky130_fd_sc_hd__inv_1

XBIAS   iref fast_b vrst vrst vbn vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_bias
XLANE   det rst shr shs sel col vrst vcm vbota vbcas vbsf vdd vss          cuna_sf_lane

* Wire load estimates between blocks
CW_VRST  vrst  vss  20f
CW_VBN   vbn   vss  20f

.ends cuna_sf_channel
