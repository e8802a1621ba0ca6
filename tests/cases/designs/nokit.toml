# design file naming a kit that does not exist
block = "flash_comparator"
kit = "nokit"

[device.tail]
kind = "nmos"
w = 0.3
l = 0.8
