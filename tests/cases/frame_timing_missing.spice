* ------------------------------------------------------------------------------
* frame_timing_missing.spice  Frame timing without settle_cycles
* ------------------------------------------------------------------------------

.param tclk           = 2u
.param startup_cycles = 10
.param reset_cycles   = 5
* settle_cycles left out
.param hold_cycles    = 3
.param read_cycles    = 7
.param tfirst_edge    = 9500n

.param qfs_e          = 1.2e4
.param qfs            = {qfs_e*1.602176634e-19}
