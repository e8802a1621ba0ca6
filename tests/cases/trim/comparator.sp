* behavioural flash comparator for the trim bench's tests
* Parameters: offset (V), step_up and step_down (V per code for positive and
* negative codes), swap (1 reverses the sign bit), short (codes missing from
* the weight of trim5, so the transfer steps back at 31 to 32), stuck (1 holds
* both outputs low).
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

* read the signed code from the pins
bm magnitude vss v=32*(v(trim5) > v(vdd)/2) + 16*(v(trim4) > v(vdd)/2) + 8*(v(trim3) > v(vdd)/2)
+ + 4*(v(trim2) > v(vdd)/2) + 2*(v(trim1) > v(vdd)/2) + (v(trim0) > v(vdd)/2)
+ - short*(v(trim5) > v(vdd)/2)
bs sign vss v=(1 - 2*swap)*((v(trim_sign) > v(vdd)/2) ? 1 : -1)

* place the threshold at offset - code x step
bt threshold vss v=offset - v(sign)*v(magnitude)*(v(sign) > 0 ? step_up : step_down)

* decide while the clock is high
bp outp vss v=(1-stuck)*((v(vip)-v(vin)-v(vrp)+v(vrn)-v(threshold)) > 0 ? v(clk) : 0)
bn outn vss v=(1-stuck)*((v(vip)-v(vin)-v(vrp)+v(vrn)-v(threshold)) > 0 ? 0 : v(clk))
.ends
