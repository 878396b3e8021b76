title line, dropped
.include ../spice/kw_top.spice
.include pins.inc
.control
.include calibration_values.inc
print residual1_mv
.endc
