* ------------------------------------------------------------------------------
* cuna_ota.spice  folded-cascode OTA of the CDS stage
* ------------------------------------------------------------------------------
* Bias ports. vbota is the gate-drain node of a diode-connected nfet_01v8
* W=2 L=2 carrying 5 uA from vdd. vbcas is the gate-drain node of a
* diode-connected nfet_01v8 W=0.5 L=4 carrying 5 uA from vdd.

.subckt cuna_ota inp inn out vbota vbcas vdd vss

* ---- Input pair and tail ------------------------------------------------------
* Tail is two copies of the vbota diode, so it carries 10 uA
XMT1  tail vbota vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA, copy of vbota diode
XMT2  tail vbota vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA, copy of vbota diode
XM1   foldl inp  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ weak inversion for gm/Id near 20
XM2   foldr inn  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches XM1
* End dummies of the common-centroid pair, off and shorted onto foldl
XMD1  foldl vss  foldl vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2  foldl vss  foldl vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Folded branches ----------------------------------------------------------
XMP1  foldl vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ five times the vbp diode, about 9 uA at its low Vds
XMP2  foldr vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches XMP1
XMP3  mirr  vbpc foldl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, moderate inversion keeps its Vdsat low
XMP4  out   vbpc foldr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMP3

* ---- Cascoded sink mirror -----------------------------------------------------
XMN3  mirr  vbnc sinkl vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, wide swing mirror
XMN4  out   vbnc sinkr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMN3
XMN1  sinkl mirr vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 3.7 uA sink, Vds near 0.18 V
XMN2  sinkr mirr vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMN1

* ---- Internal bias ------------------------------------------------------------
XMB1  vbp   vbota vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2.5 uA, half the vbota diode
XMB2  vbp   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fifth of XMP1
XMB3  vbpc  vbcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 2.2 uA from the vbcas diode, L doubled
XMB4  vbpc  vbpc vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sets the fold nodes near vdd - 0.3 V
XMB5  vbnc  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2.5 uA, copy of XMB2
XMB6  vbnc  vbnc vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ puts the sinks near 0.2 V

* ---- Load ---------------------------------------------------------------------
* MIM load sets the dominant pole where the feedback factor is near one
XCL   out   vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                $ 0.5 pF

.ends cuna_ota
