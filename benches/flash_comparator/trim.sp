* flash comparator trim range
.param per=12.5n vr={tap*6.25m}
vdd vdd 0 {vdd}
vss vss 0 0

* clock from an ideal source, rising edge k at 6.25 ns + k x 12.5 ns
vclk clk 0 pulse(0 {vdd} {per/2} 50p 50p {per/2-50p} {per})

* inputs and trim code, set by the control section
vip vip 0 dc 0.6
vin vin 0 dc 0.6
vrp vrp 0 {0.6+vr}
vrn vrn 0 {0.6-vr}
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

* List the signed codes in the order measured. trim_transfer.py replaces this
* line to measure every code with the same search.
set codes = ( 0 63 -63 )

* Search +-512 mV about the nominal threshold, which keeps both inputs inside
* the supply at tap 31 and 1.08 V. Fifteen decisions give 31.25 uV.
set range = 0.512
set steps = 15

op
let value = v(vdd)
set supply = "$&value"
let value = v(vdd)/2
set half = "$&value"
let value = v(vrp) - v(vrn)
set nominal = "$&value"

* count the clock edges, one settling edge and the search per code
set count = 0
foreach code $codes
  let value = $count + 1
  set count = "$&value"
end
let value = 1 + $steps
set decisions = "$&value"
let value = $count*$decisions
set edges = "$&value"

* Search on a grid of whole units of the resolution, because a variable holds
* only six digits and would round a threshold in volts.
let value = 2^($steps - 1)
set span = "$&value"
let value = $range/$span
set unit = "$&value"
let value = 1e3*$unit
echo "trim: $count codes, $edges clock edges, threshold resolution $&value mV"

* Run one transient and stop it in the reset phase before every edge to set
* the next code and input. Loop state is kept in variables, because vectors
* made before tran vanish with the plot that tran replaces.
save outp outn
let value = 6.25n + ($edges + 0.5)*12.5n
set tstop = "$&value"
set edge = 0
set havezero = 0
set havehighest = 0
set havelowest = 0
stop when time = 2n
tran 10p $tstop 0 50p

* ngspice can ignore a stop and run on, so refuse a pause away from its time
set lost = 0
let value = abs(time[length(time) - 1] - 2n)
if value > 1p
  set lost = 1
end

foreach code $codes
  * set the sign and the six magnitude bits
  set level = 0
  if $code > 0
    set level = $supply
  end
  alter vts dc = $level
  let magnitude = abs($code)
  set bit = 5
  foreach source vt5 vt4 vt3 vt2 vt1 vt0
    let value = $supply*(floor(magnitude/2^$bit) - 2*floor(magnitude/2^($bit + 1)))
    alter $source dc = $&value
    let value = $bit - 1
    set bit = "$&value"
  end

  set low = -$span
  set high = $span
  set lowmoved = 0
  set highmoved = 0
  set undecided = 0

  * Leave the first edge after a code change unjudged, because the change
  * kicks the floating summing nodes. It runs at the first search point.
  set judged = 0
  repeat $decisions
    let value = ($low + $high)/2
    set middle = "$&value"
    let vplus = 0.6 + ($nominal + $middle*$unit)/2
    let vminus = 0.6 - ($nominal + $middle*$unit)/2
    alter vip dc = $&vplus
    alter vin dc = $&vminus
    let value = 6.25n + $edge*12.5n
    set rise = "$&value"
    let value = $rise + 6.25n
    set fall = "$&value"
    let value = $fall + 1.25n
    set pause = "$&value"
    stop when time = $pause
    resume
    let value = abs(time[length(time) - 1] - $pause)
    if value > 1p
      set lost = 1
    end
    let value = $edge + 1
    set edge = "$&value"

    * judge the decision by the outputs' peaks in the evaluation phase
    if $judged = 1
      meas tran peakp max v(outp) from=$rise to=$fall
      meas tran peakn max v(outn) from=$rise to=$fall
      if peakp > $half & peakn < $half
        set high = $middle
        set highmoved = 1
      else
        set low = $middle
        set lowmoved = 1
        if peakn < $half | peakp > $half
          set undecided = 1
        end
      end
    end
    set judged = 1
  end

  * keep a threshold inside the range from a comparator that decided
  let value = ($low + $high)/2
  set threshold = "$&value"
  let value = 1e3*$unit*$threshold
  set found = 0
  if $lost = 1
    echo "trim: code $code gives no threshold, because the transient did not pause where the search set it"
  else
    if $undecided = 1
      echo "trim: code $code gives no threshold, because the comparator did not decide"
    else
      if $lowmoved = 0 | $highmoved = 0
        echo "trim: code $code gives no threshold, because it lies at the edge of the search range"
      else
        set found = 1
        echo "trim: code $code threshold $&value mV"
      end
    end
  end
  if $found = 1
    if $code = 0
      set zero = $threshold
      set havezero = 1
    end
    if $code = 63
      set highest = $threshold
      set havehighest = 1
    end
    if $code = -63
      set lowest = $threshold
      set havelowest = 1
    end
  end
end

* print each figure whose thresholds were found
if $lost = 1
  echo "trim: the transient did not pause where the search set it, so no figure is printed"
else
  if $havezero = 1
    let offset_mv = 1e3*$unit*$zero
    print offset_mv
    if $havehighest = 1
      let up_mv = 1e3*$unit*($zero - $highest)
      print up_mv
    end
    if $havelowest = 1
      let down_mv = 1e3*$unit*($lowest - $zero)
      print down_mv
    end
  end
end
.endc
.end
