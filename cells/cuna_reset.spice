* ------------------------------------------------------------------------------
* cuna_reset.spice  Integration node reset switch
* ------------------------------------------------------------------------------

.subckt cuna_reset node vrst rst_n vdd

* Low-threshold device, so it still passes vrst near 1.0 V at ss_n40C_1v70
XMR  node  rst_n  vrst  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.55  l=0.5  nf=1  ad=0.16  as=0.16  pd=1.68  ps=1.68 $ small junction and overlap on the node, Ron under 20 kohm

.ends cuna_reset
