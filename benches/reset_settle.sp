CUNA reset switch settling and lag on the integration node
* ------------------------------------------------------------------------------
* reset_settle.sp  Reset of the integration node to vrst
* ------------------------------------------------------------------------------

.include common/frame.spice

* Level of the node before reset, set per run
.param vstart = 1.1
.param trst   = {reset_cycles*tclk}

* ---- Supplies -----------------------------------------------------------------
Vdd    vdd      0  {vdd}

* vrst from the native follower of the bias generator, and its line
Vrst   vrst_src 0  1.1
Rrst   vrst_src vrst  10k
Crst   vrst     0  20f

* ---- Reset drive --------------------------------------------------------------
* rst through 1 kohm with 2 ns edges into the kit inverter that drives rst_n,
* for the sequencer's reset phase from 100 ns
Vrstin rst_src  0  pwl(0 0 100n 0 102n {vdd} {100n + trst} {vdd} {102n + trst} 0)
Rrstin rst_src  rst  1k
XIRST  rst 0 0 vdd vdd rst_n  sky130_fd_sc_hd__inv_1
XIRSTB rst_n 0 0 vdd vdd rst_b  sky130_fd_sc_hd__inv_1

* ---- Detector and CSC input ---------------------------------------------------
* Full-scale photocurrent. The CSC input adds about 0.26 pF to the 0.5 pF
* detector, as the node capacitance of the noise bench ramp shows.
Cdet   det  0  0.5p
XDLEAK 0    det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40
Iph    det  0  0.5n
Ccsc   det  0  0.26p

XDUT   det vrst rst_n rst_b vdd 0  cuna_reset

.ic v(det)={vstart}
.tran 1n {100n + trst}
VTEND  tend 0  {100n + trst}
RTEND  tend 0  1meg

.control
set num_threads=1
save det vrst rst_n vdd

* The residue is tens of uV, under what reltol=1e-4 resolves on a 1 V node
option reltol=1e-7 vntol=1e-10

* ---- Runs ---------------------------------------------------------------------
* vrst at its level of each corner (ss, tt, ff). The node starts at vrst, at
* full scale 15 mV below it, and at 0 V after a saturated frame.
compose levels values 0.821 1.122 1.402
foreach k 0 1 2
  let level = levels[$k]
  compose starts values $&level $&level 0
  let starts[1] = level - 15m
  foreach j 0 1 2
    let start = starts[$j]
    alterparam vstart = $&start
    reset
    alter @vrst[dc] = $&level
    run
    let tend = v(tend)[0]
    meas tran vend find v(det) at=$&tend
    set run_$k$j = $curplot
    setplot const
  end
end

* ---- Figures ------------------------------------------------------------------
* Lag is the part of a full-scale node step left after the reset phase.
* The shortfall after a saturated frame is printed but not judged. Levels are
* read from each run's plot, because a copy through a string keeps only
* 10 uV.
setplot const
let lag_low_pct   = abs({$run_00}.vend - {$run_01}.vend)/15m*100
let lag_mid_pct   = abs({$run_10}.vend - {$run_11}.vend)/15m*100
let lag_high_pct  = abs({$run_20}.vend - {$run_21}.vend)/15m*100
let lag_pct       = max(lag_low_pct, max(lag_mid_pct, lag_high_pct))
let short_low_mv  = ({$run_00}.vend - {$run_02}.vend)*1e3
let short_mid_mv  = ({$run_10}.vend - {$run_12}.vend)*1e3
let short_high_mv = ({$run_20}.vend - {$run_22}.vend)*1e3
print lag_low_pct lag_mid_pct lag_high_pct lag_pct
print short_low_mv short_mid_mv short_high_mv
.endc

.end
