CUNA held CDS output through a 32-cycle Read at full-scale photocurrent
* ------------------------------------------------------------------------------
* read_droop.sp  Held output drift while the CSC integrates
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice
.include common/sequencer32.spice

* The column build of the sequencer holds Read for 32 cycles, one slot a
* channel. Its longer start-up only delays the first frame.
.param read_cycles    = 32
.param startup_cycles = {column_startup_cycles}

.param ifs    = {qfs/(tint*tclk)}
.param tframe = {(reset_cycles + settle_cycles + tint + hold_cycles + read_cycles)*tclk}
.param t0     = {tfirst_edge + startup_cycles*tclk}
.param tstep  = {t0 + tclk}

* ------------------------------------------------------------------------------
* Supply, reference and detector
* ------------------------------------------------------------------------------

VDD     vdd   0  pwl(0 0 5u {vdd})
IREF    vdd   iref  pwl(0 0 5u 2u)

* Two dark frames (the first is warm-up), then full scale from one cycle into
* the third Reset. The photocurrent stays on through Hold and Read, as a
* bright pixel's does, so the CSC output keeps rising while the CDS output
* holds.
IPH     det   0  pwl(0 0 {tstep + 2*tframe} 0 {tstep + 2*tframe + 10n} {ifs})
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

* ------------------------------------------------------------------------------
* Channel and column load
* ------------------------------------------------------------------------------

* The clock period as a node voltage, for the control block
VTCLK   clock_period  0  {tclk}

XCH     det iref seq_fast seq_rst seq_shr seq_shs seq_sel col vdd 0  cuna_channel
CCOL    col   0  2p

.tran 20n {t0 + 3*tframe + 2u}

.control
set num_threads=1
save col seq_sel clock_period xch.xlane.csc xch.xlane.cds
run

* ---- Levels -------------------------------------------------------------------
* The CDS output 100 ns before Read and before its end, and the column level
* 100 ns before the end of the first and of the last slot
meas tran tsel2  when v(seq_sel)=0.85 rise=2
meas tran tend2  when v(seq_sel)=0.85 fall=2
meas tran tsel3  when v(seq_sel)=0.85 rise=3
meas tran tend3  when v(seq_sel)=0.85 fall=3
let period = v(clock_period)[0]
let start2 = tsel2 - 100n
let start3 = tsel3 - 100n
let last2  = tend2 - 100n
let last3  = tend3 - 100n
let first2 = tsel2 + period - 100n
let first3 = tsel3 + period - 100n
meas tran cds_dark       find v(xch.xlane.cds) at=$&start2
meas tran cds_dark_end   find v(xch.xlane.cds) at=$&last2
meas tran cds_full       find v(xch.xlane.cds) at=$&start3
meas tran cds_full_end   find v(xch.xlane.cds) at=$&last3
meas tran col_dark_first find v(col) at=$&first2
meas tran col_full_first find v(col) at=$&first3
meas tran col_full_last  find v(col) at=$&last3
meas tran csc_start      find v(xch.xlane.csc) at=$&start3
meas tran csc_end        find v(xch.xlane.csc) at=$&last3

* ---- Figures ------------------------------------------------------------------
* Full scale is the CDS output step of the full-scale frame at the start of
* Read, and the column step in its first slot
let read_cycles_run = (tend3 - tsel3) / period
let full_scale_v = cds_dark - cds_full
let droop_mv = (cds_full_end - cds_full) * 1000
let droop_pct = abs(cds_full_end - cds_full) / full_scale_v * 100
let dark_droop_pct = abs(cds_dark_end - cds_dark) / full_scale_v * 100
let column_full_scale_v = col_dark_first - col_full_first
let column_droop_pct = abs(col_full_last - col_full_first) / column_full_scale_v * 100
let csc_move_v = csc_end - csc_start
print read_cycles_run full_scale_v droop_mv dark_droop_pct column_full_scale_v column_droop_pct csc_move_v
echo "droop_pct = $&droop_pct"
.endc
.end
