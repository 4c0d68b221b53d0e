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
* The switch is open through Hold and Read while the detector current drives
* the CSC output toward vdd, which brings the PMOS half's source near its gate.
* At 1/0.35 it then passed 1.6 nA at ff_85C_1v90 onto the held C1 plate, and
* at 1/1 it passes 15 pA.
XSIN  a    shs   in  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate area of XSIP, with XSIP at most 42 kohm at ss
XSIP  a    shs_n in  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage, little DIBL

* ---- Clamp switch -------------------------------------------------------------
* The PMOS half carries the clamp at vcm, where the NMOS half is nearly off
XSCN  sum  shr   fb  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum size for low injection
XSCP  sum  shr_n fb  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches XSCN

.ends cuna_cds
