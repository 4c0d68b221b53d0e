CUNA reset level start-up from a supply ramp, fast and slow
* ------------------------------------------------------------------------------
* startup.sp  Settling of vrst after a supply ramp
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice

* Supply ramp time. The sequencer's own reset is assumed released 3.5 us
* after vdd reaches 90%, as in the frame benches, and fast follows on the
* next clock edge for the Startup cycles.
.param tramp   = 1u
.param trel    = {0.9*tramp + 3.5u}
.param tfast   = {trel + tclk/2}
.param tslow   = {tfast + startup_cycles*tclk}
.param tedge   = 2n

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0     pwl(0 0 {tramp} {vdd})
* Reference current from a source with finite impedance and pad capacitance
IREF    vdd   iref  pwl(0 0 {tramp} 2u)
RIREF   vdd   iref  100meg
CIREF   iref  0     2p
CDET    det   0     0.5p
XDLEAK  0     det   sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* The sequencer holds every control low in its reset, then enters Startup
* with rst, shr and shs high. They stay high here, which is the reset phase
* that vrst serves.
VRST    rst_s   0  pwl(0 0 {tfast} 0 {tfast + tedge} {vdd})
VSHR    shr_s   0  pwl(0 0 {tfast} 0 {tfast + tedge} {vdd})
VSHS    shs_s   0  pwl(0 0 {tfast} 0 {tfast + tedge} {vdd})
VSEL    sel_s   0  0
VFAST   fast_s  0  pwl(0 0 {tfast} 0 {tfast + tedge} {vdd} {tslow} {vdd} {tslow + tedge} 0)
RRST    rst_s   rst   1k
RSHR    shr_s   shr   1k
RSHS    shs_s   shs   1k
RSEL    sel_s   sel   1k
RFAST   fast_s  fast  1k

* ------------------------------------------------------------------------------
* Channel and column load
* ------------------------------------------------------------------------------

XCH     det iref fast rst shr shs sel col vdd 0  cuna_channel
CCOL    col   0  2p

.control
set num_threads=1
save vdd xch.vrst xch.xbias.x xch.xbias.vref0 xch.xbias.g xch.xbias.gmr

* ---- Ramps --------------------------------------------------------------------
* Each run lasts 60 us past the 90% point, and the final level is the mean
* of its last microsecond
compose ramps values 1u 100u

foreach k 0 1
  let tr = ramps[$k]
  alterparam tramp = $&tr
  reset
  let tend = 0.9*tr + 60u
  let tavg = tend - 1u
  set tend = "$&tend"
  set tavg = "$&tavg"
  tran 20n $tend 0 20n

  meas tran vsupply avg v(vdd) from=$tavg to=$tend
  let v90 = 0.9*vsupply
  meas tran t90    when v(vdd)=$&v90 rise=1
  meas tran vfinal avg v(xch.vrst) from=$tavg to=$tend
  meas tran xfinal avg v(xch.xbias.x) from=$tavg to=$tend
  meas tran rfinal avg v(xch.xbias.vref0) from=$tavg to=$tend
  meas tran vgmr avg v(xch.xbias.gmr) from=$tavg to=$tend
  let outside = abs(v(xch.vrst) - vfinal) gt 5m
  let tlast = vecmax(outside*time)
  let settle = (tlast - t90)*1e6
  let offset = (xfinal - rfinal)*1e3

  * A run that ends away from the working point has not settled. The
  * constant-gm reference carries its current with some 50 mV across XRBM,
  * and a reference left in its zero-current state would not be seen at
  * vrst, so its drop is checked too.
  let drop = (vsupply - vgmr)*1e3
  let bad = (abs(offset) gt 5) + (vfinal lt 0.7) + (vfinal gt 1.6) + (drop lt 20)
  if bad > 0
    let settle = 999
  end
  set settle_$k = "$&settle"
  set vfinal_$k = "$&vfinal"
  set offset_$k = "$&offset"
  set drop_$k = "$&drop"
end

* ---- Figures ------------------------------------------------------------------
setplot const
let settle_fast_us  = $settle_0
let settle_slow_us  = $settle_1
let vrst_fast_v     = $vfinal_0
let vrst_slow_v     = $vfinal_1
let x_offset_fast_mv = $offset_0
let x_offset_slow_mv = $offset_1
let reference_drop_fast_mv = $drop_0
let reference_drop_slow_mv = $drop_1
let settle_us = settle_fast_us
if settle_slow_us > settle_us
  let settle_us = settle_slow_us
end

print vrst_fast_v vrst_slow_v x_offset_fast_mv x_offset_slow_mv
print reference_drop_fast_mv reference_drop_slow_mv
print settle_fast_us settle_slow_us settle_us
.endc

.end
