* width that is not a number
.SUBCKT pair d g s vss
xm1 d g s vss sg13_lv_nmos w='4*µ' l='0.26u'
.ENDS
