* flash_comparator, a hand-made extraction with known capacitors
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
X0 s1 vip cs vss sg13_lv_nmos w=1u l=0.26u
C0 s1 vss 1f
C1 s1 cs 2.5f
C2 s1 s2 0.5f
C3 s2 vss 3f
C4 cs vss 0.25f
C5 clki vdd 4f
C6 o1 vss 1.5f
C7 o2 vss 1.5f
