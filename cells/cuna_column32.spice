* ------------------------------------------------------------------------------
* cuna_column32.spice  Column of 32 channels on one bias and one output
* ------------------------------------------------------------------------------

.include cuna_bias.spice
.include cuna_ota.spice
.include cuna_lane.spice

.subckt cuna_column32
+ det0 det1 det2 det3 det4 det5 det6 det7
+ det8 det9 det10 det11 det12 det13 det14 det15
+ det16 det17 det18 det19 det20 det21 det22 det23
+ det24 det25 det26 det27 det28 det29 det30 det31
+ iref fast rst shr shs sel addr0 addr1 addr2 addr3 addr4 out vdd vss

* ------------------------------------------------------------------------------
* Shared bias
* ------------------------------------------------------------------------------

XIFST1  fast    vss vss vdd vdd fast_n  sky130_fd_sc_hd__inv_1
XIFST2  fast_n  vss vss vdd vdd fast_b  sky130_fd_sc_hd__inv_1

XBIAS   iref fast_b vrst vrst vbn vcasp_ref vcm_ref vclp vbota vbcas vbsf vdd vss  cuna_bias

* Hold line followers. Every lane samples vcasp and vcm onto 3 pF holds
* during rst, 96 pF a line. Behind the bias generator's filters alone the
* holds gained only about 30 mV a frame and stayed 0.4 V short of vcasp
* after four frames, which is why each line has its own follower.
XFCASP  vcasp_ref vcasp vcasp vbota vbcas vdd vss  cuna_ota
XFCM    vcm_ref   vcm   vcm   vbota vbcas vdd vss  cuna_ota

* ------------------------------------------------------------------------------
* Phase line drivers
* ------------------------------------------------------------------------------

XDRST   rst     vss vss vdd vdd rst_line  sky130_fd_sc_hd__buf_2
XDSHR   shr     vss vss vdd vdd shr_line  sky130_fd_sc_hd__buf_2
XDSHS   shs     vss vss vdd vdd shs_line  sky130_fd_sc_hd__buf_2
XDSEL   sel     vss vss vdd vdd sel_line  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Select decoder
* ------------------------------------------------------------------------------

* Address complement and true levels
XA0N    addr0   vss vss vdd vdd addr0_n  sky130_fd_sc_hd__inv_1
XA0T    addr0_n vss vss vdd vdd addr0_b  sky130_fd_sc_hd__inv_1
XA1N    addr1   vss vss vdd vdd addr1_n  sky130_fd_sc_hd__inv_1
XA1T    addr1_n vss vss vdd vdd addr1_b  sky130_fd_sc_hd__inv_1
XA2N    addr2   vss vss vdd vdd addr2_n  sky130_fd_sc_hd__inv_1
XA2T    addr2_n vss vss vdd vdd addr2_b  sky130_fd_sc_hd__inv_1
XA3N    addr3   vss vss vdd vdd addr3_n  sky130_fd_sc_hd__inv_1
XA3T    addr3_n vss vss vdd vdd addr3_b  sky130_fd_sc_hd__inv_1
XA4N    addr4   vss vss vdd vdd addr4_n  sky130_fd_sc_hd__inv_1
XA4T    addr4_n vss vss vdd vdd addr4_b  sky130_fd_sc_hd__inv_1

* Low predecode, gated by sel
XLO0    sel_line addr1_n addr0_n  vss vss vdd vdd low_n0   sky130_fd_sc_hd__nand3_1
XLO1    sel_line addr1_n addr0_b  vss vss vdd vdd low_n1   sky130_fd_sc_hd__nand3_1
XLO2    sel_line addr1_b addr0_n  vss vss vdd vdd low_n2   sky130_fd_sc_hd__nand3_1
XLO3    sel_line addr1_b addr0_b  vss vss vdd vdd low_n3   sky130_fd_sc_hd__nand3_1

