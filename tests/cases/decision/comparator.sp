* behavioural flash comparator for the decision bench's tests
* Parameters: offset (V), delay_pos and delay_neg (s), charge current while
* outp or outn is high (current_pos, current_neg in A), stuck (1 holds both
* outputs low).
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

* delay the clock on matched lines
tpos clk vss clkp vss z0=50 td={delay_pos}
rpos clkp vss 50
tneg clk vss clkn vss z0=50 td={delay_neg}
rneg clkn vss 50

* decide on the input less the set offset
bp outp vss v=(1-stuck)*((v(vip)-v(vin)-v(vrp)+v(vrn)-offset) > 0 ? v(clkp) : 0)
bn outn vss v=(1-stuck)*((v(vip)-v(vin)-v(vrp)+v(vrn)-offset) > 0 ? 0 : v(clkn))

* draw supply charge while an output is high
bq vdd vss i=current_pos*v(outp)/v(vdd)+current_neg*v(outn)/v(vdd)
.ends
