* ------------------------------------------------------------------------------
* frame_timing_garbled.spice  Frame timing with a garbled read_cycles
* ------------------------------------------------------------------------------

.param tclk           = 2u
.param startup_cycles = 10
.param reset_cycles   = 5
.param settle_cycles  = 2
.param hold_cycles    = 3
.param read_cycles    = 7x
.param tfirst_edge    = 9500n

.param qfs_e          = 1.2e4
.param qfs            = {qfs_e*1.602176634e-19}
