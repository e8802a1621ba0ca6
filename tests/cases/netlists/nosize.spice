* device without a length
.SUBCKT pair d g s vss
xm1 d g s vss sg13_lv_nmos w='1u'
.ENDS
