# design file with trim bits but no clock buffer devices
block = "flash_comparator"
kit = "ihp-sg13g2"

[trim]
magnitude_bits = 6
pass_units = 4

[device.tail]
kind = "nmos"
w = 0.3
l = 0.8
