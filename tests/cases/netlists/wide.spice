* width just over the upper bound
.SUBCKT pair d g s vss
xm1 d g s vss sg13_lv_nmos w='100.1u' l='0.13u' ng='1' m='1'
.ENDS
