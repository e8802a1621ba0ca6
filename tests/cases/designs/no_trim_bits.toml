# design file without a trim bit count
block = "flash_comparator"
kit = "ihp-sg13g2"

[trim]
magnitude_bits = "six"

[device.tail]
kind = "nmos"
w = 0.3
l = 0.8
