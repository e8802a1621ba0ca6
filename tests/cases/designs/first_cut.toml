# Flash comparator first cut: operating point and sizes (a test case of the predictions)
#
# These sizes are a first cut, worked by hand and by a few schematic runs
# (doc/flash_comparator.rst, section First-cut sizing). dahgm size will
# replace them with sizes it derives from the gm/ID tables.

block = "flash_comparator"
kit = "ihp-sg13g2"
sizes = "first cut"

[operating_point]
vdd = 1.2
clock_mhz = 80
common_mode = 0.6
tap_step_mv = 6.25
output_load_ff = 10

# wiring capacitance of the first layout's extraction per node (fF), for the
# predictions; the summing figure is the mean of s1 (12.9 fF) and s2 (12.5 fF)
[wiring]
summing_ff = 12.7
common_source_ff = 18.3
clock_ff = 10.7

[trim]
magnitude_bits = 6

# w and l in um. w is the width of one finger and must be a swept finger width
# (0.15, 0.3, 0.5, 1, 2 or 5 um); fingers (ng) and units (parallel copies, m)
# multiply it.
[device.clock_in_n]
kind = "nmos"
w = 0.3
l = 0.13

[device.clock_in_p]
kind = "pmos"
w = 0.5
l = 0.13

[device.clock_out_n]
kind = "nmos"
w = 0.5
l = 0.13

[device.clock_out_p]
kind = "pmos"
w = 1.0
l = 0.13

[device.tail]
kind = "nmos"
w = 0.3
l = 0.8

# input devices of vip, vin, vrp and vrn (the layout needs the same l and units for all four)
[device.input_p]
kind = "nmos"
w = 1.0
l = 0.26
units = 4

[device.input_n]
kind = "nmos"
w = 1.0
l = 0.26
units = 4

[device.reference_p]
kind = "nmos"
w = 1.0
l = 0.26
units = 4

[device.reference_n]
kind = "nmos"
w = 1.0
l = 0.26
units = 4

[device.isolation]
kind = "nmos"
w = 0.5
l = 0.13

[device.latch_n]
kind = "nmos"
w = 0.5
l = 0.13

[device.latch_p]
kind = "pmos"
w = 0.5
l = 0.13

[device.reset_out]
kind = "pmos"
w = 0.5
l = 0.13

[device.reset_source]
kind = "pmos"
w = 0.5
l = 0.13

[device.source_cap]
kind = "nmos"
w = 2.0
l = 0.6

[device.output_n]
kind = "nmos"
w = 0.5
l = 0.13

[device.output_p]
kind = "pmos"
w = 0.5
l = 0.13

[device.sign_n]
kind = "nmos"
w = 0.3
l = 0.13

[device.sign_p]
kind = "pmos"
w = 0.3
l = 0.13

[device.trim_switch]
kind = "nmos"
w = 0.15
l = 0.13

# trim current devices, bit 0 (LSB) to bit 5 (MSB)
[device.trim0]
kind = "nmos"
w = 0.15
l = 2.0

[device.trim1]
kind = "nmos"
w = 0.15
l = 1.0

[device.trim2]
kind = "nmos"
w = 0.15
l = 0.5

[device.trim3]
kind = "nmos"
w = 0.15
l = 0.26

[device.trim4]
kind = "nmos"
w = 0.15
l = 0.13

[device.trim5]
kind = "nmos"
w = 0.3
l = 0.13
