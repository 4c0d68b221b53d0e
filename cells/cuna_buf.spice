* ------------------------------------------------------------------------------
* cuna_buf.spice  native source-follower column buffer
* ------------------------------------------------------------------------------
* Bias port. vbsf is the gate-drain node of a diode-connected nfet_01v8
* W=3 L=4 carrying 5 uA from vdd, so the sink carries 15 uA.

.subckt cuna_buf in col sel sel_n vbsf vdd vss

* ---- Follower -----------------------------------------------------------------
* Wide native device in weak inversion, at Vgs near -0.2 V. Its threshold
* mismatch adds straight to the dark level after CDS, and the kit bins the
* native device only up to L = 0.9 um, so the gate area comes from width. Weak
* inversion also halves the level's change with the sink current.
XMF   vdd  in    src  vss sky130_fd_pr__nfet_03v3_nvt w=180 l=0.5 nf=10 ad=26.1 as=31.3 pd=183 ps=220 $ 90 um2 for about 1 mV of Vgs sigma

* ---- Select switch ------------------------------------------------------------
* Low-threshold halves, because standard ones leave a dead band near 0.9 V at
* ss and -40 C, where the sink current dropped over 0.2 V across the switch
XMSN  src  sel   col  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries only the column's charging current
XMSP  src  sel_n col  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper part of the range, L at its minimum

* ---- Sink ---------------------------------------------------------------------
* The sink sits on the follower's source, so the select switch carries no DC
* current once col has settled and its level-dependent resistance drops no
* signal. It runs only while sel is high, which also lets 32 channels share
* one column line.
XMK   src  vbsf  ks   vss sky130_fd_pr__nfet_01v8 w=9 l=4 nf=3 ad=0.87 as=1.74 pd=7.16 ps=12.74   $ 15 uA, three times the vbsf diode, long for current matching
XMKE  ks   sel   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, a few mV across it

.ends cuna_buf
