* Behavioural comparator for the code-wait study's tests: after the trim code
* changes, its threshold moves from OFFSET (V) towards OFFSET - STEP x code (V)
* with the time constant TAU (s)
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
* wake the outputs once a delayed clock passes 0.9 vdd
rdelay clk gd 1k
cdelay gd vss 565f
bgate g vss v = 0.5 + 0.5 * tanh((v(gd, vss) - 0.9 * v(vdd, vss)) / 10m)

* the signed code on the pins, and w, which follows it with the time constant TAU
bcode c vss v = (2 * v(trim_sign, vss) / v(vdd, vss) - 1) * (32 * v(trim5, vss) + 16 * v(trim4, vss)
+ + 8 * v(trim3, vss) + 4 * v(trim2, vss) + 2 * v(trim1, vss) + v(trim0, vss)) / v(vdd, vss)
cw w vss 1p
bw vss w i = 1p / TAU * (v(c, vss) - v(w, vss))

* decide on the inputs less the moved threshold
bsum x vss v = v(vip) - v(vin) - v(vrp) + v(vrn) - OFFSET + STEP * v(w, vss)
boutp outp vss v = v(vdd, vss) * v(g, vss) * (0.5 + 0.5 * tanh(v(x, vss) / 100n))
boutn outn vss v = v(vdd, vss) * v(g, vss) * (0.5 - 0.5 * tanh(v(x, vss) / 100n))
.ends
