* ------------------------------------------------------------------------------
* cuna_shift.spice  Reset level shift of the CSC output
* ------------------------------------------------------------------------------

.subckt cuna_shift out rst_b vbota vdd vss

* While rst is high a small current flows into the CSC output, so the load,
* diode-connected onto its hold, is sampled at that much more than M1's
* current. Once rst falls the current is cut off, and the CSC output settles
* lower by the current times its output resistance. The poly load sets most
* of that resistance, so the shift follows the resistor corner, and the
* current is cut off two gates after the hold opens so that the hold samples
* the state with the current flowing.

* Switch drive
XIDLY1  rst_b   vss vss vdd vdd rst_dn  sky130_fd_sc_hd__inv_1
XIDLY2  rst_dn  vss vss vdd vdd rst_d   sky130_fd_sc_hd__inv_1

* Current from the OTA tail line
XMR   ref   vbota  vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=4  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42 $ about a tenth of the OTA tail reference, 0.5 uA
XMP0  ref   ref    vdd   vdd  sky130_fd_pr__pfet_01v8      w=4     l=4  nf=1  ad=1.16  as=1.16  pd=8.6   ps=8.6 $ long, for a stiff current source
XMP1  src   ref    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.8     l=4  nf=1  ad=0.58  as=0.58  pd=4.6   ps=4.6 $ half of the reference, for a shift near 0.12 V
XSP   out   rst_dn src   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29  as=0.29  pd=2.6  ps=2.6 $ on in reset only, so no noise reaches the CDS interval

.ends cuna_shift
