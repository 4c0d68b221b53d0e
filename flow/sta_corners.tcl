# ------------------------------------------------------------------------------
# sta_corners.tcl  Routed cuna_seq at one corner: worst setup and hold slack
# ------------------------------------------------------------------------------

foreach name {STA_CORNER STA_RESULTS SEQ_SDC_FILE PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta_corners.tcl: $name is not set" }
}
set corner  $::env(STA_CORNER)
set libdir  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rcxdir  $::env(PDK_ROOT)/sky130A/libs.tech/openlane
switch -- $corner {
    slow    { set lib sky130_fd_sc_hd__ss_100C_1v60.lib; set rc max }
    fast    { set lib sky130_fd_sc_hd__ff_n40C_1v95.lib; set rc min }
    default { error "sta_corners.tcl: STA_CORNER is slow or fast, not $corner" }
}

read_liberty $libdir/$lib
read_db $::env(STA_RESULTS)/6_final.odb

# Derates, drivers and loads before the parasitics (a load set after them is
# timed wrongly), then the SDC again so that the budgets count from the mean
# arrival with parasitics and derates in place
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcxdir/rules.openrcx.sky130A.$rc.calibre

source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]

# Every endpoint constrained, every register clocked, every port budgeted
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
    -no_input_delay -loops -generated_clocks
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
    puts $problems
    error "sta_corners.tcl: check_setup is not clean at the $corner corner"
}
puts "check_setup: clean"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach {what value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "sta_corners.tcl: no constrained $what path ($value)"
    }
}
puts "corner = $corner"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
