* flash comparator decision time and energy
.param per=12.5n vr={tap*6.25m}
vdd vdd 0 {vdd}
vss vss 0 0

* clock from an ideal source, rising edges at 6.25 ns and 18.75 ns
vclk clk 0 pulse(0 {vdd} {per/2} 50p 50p {per/2-50p} {per})

* signal pair, set by the control section
vip vip 0 dc 0.6
vin vin 0 dc 0.6
vrp vrp 0 {0.6+vr}
vrn vrn 0 {0.6-vr}

* trim at the zero code
vts trim_sign 0 0
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss flash_comparator
cp outp 0 10f
cn outn 0 10f

.control
set num_threads=1

* Keep the search state in variables: vectors belong to one plot, and every
* analysis starts a new plot.
op
let value = v(vdd)
set supply = "$&value"
let value = v(vdd)/2
set half = "$&value"
let value = v(vrp) - v(vrn)
set nominal = "$&value"
set low = -80m
set high = 80m

* Find the comparator's own threshold at the zero code by bisection, 13
* decisions, so that 1 mV beyond it is 1 mV of overdrive whatever the offset.
* Each run makes two decisions and judges the second.
repeat 13
  let middle = ($low + $high)/2
  let vplus = 0.6 + ($nominal + middle)/2
  let vminus = 0.6 - ($nominal + middle)/2
  set middle = "$&middle"
  alter vip dc = $&vplus
  alter vin dc = $&vminus
  * a 50 ps step limit keeps tdec within 0.2 % of a 10 ps limit at a quarter of the cost
  tran 10p 23.75n 0 50p
  meas tran peakp max v(outp) from=18.75n to=23.75n
  meas tran peakn max v(outn) from=18.75n to=23.75n
  if peakp > peakn
    set high = $middle
  else
    set low = $middle
  end
end

* refuse a threshold at either end of the search range
let threshold = $nominal + ($low + $high)/2
set threshold = "$&threshold"
set inside = 1
if $high > 0.079
  set inside = 0
end
if $low < -0.079
  set inside = 0
end
if $inside = 0
  echo "decision: the threshold lies outside the search range of +-80 mV"
end

* time a decision 1 mV above and 1 mV below the threshold, with the supply
* charge over the whole period from mid-reset to mid-reset
if $inside = 1
  let vplus = 0.6 + ($threshold + 1m)/2
  let vminus = 0.6 - ($threshold + 1m)/2
  alter vip dc = $&vplus
  alter vin dc = $&vminus
  tran 10p 28.125n 0 50p
  meas tran tpos trig v(clk) val=$half rise=2 targ v(outp) val=$half rise=1 td=18.75n
  meas tran qpos integ i(vdd) from=15.625n to=28.125n
  set tpos = "$&tpos"
  set qpos = "$&qpos"

  let vplus = 0.6 + ($threshold - 1m)/2
  let vminus = 0.6 - ($threshold - 1m)/2
  alter vip dc = $&vplus
  alter vin dc = $&vminus
  tran 10p 28.125n 0 50p
  meas tran tneg trig v(clk) val=$half rise=2 targ v(outn) val=$half rise=1 td=18.75n
  meas tran qneg integ i(vdd) from=15.625n to=28.125n

  let offset_mv = 1e3*($threshold - $nominal)
  let tdec_ns = 1e9*max($tpos, tneg)
  let energy_fj = 1e15*$supply*max(-$qpos, -qneg)
  print offset_mv
  print tdec_ns
  print energy_fj
end
.endc
.end
