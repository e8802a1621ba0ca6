* width just under the kit minimum
.SUBCKT pair d g s vss
xm1 d g s vss sg13_lv_nmos w='0.149u' l='0.13u' ng='1' m='1'
.ENDS
