* behavioural flash comparator whose threshold settles after a code change
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

* read the signed trim code from the digital inputs
bm magnitude vss v=(v(trim0)>v(vdd)/2)+2*(v(trim1)>v(vdd)/2)+4*(v(trim2)>v(vdd)/2)+8*(v(trim3)>v(vdd)/2)+16*(v(trim4)>v(vdd)/2)+32*(v(trim5)>v(vdd)/2)
bc code vss v=v(trim_sign)>v(vdd)/2 ? v(magnitude) : -v(magnitude)

* Lag the code's effect with a time constant of lag clock periods of 12.5 ns.
rlag code lagged {lag*12.5n/1p}
clag lagged vss 1p

* decide on the input against the threshold offset - lagged code x step
bx excess vss v=v(vip)-v(vin)-v(vrp)+v(vrn)-(offset-v(lagged)*step)
bp outp vss v=v(excess) > 0 ? v(clk) : 0
bn outn vss v=v(excess) > 0 ? 0 : v(clk)
.ends
