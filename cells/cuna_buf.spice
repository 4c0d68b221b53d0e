* ------------------------------------------------------------------------------
* cuna_buf.spice  native source-follower column buffer
* ------------------------------------------------------------------------------
* Bias port. vbsf is the gate-drain node of a diode-connected nfet_01v8
* W=3 L=1 carrying 5 uA from vdd, so the sink carries 15 uA.

.subckt cuna_buf in col sel sel_n vbsf vdd vss

* ---- Follower -----------------------------------------------------------------
* Narrow native device runs at Vgs near 0.1 V at the bottom of the range, so
* col spans about 0.35 to 1.0 V at the typical corner
XMF   vdd  in    src  vss sky130_fd_pr__nfet_03v3_nvt w=2.8 l=0.5 nf=2 ad=0.41 as=0.81 pd=3.8 ps=7.6 $ four times the gate area of the first cut for a quarter of its Vgs mismatch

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
XMK   src  vbsf  ks   vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=3 ad=0.87 as=1.74 pd=7.16 ps=12.74   $ 15 uA, three times the vbsf diode, slews 2 pF at 7.5 V/us
XMKE  ks   sel   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, a few mV across it

.ends cuna_buf
