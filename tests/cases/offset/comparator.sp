* behavioural flash comparator with a set offset and a set trim step
* Parameters: offset (V), step (V per code), sense (1, or -1 for a swapped
* sign bit), stuck (1 holds both outputs low).
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

* read the signed trim code from the digital inputs
bm magnitude vss v=(v(trim0)>v(vdd)/2)+2*(v(trim1)>v(vdd)/2)+4*(v(trim2)>v(vdd)/2)+8*(v(trim3)>v(vdd)/2)+16*(v(trim4)>v(vdd)/2)+32*(v(trim5)>v(vdd)/2)
bc code vss v=sense*(v(trim_sign)>v(vdd)/2 ? v(magnitude) : -v(magnitude))

* decide on the input against the trimmed threshold offset - code x step
bx excess vss v=v(vip)-v(vin)-v(vrp)+v(vrn)-(offset-v(code)*step)
bp outp vss v=(1-stuck)*(v(excess) > 0 ? v(clk) : 0)
bn outn vss v=(1-stuck)*(v(excess) > 0 ? 0 : v(clk))
.ends
