* a finger count that is not a whole number
.SUBCKT pair d g s vss
xm1 d g s vss sg13_lv_nmos w='1u' l='0.13u' ng='two' m='1'
.ENDS
