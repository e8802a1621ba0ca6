* flash comparator kickback
.param per=12.5n vr={tap*6.25m}
vdd vdd 0 {vdd}
vss vss 0 0

* clock from an ideal source, rising edges at 6.25 ns + k x 12.5 ns
vclk clk 0 pulse(0 {vdd} {per/2} 50p 50p {per/2-50p} {per})

* drive every input pin through 1 kOhm from its ideal source
vsource_vip source_vip 0 dc 0.6
vsource_vin source_vin 0 dc 0.6
vsource_vrp source_vrp 0 {0.6+vr}
vsource_vrn source_vrn 0 {0.6-vr}
rvip source_vip vip 1k
rvin source_vin vin 1k
rvrp source_vrp vrp 1k
rvrn source_vrn vrn 1k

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

* read the supply and the nominal threshold
op
let value = v(vdd)
set supply = "$&value"
let value = v(vdd)/2
set half = "$&value"
let value = v(source_vrp) - v(source_vrn)
set nominal = "$&value"
set low = -80m
set high = 80m
set valid = 1
set decided = 0

* Find the threshold by bisection, 13 decisions in runs of two that start
* from the operating point, as the decision bench does. A search in one long
* run is cheaper, but at ss, tap 31 the first cut then still chose outn 1 mV
* above the threshold it had found, and its floating trim nodes (xa0 to xa5)
* moved by millivolts with each decision.
* Every run has a 20 ps step limit, because at 50 ps the first cut's kick
* at ff, tap 0 read 33.0 mV against 38.4 mV at 20 ps and at 5 ps.
repeat 13
  let middle = ($low + $high)/2
  let vplus = 0.6 + ($nominal + middle)/2
  let vminus = 0.6 - ($nominal + middle)/2
  set middle = "$&middle"
  alter vsource_vip dc = $&vplus
  alter vsource_vin dc = $&vminus
  tran 10p 23.75n 0 20p
  meas tran clocklow min v(clk) from=15.625n to=18.75n
  meas tran clockhigh max v(clk) from=18.75n to=23.75n
  if clocklow > 0.1*$supply
    set valid = 0
  end
  if clockhigh < 0.9*$supply
    set valid = 0
  end
  meas tran peakp max v(outp) from=18.75n to=23.75n
  meas tran peakn max v(outn) from=18.75n to=23.75n
  if peakp > $half
    set decided = 1
  end
  if peakn > $half
    set decided = 1
  end
  if peakp > peakn
    set high = $middle
  else
    set low = $middle
  end
end
if $valid = 0
  echo "kickback: the clock shows no rising edge in a decision of the threshold search"
end

* refuse a comparator that never decided and a threshold at either end of the range
if $valid = 1
  if $decided = 0
    set valid = 0
    echo "kickback: the comparator does not decide in the threshold search"
  end
end
if $valid = 1
  if $high > 0.079
    set valid = 0
  end
  if $low < -0.079
    set valid = 0
  end
  if $valid = 0
    echo "kickback: the threshold lies outside the search range of +-80 mV"
  end
end
if $valid = 1
  let threshold = $nominal + ($low + $high)/2
  set threshold = "$&threshold"
  let value = 1e3*($threshold - $nominal)
  echo "kickback: threshold $&value mV from the nominal"
end

* Run 1 mV above and 1 mV below the threshold, each from the operating
* point. Periods run from mid-reset to mid-reset, and periods 0 and 1 warm
* up before periods 2 and 3, from 28.125 ns to 53.125 ns, are measured.
if $valid = 1
  foreach sign 1 -1
    set overdrive = "+1"
    set side = above
    if $sign < 0
      set overdrive = "-1"
      set side = below
    end
    let vplus = 0.6 + ($threshold + $sign*1m)/2
    let vminus = 0.6 - ($threshold + $sign*1m)/2
    alter vsource_vip dc = $&vplus
    alter vsource_vin dc = $&vminus
    tran 10p 54.125n 0 20p

    * name the run's plot for plot_kickback.py
    set plot_$side = $curplot

    * check the clock and the decision in each measured period
    set edge = 2
    repeat 2
      let start = 3.125n + $edge*12.5n
      let rise = start + 3.125n
      let middle = start + 6.25n
      let finish = start + 12.5n
      meas tran clocklow min v(clk) from=$&start to=$&middle
      meas tran clockhigh max v(clk) from=$&middle to=$&finish
      if clocklow > 0.1*$supply
        set valid = 0
        echo "kickback: the clock shows no rising edge in measured period $edge at $overdrive mV"
      end
      if clockhigh < 0.9*$supply
        set valid = 0
        echo "kickback: the clock shows no rising edge in measured period $edge at $overdrive mV"
      end
      meas tran peakp max v(outp) from=$&rise to=$&finish
      meas tran peakn max v(outn) from=$&rise to=$&finish
      let value = $sign*(peakp - peakn)
      if value < $half
        set valid = 0
        echo "kickback: the comparator does not decide at $overdrive mV in measured period $edge"
      end
      let value = $edge + 1
      set edge = "$&value"
    end

    * take each pin's peak deviation from its source
    foreach pin vip vin vrp vrn
      let deviation = abs(v($pin) - v(source_$pin))
      meas tran peak max deviation from=28.125n to=53.125n
      let value = 1e3*peak
      set $pin$side = "$&value"
    end
    echo "kickback: measured at $overdrive mV overdrive from 28.125 ns to 53.125 ns"
  end
end

* print the worse overdrive of each pin and the worst pin
if $valid = 1
  let kick_vip_mv = max($vipabove, $vipbelow)
  let kick_vin_mv = max($vinabove, $vinbelow)
  let kick_vrp_mv = max($vrpabove, $vrpbelow)
  let kick_vrn_mv = max($vrnabove, $vrnbelow)
  let kick_mv = max(max(kick_vip_mv, kick_vin_mv), max(kick_vrp_mv, kick_vrn_mv))
  print kick_vip_mv
  print kick_vin_mv
  print kick_vrp_mv
  print kick_vrn_mv
  print kick_mv
end
.endc
.end
