* ------------------------------------------------------------------------------
* cuna_follow.spice  Unity follower that refills the cascode bias holds
* ------------------------------------------------------------------------------
* Bias port. vbota is the gate-drain node of a diode-connected nfet_01v8
* W=2 L=2 carrying 5 uA from vdd.

.subckt cuna_follow in out fb vbota vdd vss

* The inverting input is a port of its own, and the bias generator joins it
* to out, so that a testbench can break the loop there with a probe.

* ---- Pair and tail ------------------------------------------------------------
XMT   tail  vbota vss   vss  sky130_fd_pr__nfet_01v8      w=1  l=2  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58 $ 2.5 uA, half the vbota diode
XM1   mirr  in    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16 $ low threshold, so the tail keeps 0.3 V at a 0.75 V input at ss
XM2   out   fb    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16 $ matches XM1, long for a loop gain near 80 and 3 mV of systematic offset

* ---- Mirror ---------------------------------------------------------------------
XM3   mirr  mirr  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58 $ low threshold, for room above XM1 at the top of the input range
XM4   out   mirr  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58 $ matches XM3

* ---- Load -----------------------------------------------------------------------
* Sets the crossing near 5 MHz with no hold attached, well below the mirror
* pole. A 3 pF hold on out during Reset only lowers the crossing further.
XCL   out   vss   sky130_fd_pr__cap_mim_m3_1  w=16  l=16 $ 0.5 pF

.ends cuna_follow
