.subckt cuna_csc in out vcasp vbn vclp shr_n vdd vss
XM1 d1 in s1 s1 sky130_fd_pr__pfet_01v8_lvt w=70 l=1 nf=8
XM2 out vcasp d1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8
XM3 out vbn s3 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=8
XRG out vss vss sky130_fd_pr__res_high_po w=0.35 l=470
.ends cuna_csc
.subckt cuna_sf in out sel vbsf vdd vss
XMF vdd in src vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2
XMS src sel out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ nf=1
XMK out vbsf vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 $ sink
.ends cuna_sf
.subckt cuna_cds in out fb shr shr_n shs shs_n vcm vbota vbcas vdd vss
X5 foldl vcm tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X6 foldr sum tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X7 tail vbota vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
X8 a shs in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X9 a shs_n in vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X10 sum shr fb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X11 a sum sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
.ends cuna_cds
