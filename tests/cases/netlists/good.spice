* small netlist with sizes in range, fingers at swept widths
.SUBCKT pair
+ d1 d2 g1 g2 s vss
xm1
+ d1 g1 s vss
+ sg13_lv_nmos
+ w='0.15u' l='0.13u' ng='1' m='1'
xm2 d2 g2 s vss sg13_lv_nmos w=100u l=100u ng=20 m=1
xp d2 g2 s vss sg13_lv_pmos w=4e-06 l=2.6e-07 ng=2
xq d1 g1 s vss sg13_lv_pmos w=2e-06 l=2.6e-07
.ENDS
