* Behavioural comparator for the paired noise test
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
* integrate the bench's noise current across (nz, vss), and drain it while the clock is low
cz nz vss 1p
bdrain nz vss i = v(nz, vss) * 1e-2 * (1 - v(clk, vss) / v(vdd, vss))

* wake the outputs after the noise window, once a delayed clock passes 0.9 vdd
rdelay clk gd 1k
cdelay gd vss 565f
bgate g vss v = 0.5 + 0.5 * tanh((v(gd, vss) - 0.9 * v(vdd, vss)) / 10m)

* decide on the inputs plus the integrated noise
bsum x vss v = v(vip) - v(vin) - v(vrp) + v(vrn) + v(nz, vss)
boutp outp vss v = v(vdd, vss) * v(g, vss) * (0.5 + 0.5 * tanh(v(x, vss) / 100n))
boutn outn vss v = v(vdd, vss) * v(g, vss) * (0.5 - 0.5 * tanh(v(x, vss) / 100n))
.ends
