* one finger of a width the tables do not sweep
.SUBCKT pair d g s vss
xm1 d g s vss sg13_lv_nmos w='0.4u' l='0.13u' ng='1' m='1'
.ENDS
