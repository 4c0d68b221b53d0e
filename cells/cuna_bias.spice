* ------------------------------------------------------------------------------
* cuna_bias.spice  Replica bias generator for the channel
* ------------------------------------------------------------------------------

.include cuna_follow.spice

.subckt cuna_bias iref fast vrst vrst_out vbn vcasp vcm vclp vbota vbcas vbsf vdd vss

* ------------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------------

XMN0  iref  iref  vss   vss  sky130_fd_pr__nfet_01v8  w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ takes the 2 uA reference
XMN1  vbp   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ 2 uA into the PMOS reference
XMP0  vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=4  l=4  nf=1  ad=1.16  as=1.16  pd=8.6  ps=8.6 $ PMOS reference diode, 2 uA

* ------------------------------------------------------------------------------
* Constant-gm reference
* ------------------------------------------------------------------------------

* Beta multiplier of M1's device at M1's length and current density. Its gm
* follows 1/XRBM, and XRBM is the poly of RS and RG, so the CSC gain is held by
* a ratio of resistors over corners. Every branch has a cascode from vcasp at
* M2's density, so each drain sits where M2 holds M1's, and the copy into vbn
* does not follow vdd or the cascode bias's resistor corner.
XMG1  gma   gmp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4.67   l=1  nf=1  ad=1.35  as=1.35  pd=9.9   ps=9.9 $ a fifteenth of M1, at M1's density
XMG6  gmp   vcasp_line gma   vdd  sky130_fd_pr__pfet_01v8_lvt  w=5.33   l=1  nf=1  ad=1.55  as=1.55  pd=11.2  ps=11.2 $ a fifteenth of M2
XMG2  gmc   gmp   gmr   gmr  sky130_fd_pr__pfet_01v8_lvt  w=18.68  l=1  nf=4  ad=3.1   as=3.8   pd=11.2  ps=14.4 $ four of XMG1, bulk on its source as M1's
XMG5  gmn   vcasp_line gmc   vdd  sky130_fd_pr__pfet_01v8_lvt  w=5.33   l=1  nf=1  ad=1.55  as=1.55  pd=11.2  ps=11.2 $ a fifteenth of M2
XRBM  vdd   gmr   vss   sky130_fd_pr__res_high_po  w=0.35  l=69 $ 1.35 uA at tt; RG's width, so that it follows RG's corner
XMG3  gmp   gmn   vss   vss  sky130_fd_pr__nfet_01v8      w=2      l=4  nf=1  ad=0.58  as=0.58  pd=4.6   ps=4.6 $ mirror
XMG4  gmn   gmn   vss   vss  sky130_fd_pr__nfet_01v8      w=2      l=4  nf=1  ad=0.58  as=0.58  pd=4.6   ps=4.6 $ mirror diode

* Start-up. kick is pulled up by a weak copy of the reference and held low by
* XMK2 once the multiplier conducts, so XMK3 only draws gmp down from the
* zero-current state.
XMK1  kick  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1      l=16 nf=1  ad=0.29  as=0.29  pd=2.6   ps=2.6 $ weak pull-up from the iref mirror
XMK2  kick  gmn   vss   vss  sky130_fd_pr__nfet_01v8      w=1      l=1  nf=1  ad=0.29  as=0.29  pd=2.6   ps=2.6 $ twice XMG4's strength, kick near vss in operation
XMK3  gmp   kick  gmn   vss  sky130_fd_pr__nfet_01v8      w=1      l=1  nf=1  ad=0.29  as=0.29  pd=2.6   ps=2.6 $ off in operation, gate below its source

* Load bias, shared line
XMP1  vbc   gmp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4.67   l=1  nf=1  ad=1.35  as=1.35  pd=9.9   ps=9.9 $ copy of XMG1
XMP2  vbn   vcasp_line vbc   vdd  sky130_fd_pr__pfet_01v8_lvt  w=5.33   l=1  nf=1  ad=1.55  as=1.55  pd=11.2  ps=11.2 $ copy of XMG6
XMN2  vbn   vbn   sbn   vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.6  ps=8.6 $ a fifteenth of the load, whose replica runs at half its current
XRDB  sbn   vss   vss  sky130_fd_pr__res_high_po  w=0.69  l=267.5 $ 15 times the load's degeneration

* Cascode bias
* The diode copies M2's current density under a drop of about 0.25 V, so
* M1's drain sits that far below vdd, less its degeneration. The drop holds
* over corners because it adds two parts: iref's copy across the poly rises
* with the resistor corner, and the constant-gm copy across it rises with
* temperature. Less drop puts M1 into triode at ss, more leaves the gain
* rising along the swing at tt and ff.
XRCS  vdd   vcs   vss  sky130_fd_pr__res_high_po  w=0.35  l=328 $ 300 kohm
XMC   vcasp_raw vcasp_raw vcs vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ M2's density at 0.81 uA
XMN3  vcasp_raw iref vss vss sky130_fd_pr__nfet_01v8 w=0.53  l=4  nf=1  ad=0.15  as=0.15  pd=2.1  ps=2.1 $ 0.53 uA from iref
XMN3C vcasp_raw gmn  vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=4  nf=1  ad=0.12  as=0.12  pd=1.8  ps=1.8 $ 0.28 uA from the constant-gm reference

