CUNA frames at tint = 4 read in the first and last slot of a 32-cycle Read
* ------------------------------------------------------------------------------
* late_read.sp  Ratio error of a lane read late in the column's Read
* ------------------------------------------------------------------------------

.include ../cells/cuna_channel.spice
.include common/frame.spice
.include common/sequencer32.spice

* The column build of the sequencer holds Read for 32 cycles, one slot a
* channel. Its longer start-up only delays the first frame.
.param tint           = 4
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

* Two dark frames (the first is warm-up), then a quarter, half and full
* scale, each from one cycle into its Reset. The photocurrent stays on
* through Hold and Read, as a detector's does.
IPH     det   0  pwl(0 0
+                   {tstep + 2*tframe} 0      {tstep + 2*tframe + 10n} {ifs/4}
+                   {tstep + 3*tframe} {ifs/4} {tstep + 3*tframe + 10n} {ifs/2}
+                   {tstep + 4*tframe} {ifs/2} {tstep + 4*tframe + 10n} {ifs})
CDET    det   0  0.5p
XDLEAK  0     det  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=100  perim=40

* ------------------------------------------------------------------------------
* Channel and column load
* ------------------------------------------------------------------------------

* The clock period as a node voltage, for the control block
VTCLK   clock_period  0  {tclk}

XCH     det iref seq_fast seq_rst seq_shr seq_shs seq_sel col vdd 0  cuna_channel
CCOL    col   0  2p

.tran 20n {t0 + 5*tframe + 2u}

.control
set num_threads=1
save col seq_sel clock_period
run

* ---- Levels -------------------------------------------------------------------
* The column level 100 ns before the end of the first and of the last slot
* of frames 2 to 5
let period = v(clock_period)[0]
foreach frame 2 3 4 5
  meas tran tsel$frame when v(seq_sel)=0.85 rise=$frame
  meas tran tend$frame when v(seq_sel)=0.85 fall=$frame
end
let first2 = tsel2 + period - 100n
let first3 = tsel3 + period - 100n
let first4 = tsel4 + period - 100n
let first5 = tsel5 + period - 100n
let last2  = tend2 - 100n
let last3  = tend3 - 100n
let last4  = tend4 - 100n
let last5  = tend5 - 100n
meas tran dark_first    find v(col) at=$&first2
meas tran quarter_first find v(col) at=$&first3
meas tran half_first    find v(col) at=$&first4
meas tran full_first    find v(col) at=$&first5
meas tran dark_last     find v(col) at=$&last2
meas tran quarter_last  find v(col) at=$&last3
meas tran half_last     find v(col) at=$&last4
meas tran full_last     find v(col) at=$&last5

* ---- Figures ------------------------------------------------------------------
* Signals are the dark level less the read, in the same slot. The ratio
* errors compare 2I with I for I at a quarter and at half of full scale.
let read_cycles_run = (tend5 - tsel5) / period
let quarter_step_last = dark_last - quarter_last
let half_step_last    = dark_last - half_last
let full_step_last    = dark_last - full_last
let quarter_step_first = dark_first - quarter_first
let half_step_first    = dark_first - half_first
let full_step_first    = dark_first - full_first
let quarter_ratio_error_pct = abs(half_step_last / quarter_step_last - 2) / 2 * 100
let half_ratio_error_pct    = abs(full_step_last / half_step_last - 2) / 2 * 100
let quarter_first_error_pct = abs(half_step_first / quarter_step_first - 2) / 2 * 100
let half_first_error_pct    = abs(full_step_first / half_step_first - 2) / 2 * 100
let ratio_error_pct = max(quarter_ratio_error_pct, half_ratio_error_pct)
let first_ratio_error_pct = max(quarter_first_error_pct, half_first_error_pct)
let full_scale_change_pct = (full_step_last - full_step_first) / full_step_first * 100
print read_cycles_run full_step_first full_step_last full_scale_change_pct
print quarter_ratio_error_pct half_ratio_error_pct ratio_error_pct
print quarter_first_error_pct half_first_error_pct first_ratio_error_pct
.endc
.end
