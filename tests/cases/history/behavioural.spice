* Behavioural comparator for the history bench's tests: its threshold moves by
* half of HISTORY (V) up after a one and down after a zero
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
* wake the outputs once a delayed clock passes 0.9 vdd
rdelay clk gd 1k
cdelay gd vss 565f
bgate g vss v = 0.5 + 0.5 * tanh((v(gd, vss) - 0.9 * v(vdd, vss)) / 10m)

* the last decision: m follows the outputs while they are awake and holds while
* they sleep; h follows m while the outputs sleep, and holds the previous decision
* while they are awake, so that a decision never moves its own threshold
cm m vss 1p
bm vss m i = v(g, vss) * 1m * ((v(outp, vss) - v(outn, vss)) / v(vdd, vss) - v(m, vss))
ch h vss 1p
bh vss h i = (1 - v(g, vss)) * 1m * (v(m, vss) - v(h, vss))

* decide on the inputs less the moved threshold; OFFSET (V) is the zero-code threshold
bsum x vss v = v(vip) - v(vin) - v(vrp) + v(vrn) - OFFSET - 0.5 * HISTORY * v(h, vss)
boutp outp vss v = SWING * v(vdd, vss) * v(g, vss) * (0.5 + 0.5 * tanh(v(x, vss) / 100n))
boutn outn vss v = SWING * v(vdd, vss) * v(g, vss) * (0.5 - 0.5 * tanh(v(x, vss) / 100n))
.ends
