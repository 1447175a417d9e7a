# Signal pins in one group on the bottom edge
set_io_pin_constraint -region bottom:* -group -order -pin_names {CLK PDL BIAS_EN TRACK_FORCE READY}
