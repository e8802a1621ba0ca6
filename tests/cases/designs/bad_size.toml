# design file with a width given as text
block = "flash_comparator"
kit = "ihp-sg13g2"

[device.tail]
kind = "nmos"
w = "0.3u"
l = 0.8
