* ------------------------------------------------------------------------------
* cuna_ota.spice  folded-cascode OTA of the CDS stage
* ------------------------------------------------------------------------------
* Bias ports. vbota is the gate-drain node of a diode-connected nfet_01v8
* W=2 L=2 carrying 5 uA from vdd. vbcas is the gate-drain node of a
* diode-connected nfet_01v8 W=0.5 L=4 carrying 5 uA from vdd.

.subckt cuna_ota inp inn out vbota vbcas vdd vss

* ---- Input pair and tail ------------------------------------------------------
* Five copies of the vbota diode give a 25 uA tail. The pair's gm sets the
* OTA's white noise, because the loop reaches the top of the noise band.
XMT1  tail vbota vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA, copy of vbota diode
XMT2  tail vbota vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA, copy of vbota diode
XMT3  tail vbota vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA, copy of vbota diode
XMT4  tail vbota vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA, copy of vbota diode
XMT5  tail vbota vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA, copy of vbota diode
XM1   foldl inp  tail vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ weak inversion, 56 um2 a side for 1/f and offset
XM2   foldr inn  tail vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ matches XM1
* End dummies of the common-centroid pair, off and shorted onto foldl
XMD1  foldl vss  foldl vss sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMD2  foldl vss  foldl vss sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* ---- Folded branches ----------------------------------------------------------
XMP1  foldl vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=16.5 l=2 nf=3 ad=3.19 as=3.19 pd=23.16 ps=23.16 $ 3.3 vbp diode fingers, about 2.5 uA over the pair
XMP2  foldr vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=16.5 l=2 nf=3 ad=3.19 as=3.19 pd=23.16 ps=23.16 $ matches XMP1
XMP3  mirr  vbpc foldl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low Vsg leaves XMP1 its headroom at ss
XMP4  out   vbpc foldr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches XMP3

* ---- Cascoded sink mirror -----------------------------------------------------
XMN3  mirr  vbnc sinkl vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, wide swing mirror
XMN4  out   vbnc sinkr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMN3
XMN1  sinkl mirr vss  vss sky130_fd_pr__nfet_01v8 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ area for 1/f, Vdsat 0.13 V at 0.24 V Vds (ff)
XMN2  sinkr mirr vss  vss sky130_fd_pr__nfet_01v8 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches XMN1

* ---- Internal bias ------------------------------------------------------------
XMB1  vbp   vbota vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of the vbota diode, so vbp tracks the tail
XMB2  vbp   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ one XMP1 finger at 5 um
XMB3  vbpc  vbcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 2.2 uA from the vbcas diode, L doubled
XMB4  vbpc  vbpc vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sets the fold nodes near vdd - 0.3 V
XMB5  vbnc  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ about 2 uA, twice the length of XMB2
XMB6  vbnc  vbnc vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ puts the sinks near 0.2 V

* ---- Load ---------------------------------------------------------------------
* MIM load sets the dominant pole where the feedback factor is near one, and
* holds the closed loop near 6 MHz, inside the 10 MHz noise band
XCL   out   vss  sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7                                                $ 4 pF

.ends cuna_ota
