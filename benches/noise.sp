CUNA input-referred noise in the integrating phase
* ------------------------------------------------------------------------------
* noise.sp  Output noise, integration ramp and CDS weighting inputs
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include ../cells/cuna_sf_channel.spice
.include common/frame.spice

* Ramp photocurrent, a quarter of full scale at tint = 20
.param iramp = {qfs/4/(20*tclk)}

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0  {vdd}
IREF    vdd   iref  2u
IPH     det   0  dc 0 ac 1 pwl(0 0 1u 0 1.001u {iramp})
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
VIRAMP  iramp 0  {iramp}
RIRAMP  iramp 0  1meg
VQFS    qfs   0  {qfs_e}
RQFS    qfs   0  1meg

* A second ramp of the same current, on only in the second transient. The
* conversion is taken from the difference of the two runs, because a current
* that the DC paths below do not carry, such as a leakage that the extracted
* node takes in the transient alone, is then the same in both and cancels.
VXON    xon   0  0
RXON    xon   0  1meg
BIPH2   det   0  i = v(xon)*v(iramp)*u(time - 1u)

* Source-follower reference lane, on its own detector of the same current,
* capacitance and leakage
IREF_SF   vdd   iref_sf  2u
IPH_SF    det_sf  0  dc 0 ac 1 pwl(0 0 1u 0 1.001u {iramp})
CDET_SF   det_sf  0  0.5p
XDLEAK_SF 0     det_sf  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
BIPH2_SF  det_sf  0  i = v(xon)*v(iramp)*u(time - 1u)

* Integrating phase: reset and clamp open, input switch closed
VRST    rst_s   0  0
VSHR    shr_s   0  0
VSHS    shs_s   0  {vdd}
VSEL    sel_s   0  {vdd}
VFAST   fast_s  0  0
RRST    rst_s   rst   1k
RSHR    shr_s   shr   1k
RSHS    shs_s   shs   1k
RSEL    sel_s   sel   1k
RFAST   fast_s  fast  1k

XCH     det iref fast rst shr shs sel col vdd 0  cuna_channel
CCOL    col   0  2p

* Each lane has its own series resistors from the same levels, so that no
* device is shared between the two lanes' noise shares
RRST_SF   rst_s   rst_sf   1k
RSHR_SF   shr_s   shr_sf   1k
RSHS_SF   shs_s   shs_sf   1k
RSEL_SF   sel_s   sel_sf   1k
RFAST_SF  fast_s  fast_sf  1k

XSF     det_sf iref_sf fast_sf rst_sf shr_sf shs_sf sel_sf col_sf vdd 0  cuna_sf_channel
CCOL_SF col_sf  0  2p

* DC-only paths. The integration node, the CDS summing node and the held load
* bias have no DC path in this phase, so 1e12 H inductors tie them to the
* levels that the preceding reset leaves. Above 1 Hz their impedance exceeds
* 6e12 ohm, four decades above that of the 0.8 pF node, and an ideal inductor
* adds no noise.
LDET    det   xch.vrst  1e12
LSUM    xch.xlane.cds  xch.xlane.xcds.sum  1e12
LHOLD   xch.xlane.csc  xch.xlane.vbn_hold  1e12

* The held cascode bias is tied to the filtered line ahead of the hold line
* follower, within its 3 mV offset of the follower's output. With the
* inductor on the follower's output, the transient of the short-load fault
* stopped at 0.2 ns with a time step too small.
LHOLDC  xch.xbias.vcasp_line  xch.xlane.vcasp_hold  1e12
LHOLDM  xch.vcm  xch.xlane.vcm_hold  1e12

* The same ties for the source-follower lane, which has no load or cascode hold
LDET_SF    det_sf  xsf.vrst  1e12
LSUM_SF    xsf.xlane.cds  xsf.xlane.xcds.sum  1e12
LHOLDM_SF  xsf.vcm  xsf.xlane.vcm_hold  1e12

.control
set wr_singlescale
set wr_vecnames

* One point a summary, so the noise plot holds every device's own spectrum
noise v(xch.xlane.cds) iph dec 50 1 10meg 1
setplot noise1
wrdata noise_psd.txt onoise_spectrum
wrdata noise_devices.txt all

* The source-follower lane's own analysis, at its own CDS output
noise v(xsf.xlane.cds) iph_sf dec 50 1 10meg 1
setplot noise3
wrdata noise_psd_sf.txt onoise_spectrum
wrdata noise_devices_sf.txt all

tran 20n 22u
let v_node = v(det)
let v_csc = v(xch.xlane.csc)
let v_out = v(xch.xlane.cds)
let v_col = v(col)
wrdata noise_ramp.txt v_node v_csc v_out v_col
let v_node = v(det_sf)
let v_sf = v(xsf.xlane.sfo)
let v_out = v(xsf.xlane.cds)
let v_col = v(col_sf)
wrdata noise_ramp_sf.txt v_node v_sf v_out v_col

alter @vxon[dc] = 1
tran 20n 22u
let v_node = v(det)
let v_csc = v(xch.xlane.csc)
let v_out = v(xch.xlane.cds)
let v_col = v(col)
wrdata noise_ramp_double.txt v_node v_csc v_out v_col
let v_node = v(det_sf)
let v_sf = v(xsf.xlane.sfo)
let v_out = v(xsf.xlane.cds)
let v_col = v(col_sf)
wrdata noise_ramp_double_sf.txt v_node v_sf v_out v_col
let photocurrent = v(iramp)[0]
let full_scale = v(qfs)[0]
let photocurrent_double = 2*photocurrent

echo "photocurrent_a = $&photocurrent" > noise_params.txt
echo "photocurrent_double_a = $&photocurrent_double" >> noise_params.txt
echo "ramp_t0_s = 2e-6" >> noise_params.txt
echo "ramp_t1_s = 21e-6" >> noise_params.txt
echo "cds_t_s = 20e-6" >> noise_params.txt
echo "f1_hz = 1" >> noise_params.txt
echo "f2_hz = 10e6" >> noise_params.txt
echo "c_cds_f = 2e-12" >> noise_params.txt
echo "temp_c = $temp" >> noise_params.txt
echo "full_scale_e = $&full_scale" >> noise_params.txt
.endc
.end
