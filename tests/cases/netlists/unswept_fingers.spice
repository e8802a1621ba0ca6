* two fingers of a width the tables do not sweep
.SUBCKT pair d g s vss
xm1 d g s vss sg13_lv_nmos w='1.5u' l='0.13u' ng='2' m='1'
.ENDS
