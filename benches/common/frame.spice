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

* The bench clock's first rising edge after the release of rst_n at 8 us
.param tfirst_edge    = 8.5u

* ------------------------------------------------------------------------------
* Full scale
* ------------------------------------------------------------------------------

* The charge that gives 0.6 V at the column at the lowest conversion gain
* of the three corners (ff_85C_1v90), in electrons
.param qfs_e          = 36000
.param qfs            = {qfs_e*1.602176634e-19}
