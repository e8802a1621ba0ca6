* flash_comparator reduced to one input device and its precharge, for the capacitance check
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
xip s1 vip cs vss sg13_lv_nmos w=1u l=0.26u ng=1 m=1
xpre s1 clk vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
xtail cs clk vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
.ends flash_comparator
