* serialiser inputs
.csparam lane_stop=8.200000e-08
