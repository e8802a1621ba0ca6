* Behavioural comparator for the hot bench's tests: while the clock is high, the
* output on the side of vip - vin - (vrp - vrn) rises to LEVEL x vdd and the other
* stays at 0 V; both are at 0 V while the clock is low
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
* wake the outputs once a delayed clock passes 0.9 vdd
rdelay clk gd 1k
cdelay gd vss 565f
bgate g vss v = 0.5 + 0.5 * tanh((v(gd, vss) - 0.9 * v(vdd, vss)) / 10m)
bsum x vss v = v(vip) - v(vin) - v(vrp) + v(vrn)
boutp outp vss v = LEVEL * v(vdd, vss) * v(g, vss) * (0.5 + 0.5 * tanh(v(x, vss) / 100n))
boutn outn vss v = LEVEL * v(vdd, vss) * v(g, vss) * (0.5 - 0.5 * tanh(v(x, vss) / 100n))
.ends
