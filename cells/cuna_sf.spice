* ------------------------------------------------------------------------------
* cuna_sf.spice  Source-follower unit cell, noise reference only
* ------------------------------------------------------------------------------
* This cell is the source-follower unit cell that the CSC replaces. It is a
* reference for the noise comparison in benches/noise.sp, not a product mode
* of the channel, and it is not drawn.

.subckt cuna_sf in out sel sel_n vbsf vdd vss

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------

* Assumed unit cell: a native NMOS of W/L = 10/0.9 at 5 uA, with its bulk on
* the substrate, whose body effect sets the gain near 0.8. The length is the
* longest that the kit's native model covers. vrst is set for
* the CSC's PMOS input and spans 0.9 to 1.45 V over corners. A PMOS follower
* would sit |Vgs| above it, over vdd at ff_85C_1v90, and a standard NMOS
* would leave its output near 0.2 V at ss_n40C_1v70, too low for the sink. The
* native device keeps the output a few hundred millivolts below vrst, where
* the CDS input switch's low-threshold halves conduct at every corner.
XMF  vdd  in   src  vss  sky130_fd_pr__nfet_03v3_nvt  w=10  l=0.9   nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16 $ 9 um2 gate, the size of a unit cell's follower

* ------------------------------------------------------------------------------
* Row select and current source
* ------------------------------------------------------------------------------

* The lane drives sel from shs, so the follower's current flows exactly while
* the CDS input switch looks at its output. The select is a transmission
* gate, because an NMOS alone sat near saturation at the 1.3 V output of
* ff_85C_1v90 and became a second follower, which cut the gain to 0.43.
XMSN src  sel   out  vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58 $ as the column buffer's select
XMSP src  sel_n out  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.35  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58 $ carries the upper part of the range
XMK  out  vbsf vss  vss  sky130_fd_pr__nfet_01v8      w=3   l=1     nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58 $ copy of the vbsf diode, 5 uA

.ends cuna_sf