* ------------------------------------------------------------------------------
* Reset level and clamp references
* ------------------------------------------------------------------------------

* String across the supply, the CDS reference at the top, 0.25 uA leaves at
* the clamp tap. Its taps follow vdd, so the clamp level sits lower at 1.7 V,
* where the cascode leaves less room at the top of the CSC swing.
* vcm sets every channel's dark level directly, so the string is three times
* the minimum width, for a third of its mismatch.
* Each channel's vcm hold samples the top tap directly, with a time constant
* near 0.7 us at ss_n40C_1v70. A follower there would add its offset to every
* channel's dark level, and a filter made the first frame after Start-up lag
* at ss.
* The string is drawn as one interleaved array of 12 equal legs, 4:1:2:5
* from vdd, so each tap keeps its ratio under gradients. Against four
* resistors of 495, 123, 249 and 621 um, the equal legs lower vref0 by
* 0.4 mV and vcm and the clamp tap by 2 mV (bias_block, schematic, every
* corner).
XRT1  vdd   t1    vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75 $ vcm at two thirds of vdd
XRT2  t1    t2    vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75
XRT3  t2    t3    vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75
XRT4  t3    vcm   vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75
XRC   vcm   vtop  vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75 $ vcm 0.15 V above the clamp level
XRA1  vtop  a1    vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75 $ clamp level 0.3 V above the replica's target
XRA2  a1    vref0 vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75
XRB1  vref0 b1    vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75 $ replica's target, 0.75 V at 1.8 V, clear of the degenerated load's knee
XRB2  b1    b2    vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75
XRB3  b2    b3    vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75
XRB4  b3    b4    vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75
XRB5  b4    vss   vss  sky130_fd_pr__res_high_po  w=1.05  l=123.75

* Clamp gate: a copy of the clamp device conducting 0.25 uA at the clamp level
XMCD  vclp  vclp  vtop  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32  l=0.5  nf=8  ad=4.6  as=5.8  pd=37  ps=46 $ same as the channel's clamp device
XMN4  vclp  iref  vss   vss  sky130_fd_pr__nfet_01v8  w=1   l=16 nf=1  ad=0.29  as=0.29  pd=2.6  ps=2.6 $ about 0.25 uA, long for matching

* Replica of the CSC at half current; its output X is held at vref0
XM1R  d1r   vrst  s1r   s1r  sky130_fd_pr__pfet_01v8_lvt  w=35  l=1  nf=4  ad=5.8  as=7.2  pd=21  ps=27 $ half of M1, same finger
* Two units in series give exactly twice the CSC's degeneration, heads included
XRSR1 vdd   s1m   vdd  sky130_fd_pr__res_high_po  w=5.73  l=30
XRSR2 s1m   s1r   vdd  sky130_fd_pr__res_high_po  w=5.73  l=30
XM2R  x     vcasp_line d1r   vdd  sky130_fd_pr__pfet_01v8_lvt  w=40  l=1  nf=4  ad=5.8  as=8.7  pd=42   ps=63 $ half of M2
XM3R  x     vbn   s3r   vss  sky130_fd_pr__nfet_01v8_lvt  w=30  l=1  nf=4  ad=3.9  as=4.8  pd=32   ps=40 $ half of M3
XRDR1 s3r   s3m   vss  sky130_fd_pr__res_high_po  w=2.85  l=73.75
XRDR2 s3m   vss   vss  sky130_fd_pr__res_high_po  w=2.85  l=73.75
XRGR1 x     xm    vss  sky130_fd_pr__res_high_po  w=0.35  l=350 $ twice the CSC's poly load
XRGR2 xm    vss   vss  sky130_fd_pr__res_high_po  w=0.35  l=350

* Error amplifier: both inputs shifted up by PMOS followers into an NMOS
* pair, so the output reaches the 1.0 to 1.7 V that vrst needs over corners
XMP4  xs    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2  l=16 nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ 0.5 uA
XML1  vss   x     xs    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ level shift
XMP5  rs    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2  l=16 nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ 0.5 uA
XML2  vss   vref0 rs    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ level shift
XMN9  tail  iref  vss   vss  sky130_fd_pr__nfet_01v8      w=0.5 l=4 nf=1  ad=0.15  as=0.15  pd=2    ps=2 $ 0.5 uA tail, low gm for the loop
XMA1  na    xs    tail  vss  sky130_fd_pr__nfet_01v8      w=2  l=2  nf=2  ad=0.58  as=0.58  pd=5.16  ps=5.16 $ pair, two fingers drawn common-centroid with XMA2
XMA2  g     rs    tail  vss  sky130_fd_pr__nfet_01v8      w=2  l=2  nf=2  ad=0.58  as=0.58  pd=5.16  ps=5.16 $ pair
XMA3  na    na    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=2  nf=2  ad=0.44  as=0.44  pd=4.16  ps=4.16 $ mirror, diode on the replica side, wide enough to centre na on g over the corners, two fingers as XMA1
XMA4  g     na    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=2  nf=2  ad=0.44  as=0.44  pd=4.16  ps=4.16 $ mirror

