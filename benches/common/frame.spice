* ------------------------------------------------------------------------------
* frame.spice  Frame timing and full scale for every bench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sequencer clock and phase lengths in cycles
* ------------------------------------------------------------------------------

.param tclk           = 1u
.param startup_cycles = 16
.param reset_cycles   = 4
.param settle_cycles  = 3
.param hold_cycles    = 1
.param read_cycles    = 3

* The column's start-up, long enough for the shared bias lines to charge the
* holds of 32 lanes (doc/failures.md)
.param column_startup_cycles = 96

* The column bench's integration time. Every cycle costs the 32 lanes about
* 3 s of simulation, so its frames integrate for 8 cycles rather than 20.
.param column_tint = 8

* The bench clock's first rising edge after the release of rst_n at 8 us
.param tfirst_edge    = 8.5u

* ------------------------------------------------------------------------------
* Full scale
* ------------------------------------------------------------------------------

* Full-scale charge in electrons. It was sized for 0.6 V at the column at
* ff_85C_1v90 on an earlier CSC, and now gives 0.55 V there (doc/failures.md)
.param qfs_e          = 36000
.param qfs            = {qfs_e*1.602176634e-19}
