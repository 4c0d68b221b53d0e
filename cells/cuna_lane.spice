* ------------------------------------------------------------------------------
* cuna_lane.spice  Signal path of one channel, biases from outside
* ------------------------------------------------------------------------------

.include cuna_hold.spice
.include cuna_reset.spice
.include cuna_csc.spice
.include cuna_cds.spice
.include cuna_buf.spice

.subckt cuna_lane det rst shr shs sel col vrst vcasp vcm vclp vbota vbcas vbsf vdd vss

* ------------------------------------------------------------------------------
* Switch drive: complement, then a buffered true level
* ------------------------------------------------------------------------------

XIRST1  rst    vss vss vdd vdd rst_n   sky130_fd_sc_hd__inv_1
XIRST2  rst_n  vss vss vdd vdd rst_b   sky130_fd_sc_hd__inv_1
XISHR1  shr    vss vss vdd vdd shr_n   sky130_fd_sc_hd__inv_1
XISHR2  shr_n  vss vss vdd vdd shr_b   sky130_fd_sc_hd__inv_1
XISHS1  shs    vss vss vdd vdd shs_n   sky130_fd_sc_hd__inv_1
XISHS2  shs_n  vss vss vdd vdd shs_b   sky130_fd_sc_hd__inv_1
XISEL1  sel    vss vss vdd vdd sel_n   sky130_fd_sc_hd__inv_1
XISEL2  sel_n  vss vss vdd vdd sel_b   sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------

XHOLD   csc vbn_hold rst_b rst_n vdd vss                                cuna_hold
XHOLDC  vcasp vcasp_hold rst_b rst_n vdd vss                            cuna_hold
* vcm is sampled through Settle as well as Reset. It comes straight from the
* bias generator's string, whose 200 kohm with the switch left the hold 1.8 mV
* short after a supply dip at the end of Reset alone at ss_n40C_1v70.
XHOLDM  vcm vcm_hold shr_b shr_n vdd vss                                cuna_hold
XRESET  det vrst rst_n rst_b vdd vss                                    cuna_reset
XCSC    det csc vcasp_hold vbn_hold vclp shr_n vdd vss                  cuna_csc
XCDS    csc cds cds shr_b shr_n shs_b shs_n vcm_hold vbota vbcas vdd vss  cuna_cds
XBUF    cds col sel_b sel_n vbsf vdd vss                                cuna_buf

* Wire load estimates between blocks
CW_CSC   csc   vss  15f
CW_CDS   cds   vss  15f

.ends cuna_lane
