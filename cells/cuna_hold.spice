* ------------------------------------------------------------------------------
* cuna_hold.spice  Sampled bias for one channel
* ------------------------------------------------------------------------------

.subckt cuna_hold in out rst rst_n vdd vss

* The bias is sampled while rst is high and held through Settle, Integrate
* and Hold. Its sampled noise is then a constant over the CDS interval and
* cancels, and a disturbance of the shared line during integration never
* reaches the channel.
* A transmission gate, because the degenerated load's bias sits near 1.1 V at
* ss_n40C_1v70, where an NMOS switch alone no longer conducts, and the cascode
* bias near 0.5 V, where a PMOS switch alone does not.
XMSN  in   rst    out  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42 $ minimum size for least injection
XMSP  in   rst_n  out  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42 $ matches XMSN
XCH   out  vss  sky130_fd_pr__cap_mim_m3_1  w=39  l=39 $ 3 pF, so the load's gate-drain coupling barely moves the held bias

.ends cuna_hold
