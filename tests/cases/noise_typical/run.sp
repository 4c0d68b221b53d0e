* run at ff, 1.9 V, 85 C
.include /nokit/models/corners/ff.spice
.subckt cuna_csc in out vdd vss
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=1 nf=8
.ends cuna_csc
.subckt cuna_sf in out sel vbsf vdd vss
XMF vdd in out vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2
.ends cuna_sf
.subckt cuna_cds in out fb shr shr_n shs shs_n vcm vbota vbcas vdd vss
X5 foldl vcm tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X8 a shs in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends cuna_cds
.end
