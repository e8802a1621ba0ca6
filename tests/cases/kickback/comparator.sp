* behavioural flash comparator for the kickback bench's tests
.subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

* load every pin with cpin
cvip vip vss {cpin}
cvin vin vss {cpin}
cvrp vrp vss {cpin}
cvrn vrn vss {cpin}

* track the input less the offset in reset and hold it while the clock is high
bsense sense vss v=v(vip)-v(vin)-v(vrp)+v(vrn)-offset
breset reset vss v=v(vdd)-v(clk)
shold sense held reset vss hold
chold held vss 1p
.model hold sw vt=0.6 vh=0 ron=1 roff=1e15

* decide on the held input, with both outputs low from the time quiet on
bp outp vss v=(time < quiet ? 1 : 0)*(v(held) > 0 ? v(clk) : 0)
bn outn vss v=(time < quiet ? 1 : 0)*(v(held) > 0 ? 0 : v(clk))

* open the kick window 100 ps after each rising edge and close it width later
topen clk vss clkopen vss z0=50 td=100p
ropen clkopen vss 50
tclose clk vss clkclose vss z0=50 td={100p+width}
rclose clkclose vss 50
bwindow window vss v=v(clkopen)/v(vdd)*(1-v(clkclose)/v(vdd))

* inject each pin's current, times factor_pos after outp and factor_neg after outn
bfactor factor vss v=v(held) > 0 ? factor_pos : factor_neg
bvip vss vip i=current_vip*v(window)*v(factor)
bvin vss vin i=current_vin*v(window)*v(factor)
bvrp vss vrp i=current_vrp*v(window)*v(factor)
bvrn vss vrn i=current_vrn*v(window)*v(factor)
.ends
