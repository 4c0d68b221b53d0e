* frame.spice  Synthetic full scale
.param qfs_e          = 36000
