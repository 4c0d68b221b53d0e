* ------------------------------------------------------------------------------
* cuna_sf_lane.spice  Signal path with the source-follower reference cell
* ------------------------------------------------------------------------------
* cuna_lane with cuna_sf in place of cuna_csc, for the noise comparison only.
* The CSC's load and cascode holds have no counterpart here.

.include cuna_hold.spice
.include cuna_reset.spice
.include cuna_sf.spice
.include cuna_cds.spice
.include cuna_buf.spice

.subckt cuna_sf_lane det rst shr shs sel col vrst vcm vbota vbcas vbsf vdd vss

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

* The row select takes the CDS input switch's phase
XHOLDM  vcm vcm_hold shr_b shr_n vdd vss                                cuna_hold
XRESET  det vrst rst_n rst_b vdd vss                                    cuna_reset
XSF     det sfo shs_b shs_n vbsf vdd vss                                cuna_sf
XCDS    sfo cds cds shr_b shr_n shs_b shs_n vcm_hold vbota vbcas vdd vss  cuna_cds
XBUF    cds col sel_b sel_n vbsf vdd vss                                cuna_buf

* Wire load estimates between blocks
CW_SFO   sfo   vss  15f
CW_CDS   cds   vss  15f

.ends cuna_sf_lane