* High predecode
XHI0    addr4_n addr3_n addr2_n  vss vss vdd vdd high_n0  sky130_fd_sc_hd__nand3_1
XHI1    addr4_n addr3_n addr2_b  vss vss vdd vdd high_n1  sky130_fd_sc_hd__nand3_1
XHI2    addr4_n addr3_b addr2_n  vss vss vdd vdd high_n2  sky130_fd_sc_hd__nand3_1
XHI3    addr4_n addr3_b addr2_b  vss vss vdd vdd high_n3  sky130_fd_sc_hd__nand3_1
XHI4    addr4_b addr3_n addr2_n  vss vss vdd vdd high_n4  sky130_fd_sc_hd__nand3_1
XHI5    addr4_b addr3_n addr2_b  vss vss vdd vdd high_n5  sky130_fd_sc_hd__nand3_1
XHI6    addr4_b addr3_b addr2_n  vss vss vdd vdd high_n6  sky130_fd_sc_hd__nand3_1
XHI7    addr4_b addr3_b addr2_b  vss vss vdd vdd high_n7  sky130_fd_sc_hd__nand3_1

* Lane selects
XSEL0   low_n0 high_n0  vss vss vdd vdd sel0    sky130_fd_sc_hd__nor2_1
XSEL1   low_n1 high_n0  vss vss vdd vdd sel1    sky130_fd_sc_hd__nor2_1
XSEL2   low_n2 high_n0  vss vss vdd vdd sel2    sky130_fd_sc_hd__nor2_1
XSEL3   low_n3 high_n0  vss vss vdd vdd sel3    sky130_fd_sc_hd__nor2_1
XSEL4   low_n0 high_n1  vss vss vdd vdd sel4    sky130_fd_sc_hd__nor2_1
XSEL5   low_n1 high_n1  vss vss vdd vdd sel5    sky130_fd_sc_hd__nor2_1
XSEL6   low_n2 high_n1  vss vss vdd vdd sel6    sky130_fd_sc_hd__nor2_1
XSEL7   low_n3 high_n1  vss vss vdd vdd sel7    sky130_fd_sc_hd__nor2_1
XSEL8   low_n0 high_n2  vss vss vdd vdd sel8    sky130_fd_sc_hd__nor2_1
XSEL9   low_n1 high_n2  vss vss vdd vdd sel9    sky130_fd_sc_hd__nor2_1
XSEL10  low_n2 high_n2  vss vss vdd vdd sel10   sky130_fd_sc_hd__nor2_1
XSEL11  low_n3 high_n2  vss vss vdd vdd sel11   sky130_fd_sc_hd__nor2_1
XSEL12  low_n0 high_n3  vss vss vdd vdd sel12   sky130_fd_sc_hd__nor2_1
XSEL13  low_n1 high_n3  vss vss vdd vdd sel13   sky130_fd_sc_hd__nor2_1
XSEL14  low_n2 high_n3  vss vss vdd vdd sel14   sky130_fd_sc_hd__nor2_1
XSEL15  low_n3 high_n3  vss vss vdd vdd sel15   sky130_fd_sc_hd__nor2_1
XSEL16  low_n0 high_n4  vss vss vdd vdd sel16   sky130_fd_sc_hd__nor2_1
XSEL17  low_n1 high_n4  vss vss vdd vdd sel17   sky130_fd_sc_hd__nor2_1
XSEL18  low_n2 high_n4  vss vss vdd vdd sel18   sky130_fd_sc_hd__nor2_1
XSEL19  low_n3 high_n4  vss vss vdd vdd sel19   sky130_fd_sc_hd__nor2_1
XSEL20  low_n0 high_n5  vss vss vdd vdd sel20   sky130_fd_sc_hd__nor2_1
XSEL21  low_n1 high_n5  vss vss vdd vdd sel21   sky130_fd_sc_hd__nor2_1
XSEL22  low_n2 high_n5  vss vss vdd vdd sel22   sky130_fd_sc_hd__nor2_1
XSEL23  low_n3 high_n5  vss vss vdd vdd sel23   sky130_fd_sc_hd__nor2_1
XSEL24  low_n0 high_n6  vss vss vdd vdd sel24   sky130_fd_sc_hd__nor2_1
XSEL25  low_n1 high_n6  vss vss vdd vdd sel25   sky130_fd_sc_hd__nor2_1
XSEL26  low_n2 high_n6  vss vss vdd vdd sel26   sky130_fd_sc_hd__nor2_1
XSEL27  low_n3 high_n6  vss vss vdd vdd sel27   sky130_fd_sc_hd__nor2_1
XSEL28  low_n0 high_n7  vss vss vdd vdd sel28   sky130_fd_sc_hd__nor2_1
XSEL29  low_n1 high_n7  vss vss vdd vdd sel29   sky130_fd_sc_hd__nor2_1
XSEL30  low_n2 high_n7  vss vss vdd vdd sel30   sky130_fd_sc_hd__nor2_1
XSEL31  low_n3 high_n7  vss vss vdd vdd sel31   sky130_fd_sc_hd__nor2_1

