* ------------------------------------------------------------------------------
* cuna_reset.spice  Integration node reset switch
* ------------------------------------------------------------------------------

.subckt cuna_reset node vrst rst_n rst vdd vss

* vss only ties the cell's own substrate tap

* Low-threshold device, so it still passes vrst near 0.85 V at ss_n40C_1v70
XMR  node  rst_n  vrst  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.55  l=0.5   nf=1  ad=0.16  as=0.16  pd=1.68  ps=1.68 $ small junction and overlap on the node

* Dummy with about half the switch's gate area, shorted on the node. It turns
* on one inverter delay after the switch turns off and takes back most of the
* channel charge that the switch leaves on the node, which would otherwise
* drop the CSC output 50 mV into its load's knee.
XMD  node  rst    node  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends cuna_reset
