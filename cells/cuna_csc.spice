* ------------------------------------------------------------------------------
* cuna_csc.spice  PMOS common-source cascode integrating amplifier
* ------------------------------------------------------------------------------

.subckt cuna_csc in out vcasp vbn vclp shr_n vdd vss

* Input and cascode
XM1  d1   in     s1   s1   sky130_fd_pr__pfet_01v8_lvt  w=70  l=1  nf=8  ad=11.5  as=13.2  pd=42  ps=48 $ 70 um2 gate for 1/f, gm/Id near 11 at 30 uA
* Source degeneration of about 0.4/gm1 lowers the curvature of the input
* device over the signal swing. It was 1/gm1 and is shorter because its noise
* was the third white share at ff_85C_1v90. Less leaves the ratio error at
* tint = 4 near its limit at ss_n40C_1v70.
XRS  vdd  s1     vdd  sky130_fd_pr__res_high_po  w=5.73  l=30 $ wide, because its mismatch moves the reset output level directly
XM2  out  vcasp  d1   vdd  sky130_fd_pr__pfet_01v8_lvt  w=80  l=1  nf=8  ad=11.6  as=13.1  pd=84  ps=95 $ wide for a low knee, so the Miller gain stays low at the top of the swing at ss

* Load
XM3  out  vbn    s3   vss  sky130_fd_pr__nfet_01v8_lvt  w=60  l=1  nf=8  ad=7.7   as=8.7   pd=64  ps=72 $ low threshold and wide, so the load, diode-connected during reset, sets the output near 0.7 V
* Degeneration of the load. About 0.17 V across 8.4 kohm replaces most of
* the load's current noise, 1/f included, by the resistor's, which is about
* a third of it. It is longer than the headroom alone asks for, because its
* share of the read noise at ff_85C_1v90 is second only to M1's.
XRD  s3   vss    vss  sky130_fd_pr__res_high_po  w=2.85  l=73.75
* Poly load in parallel with M3. With the constant-gm current it sets the
* gain near 40 at every corner.
XRG  out  vss    vss  sky130_fd_pr__res_high_po  w=0.35  l=350

* Output clamp, active while shr is high
XMS  out  shr_n  cl   vdd  sky130_fd_pr__pfet_01v8      w=8   l=0.15 nf=2  ad=1.2   as=2.3   pd=9.2  ps=18 $ switch, off through the CDS interval
XMC  vss  vclp   cl   vdd  sky130_fd_pr__pfet_01v8_lvt  w=32  l=0.5  nf=8  ad=4.6   as=5.8   pd=37  ps=46 $ follower clamp, sinks a 100x full-scale pixel's current within 0.1 V

* Output load. With C1 of the CDS stage it sets the output time constant,
* which is also the noise bandwidth of the two samples, at the longest that
* Settle covers at ss_n40C_1v70.
XCL  out  vss    sky130_fd_pr__cap_mim_m3_1  w=16  l=16 $ 0.52 pF
.ends cuna_csc
