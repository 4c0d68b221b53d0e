CUNA bias generator alone: replica error after settling, channel loads
* ------------------------------------------------------------------------------
* bias_block.sp  Replica error of cuna_bias, block alone
* ------------------------------------------------------------------------------

* ---- Supply and reference -----------------------------------------------------
VDD     vdd   0     pwl(0 0 1u {vdd})
IREF    vdd   iref  pwl(0 0 1u 2u)
RIREF   vdd   iref  100meg
CIREF   iref  0     2p

* fast stays low, so the loop settles through its filters and slew aid only
VFAST   fast_s  0  0
RFAST   fast_s  fast  1k

* ---- Block --------------------------------------------------------------------
* vrst joined to vrst_out as the channel joins them
XDUT    iref fast vrst vrst vbn vcasp vcm vclp vbota vbcas vbsf vdd 0  cuna_bias

* ---- Channel loads --------------------------------------------------------------
* Reset phase: the detector and the CSC input gate hang on vrst through the
* reset switch, and the vcasp and vcm holds are sampling
CRST    vrst   0  1p
CBN     vbn    0  20f
CCASP   vcasp  0  3p
CCM     vcm    0  3p
CCLP    vclp   0  150f
COTA    vbota  0  100f
CBCAS   vbcas  0  100f
CBSF    vbsf   0  50f

.control
set num_threads=1
save vdd vrst xdut.x xdut.vref0 vcm xdut.vtop
tran 50n 300u
set tavg = 280u
set tend = 300u

* ---- Levels after settling ------------------------------------------------------
meas tran vrst_v    avg v(vrst)        from=$tavg to=$tend
meas tran x_v       avg v(xdut.x)      from=$tavg to=$tend
meas tran vref0_v   avg v(xdut.vref0)  from=$tavg to=$tend
meas tran vtop_v    avg v(xdut.vtop)   from=$tavg to=$tend
meas tran vcm_v     avg v(vcm)         from=$tavg to=$tend
meas tran supply_v  avg v(vdd)         from=$tavg to=$tend

* Error 100 us earlier shows whether the loop had settled
meas tran x_early   avg v(xdut.x)      from=180u to=200u
meas tran r_early   avg v(xdut.vref0)  from=180u to=200u

* ---- Figures ------------------------------------------------------------------
let replica_error_mv = abs(x_v - vref0_v)*1e3
let early_error_mv   = abs(x_early - r_early)*1e3
let vref0_ratio      = vref0_v/supply_v
let vtop_ratio       = vtop_v/supply_v
let vcm_ratio        = vcm_v/supply_v
print vrst_v x_v vref0_v vtop_v vcm_v
print vref0_ratio vtop_ratio vcm_ratio
print early_error_mv replica_error_mv
.endc

.end
