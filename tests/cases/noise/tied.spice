* Test case of the noise bench: two tied dummies among five devices, written by hand.
.subckt flash_comparator a b vss vdd
X1 vss vss vss vss sg13_lv_nmos w=1u l=0.13u
X2 a vss vss vss sg13_lv_nmos w=1u l=0.13u
X3 vss vss a vss sg13_lv_nmos w=1u l=0.13u
X4 vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
X5 vdd vdd vdd vss sg13_lv_pmos w=1u l=0.13u
.ends
