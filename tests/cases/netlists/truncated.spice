* the netlister stopped before the first device
.SUBCKT pair d g s vss
xm1 d g s vss