* Compensation. The replica's output pole lies near 1 MHz because of its poly
* load, so the zero of XRZ is placed close to it.
XCG   g     gz    sky130_fd_pr__cap_mim_m3_1  w=120  l=120 $ 29 pF, dominant pole of the replica loop
XRZ   gz    vss   vss  sky130_fd_pr__res_high_po  w=0.35  l=4

* Slew aid. Up to 10 uA charges g through a native follower from x. It
* conducts only while x sits far above vref0, that is while vrst is low, so
* it stops short of the working point and the loop finishes. It is not gated
* by fast, because after a supply dip g must also climb back at once, and the
* amplifier's tail alone needs 35 to 50 us to slew g.
XMB1  nb    vbp    vdd   vdd  sky130_fd_pr__pfet_01v8      w=20   l=4     nf=1  ad=5.8   as=5.8   pd=40.6 ps=40.6 $ 10 uA
XMB2  nb    x      g     vss  sky130_fd_pr__nfet_03v3_nvt  w=1    l=0.9   nf=1  ad=0.29  as=0.29  pd=2.6  ps=2.6 $ off in operation, where g sits 0.3 V or more above x

* Native follower drives vrst: it sources the reset charge of a bright pixel.
* Its output is a separate port, vrst_out, so that a testbench can open the
* loop between it and vrst. The channel joins the two.
XMF   vdd   g     vrst_out vss  sky130_fd_pr__nfet_03v3_nvt  w=4  l=0.6  nf=1  ad=1.16  as=1.16  pd=8.6  ps=8.6 $ gate near vrst, inside the amplifier's range
XMN10 vrst_out iref  vss   vss  sky130_fd_pr__nfet_01v8      w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.6  ps=4.6 $ 2 uA pull-down
XCR   vrst_out vss   sky130_fd_pr__cap_mim_m3_1  w=22  l=22 $ 1 pF, keeps the follower pole above the loop crossing

* ------------------------------------------------------------------------------
* OTA and buffer biases
* ------------------------------------------------------------------------------

XMP7  vbota vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=10 l=4  nf=1  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ 5 uA
XMN6  vbota vbota vss   vss  sky130_fd_pr__nfet_01v8  w=2  l=2  nf=1  ad=0.58 as=0.58 pd=4.6  ps=4.6 $ OTA tail reference
XMP8  vbcas vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=10 l=4  nf=1  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ 5 uA
XMN7  vbcas vbcas vss   vss  sky130_fd_pr__nfet_01v8  w=0.5 l=4 nf=1  ad=0.15 as=0.15 pd=2    ps=2 $ OTA cascode reference
XMP9  vbsf  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=10 l=4  nf=1  ad=2.9  as=2.9  pd=20.6 ps=20.6 $ 5 uA
XMN8  vbsf  vbsf  vss   vss  sky130_fd_pr__nfet_01v8  w=3  l=4  nf=1  ad=0.87 as=0.87 pd=6.6  ps=6.6 $ column sink reference, the sink runs at 3x; long, because the sink current sets the buffer's Vgs

* ------------------------------------------------------------------------------
* Filter on vcasp, bypassed while fast is high, and its follower
* ------------------------------------------------------------------------------

* Transmission-gate bypass, because vcasp sits near 0.75 V at ss_n40C_1v70
* and near 1.2 V at ff_85C_1v90
XMI1  fast_n fast   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1  ad=0.29  as=0.29  pd=2.6  ps=2.6
XMI2  fast_n fast   vss   vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  nf=1  ad=0.15  as=0.15  pd=2    ps=2
XRFC  vcasp_raw vcasp_line vss sky130_fd_pr__res_high_po w=0.35 l=300 $ with 2 pF, a pole near 300 kHz
XCFC  vcasp_line vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XBFC  vcasp_raw fast   vcasp_line vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ bypass
XBFCP vcasp_raw fast_n vcasp_line vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ bypass, the shortest low-threshold PMOS

* Every Reset samples vcasp onto a 3 pF hold in each channel. From the
* filtered line alone a hold regained only a quarter to a third of its error
* a frame, so a supply dip took four frames to recover. The follower refills
* the hold within a Reset, and the bias's own cascodes and the replica stay
* on the filtered line.
XFCASP vcasp_line vcasp vcasp vbota vdd vss  cuna_follow

.ends cuna_bias
