* ------------------------------------------------------------------------------
* cuna_bias.spice  Replica bias generator for the channel
* ------------------------------------------------------------------------------

.subckt cuna_bias iref fast vrst vbn vcasp vcm vclp vbota vbcas vbsf vdd vss

* ------------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------------

XMN0  iref  iref  vss   vss  sky130_fd_pr__nfet_01v8  w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ takes the 2 uA reference
XMN1  vbp   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ 2 uA into the PMOS reference
XMP0  vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=4  l=4  nf=1  ad=1.16  as=1.16  pd=8.6  ps=8.6 $ PMOS reference diode, 2 uA

* Load bias, shared line
XMP1  vbn   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=4  l=4  nf=1  ad=1.16  as=1.16  pd=8.6  ps=8.6 $ 2 uA
XMN2  vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8  w=4  l=8  nf=1  ad=1.16  as=1.16  pd=8.6  ps=8.6 $ the load runs at 15x this diode

* Cascode bias
XMC   vcasp_raw vcasp_raw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=7 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ weak diode sits near Vsg2 plus 0.2 V, leaving M1 just saturated
XMN3  vcasp_raw iref vss vss sky130_fd_pr__nfet_01v8 w=1  l=4  nf=1  ad=0.29  as=0.29  pd=2.6  ps=2.6 $ 1 uA

* ------------------------------------------------------------------------------
* Reset level and clamp references
* ------------------------------------------------------------------------------

* String: 4 uA from the top, the CDS reference at the top, 0.25 uA leaves
* at the clamp tap
XMP3  vcm_raw vbp vdd   vdd  sky130_fd_pr__pfet_01v8  w=8  l=4  nf=1  ad=2.3   as=2.3   pd=16.6 ps=16.6 $ 4 uA
XRC   vcm_raw vtop vss sky130_fd_pr__res_high_po  w=0.35  l=40 $ vcm 0.15 V above the clamp level
XRA   vtop  vref0 vss  sky130_fd_pr__res_high_po  w=0.35  l=136 $ 0.45 V above the reset output level
XRB   vref0 vss   vss  sky130_fd_pr__res_high_po  w=0.35  l=181 $ 0.6 V, the CSC output after reset, 3 sigma of spread above the load's knee

* Clamp gate: a copy of the clamp device conducting 0.25 uA at the clamp level
XMCD  vclp  vclp  vtop  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.5  nf=2  ad=1.2  as=2.3  pd=9.2  ps=18 $ same as the channel's clamp device
XMN4  vclp  iref  vss   vss  sky130_fd_pr__nfet_01v8  w=0.5 l=8  nf=1  ad=0.15  as=0.15  pd=2    ps=2 $ about 0.25 uA

* Replica of the CSC at half current; its output X is held at vref0
XM1R  d1r   vrst  s1r   s1r  sky130_fd_pr__pfet_01v8_lvt  w=35  l=1  nf=4  ad=5.8  as=7.2  pd=21  ps=27 $ half of M1, same finger
* Two units in series give exactly twice the CSC's degeneration, heads included
XRSR1 vdd   s1m   vdd  sky130_fd_pr__res_high_po  w=4  l=28
XRSR2 s1m   s1r   vdd  sky130_fd_pr__res_high_po  w=4  l=28
XM2R  x     vcasp d1r   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=1  nf=1  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ half of M2
XM3R  x     vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=30  l=8  nf=4  ad=4.4  as=6.5  pd=32   ps=48 $ half of M3
XRGR1 x     xm    vss  sky130_fd_pr__res_high_po  w=0.35  l=450 $ twice the CSC's poly load
XRGR2 xm    vss   vss  sky130_fd_pr__res_high_po  w=0.35  l=450

* Error amplifier: both inputs shifted up by PMOS followers into an NMOS
* pair, so the output reaches the 1.0 to 1.7 V that vrst needs over corners
XMP4  xs    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2  l=16 nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ 0.5 uA
XML1  vss   x     xs    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ level shift
XMP5  rs    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2  l=16 nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ 0.5 uA
XML2  vss   vref0 rs    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ level shift
XMN9  tail  iref  vss   vss  sky130_fd_pr__nfet_01v8      w=0.5 l=4 nf=1  ad=0.15  as=0.15  pd=2    ps=2 $ 0.5 uA tail, low gm for the loop
XMA1  na    xs    tail  vss  sky130_fd_pr__nfet_01v8      w=2  l=2  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ pair
XMA2  g     rs    tail  vss  sky130_fd_pr__nfet_01v8      w=2  l=2  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ pair
XMA3  na    na    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=2  nf=1  ad=0.29  as=0.29  pd=2.6  ps=2.6 $ mirror, diode on the replica side
XMA4  g     na    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=2  nf=1  ad=0.29  as=0.29  pd=2.6  ps=2.6 $ mirror
XCG   g     vss   sky130_fd_pr__cap_mim_m3_1  w=45  l=45 $ 4 pF, dominant pole of the replica loop

* Native follower drives vrst: it sources the reset charge of a bright pixel
XMF   vdd   g     vrst  vss  sky130_fd_pr__nfet_03v3_nvt  w=4  l=0.6  nf=1  ad=1.16  as=1.16  pd=8.6  ps=8.6 $ gate near vrst, inside the amplifier's range
XMN10 vrst  iref  vss   vss  sky130_fd_pr__nfet_01v8      w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ 2 uA pull-down
XCR   vrst  vss   sky130_fd_pr__cap_mim_m3_1  w=22  l=22 $ 1 pF, keeps the follower pole above the loop crossing

* ------------------------------------------------------------------------------
* OTA and buffer biases
* ------------------------------------------------------------------------------

XMP7  vbota vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=10 l=4  nf=1  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ 5 uA
XMN6  vbota vbota vss   vss  sky130_fd_pr__nfet_01v8  w=2  l=2  nf=1  ad=0.58 as=0.58 pd=4.6  ps=4.6 $ OTA tail reference
XMP8  vbcas vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=10 l=4  nf=1  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ 5 uA
XMN7  vbcas vbcas vss   vss  sky130_fd_pr__nfet_01v8  w=0.5 l=4 nf=1  ad=0.15 as=0.15 pd=2    ps=2 $ OTA cascode reference
XMP9  vbsf  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=10 l=4  nf=1  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ 5 uA
XMN8  vbsf  vbsf  vss   vss  sky130_fd_pr__nfet_01v8  w=3  l=1  nf=1  ad=0.87 as=0.87 pd=6.6  ps=6.6 $ column sink reference, the sink runs at 3x

* ------------------------------------------------------------------------------
* Filters on vcasp and vcm, bypassed while fast is high
* ------------------------------------------------------------------------------

XRFC  vcasp_raw vcasp vss sky130_fd_pr__res_high_po w=0.35 l=300 $ with 2 pF, a pole near 300 kHz
XCFC  vcasp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XBFC  vcasp_raw fast vcasp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ bypass
XRFM  vcm_raw vcm vss sky130_fd_pr__res_high_po w=0.35 l=300 $ with 5 pF and the string, a pole near 60 kHz
XCFM  vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XBFM  vcm_raw fast vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ bypass

.ends cuna_bias
