* bare numbers, read as metres by the kit's subcircuits
.SUBCKT pair d g s vss
xm1 d g s vss sg13_lv_nmos w=4 l=0.26 ng=1 m=1
.ENDS
