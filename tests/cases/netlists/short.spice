* length just under the kit minimum
.SUBCKT pair d g s vss
xm1 d g s vss sg13_lv_pmos w='1u' l='0.129u' ng='1' m='1'
.ENDS