* ------------------------------------------------------------------------------
* Lanes
* ------------------------------------------------------------------------------

XLANE0   det0   rst_line shr_line shs_line sel0   out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE1   det1   rst_line shr_line shs_line sel1   out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE2   det2   rst_line shr_line shs_line sel2   out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE3   det3   rst_line shr_line shs_line sel3   out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE4   det4   rst_line shr_line shs_line sel4   out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE5   det5   rst_line shr_line shs_line sel5   out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE6   det6   rst_line shr_line shs_line sel6   out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE7   det7   rst_line shr_line shs_line sel7   out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE8   det8   rst_line shr_line shs_line sel8   out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE9   det9   rst_line shr_line shs_line sel9   out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE10  det10  rst_line shr_line shs_line sel10  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE11  det11  rst_line shr_line shs_line sel11  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE12  det12  rst_line shr_line shs_line sel12  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE13  det13  rst_line shr_line shs_line sel13  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE14  det14  rst_line shr_line shs_line sel14  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE15  det15  rst_line shr_line shs_line sel15  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE16  det16  rst_line shr_line shs_line sel16  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE17  det17  rst_line shr_line shs_line sel17  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE18  det18  rst_line shr_line shs_line sel18  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE19  det19  rst_line shr_line shs_line sel19  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE20  det20  rst_line shr_line shs_line sel20  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE21  det21  rst_line shr_line shs_line sel21  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE22  det22  rst_line shr_line shs_line sel22  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE23  det23  rst_line shr_line shs_line sel23  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE24  det24  rst_line shr_line shs_line sel24  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE25  det25  rst_line shr_line shs_line sel25  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE26  det26  rst_line shr_line shs_line sel26  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE27  det27  rst_line shr_line shs_line sel27  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE28  det28  rst_line shr_line shs_line sel28  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE29  det29  rst_line shr_line shs_line sel29  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE30  det30  rst_line shr_line shs_line sel30  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane
XLANE31  det31  rst_line shr_line shs_line sel31  out vrst vcasp vcm vclp vbota vbcas vbsf vdd vss  cuna_lane

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------

* Lines along the whole column: 32 channels at a 30 um pitch make about
* 0.96 mm, taken at 0.15 fF/um to the substrate and the neighbouring lines.
CW_VRST      vrst      vss  150f
CW_VCASP     vcasp     vss  150f
CW_VCM       vcm       vss  150f
CW_VCLP      vclp      vss  150f
CW_VBOTA     vbota     vss  150f
CW_VBCAS     vbcas     vss  150f
CW_VBSF      vbsf      vss  150f
CW_OUT       out       vss  150f
CW_RST_LINE  rst_line  vss  150f
CW_SHR_LINE  shr_line  vss  150f
CW_SHS_LINE  shs_line  vss  150f
CW_LOW0      low_n0    vss  150f
CW_LOW1      low_n1    vss  150f
CW_LOW2      low_n2    vss  150f
CW_LOW3      low_n3    vss  150f
CW_HIGH0     high_n0   vss  150f
CW_HIGH1     high_n1   vss  150f
CW_HIGH2     high_n2   vss  150f
CW_HIGH3     high_n3   vss  150f
CW_HIGH4     high_n4   vss  150f
CW_HIGH5     high_n5   vss  150f
CW_HIGH6     high_n6   vss  150f
CW_HIGH7     high_n7   vss  150f

* Nodes local to the bias generator
CW_VBN       vbn        vss  20f
CW_VCASP_REF vcasp_ref  vss  20f
CW_VCM_REF   vcm_ref    vss  20f

.ends cuna_column32
