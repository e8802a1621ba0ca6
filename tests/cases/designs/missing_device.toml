# design file without the tail device
block = "flash_comparator"
kit = "ihp-sg13g2"

[device.input_p]
kind = "nmos"
w = 1.0
l = 0.26
