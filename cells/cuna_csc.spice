* ------------------------------------------------------------------------------
* cuna_csc.spice  PMOS common-source cascode integrating amplifier
* ------------------------------------------------------------------------------

.subckt cuna_csc in out vcasp vbn vclp shr_n vdd vss

* Input and cascode
XM1  d1   in     s1   s1   sky130_fd_pr__pfet_01v8_lvt  w=70  l=1  nf=8  ad=11.5  as=13.2  pd=42  ps=48 $ 70 um2 gate for 1/f, gm/Id near 12 at 30 uA
* Source degeneration of about 1/gm1 halves the curvature of the
* exponential input device over the signal swing, at 80 mV of headroom.
XRS  vdd  s1     vdd  sky130_fd_pr__res_high_po  w=4  l=28 $ wide, because its mismatch moves the reset output level directly
XM2  out  vcasp  d1   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   as=5.8   pd=21  ps=42 $ gm2 near gm1 keeps the Miller gain under 1.5

* Load
XM3  out  vbn    vss  vss  sky130_fd_pr__nfet_01v8      w=60  l=8  nf=8  ad=8.7   as=10.9  pd=64  ps=80 $ 30 uA at 15x the bias diode, long for low gm, 1/f and current mismatch
* Poly load in parallel with M3: with the degeneration it sets the gain
* near 40 at tt and above 25 at every corner, whatever the load's ro.
XRG  out  vss    vss  sky130_fd_pr__res_high_po  w=0.35  l=450

* Output clamp, active while shr is high
XMS  out  shr_n  cl   vdd  sky130_fd_pr__pfet_01v8      w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.6  ps=8.6 $ switch, off through the CDS interval
XMC  vss  vclp   cl   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.5  nf=2  ad=1.2   as=2.3   pd=9.2  ps=18 $ follower clamp, sinks a bright pixel's current

* Wire load estimates
CW_IN   in   vss  8f
CW_OUT  out  vss  12f
CW_D1   d1   vss  4f

.ends cuna_csc
