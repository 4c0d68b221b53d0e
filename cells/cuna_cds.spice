* ------------------------------------------------------------------------------
* cuna_cds.spice  switched-capacitor CDS stage, gain of two
* ------------------------------------------------------------------------------

.include cuna_ota.spice

.subckt cuna_cds in out fb shr shr_n shs shs_n vcm vbota vbcas vdd vss

* ---- Amplifier ----------------------------------------------------------------
XOTA  vcm sum out vbota vbcas vdd vss cuna_ota

* ---- Capacitor array ----------------------------------------------------------
* C1 is two 1 pF units and C2 one, so the gain is set by a unit ratio
XC1A  a    sum  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36   $ C1 unit
XC1B  a    sum  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36   $ C1 unit
XC2   sum  fb   sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36   $ C2 unit
* Ring of twelve edge dummies around the three units, plates on vss
XCD1  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD2  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD3  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD4  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD5  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD6  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD7  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD8  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD9  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD10 vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD11 vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCD12 vss  vss  sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* ---- Input switch -------------------------------------------------------------
* Low-threshold halves of equal gate area, so their channel charges cancel to
* first order. Standard halves leave a dead band near 0.9 V at ss and -40 C.
* The PMOS half is longer than its minimum because, with its source within
* 0.15 V of vdd, at 0.35 it passed 22 nA at ff_85C_1v90 and drained the held
* C1 plate of a bright pixel over a 32-cycle Read.
XSIN  a    shs   in  vss sky130_fd_pr__nfet_01v8_lvt w=2   l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate area of XSIP
XSIP  a    shs_n in  vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.5  nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ a sixth of the leak at 0.35, about the same peak Ron at ss

* ---- Clamp switch -------------------------------------------------------------
* The PMOS half carries the clamp at vcm, where the NMOS half is nearly off
XSCN  sum  shr   fb  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum size for low injection
XSCP  sum  shr_n fb  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches XSCN

.ends cuna_cds
