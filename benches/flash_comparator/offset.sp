* flash comparator residual offset after the trim search
.param per=12.5n vr={tap*6.25m}
vdd vdd 0 {vdd}
vss vss 0 0

* clock from an ideal source, rising edges at 6.25 ns + k x 12.5 ns
vclk clk 0 pulse(0 {vdd} {per/2} 50p 50p {per/2-50p} {per})

* signal pair at the nominal threshold, moved by the control section
vip vip 0 dc 0.6
vin vin 0 dc 0.6
vrp vrp 0 {0.6+vr}
vrn vrn 0 {0.6-vr}

* trim code, set by the control section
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

* Run one continuous transient of 15 clock periods, one decision each, and
* change the code and the inputs in the reset phase, 1.25 ns after each
* falling clock edge. Loop state lives in variables, because vectors belong
* to one plot.
op
let value = v(vdd)
set supply = "$&value"
let value = v(vdd)/2
set half = "$&value"
let value = v(vrp) - v(vrn)
set nominal = "$&value"

* The signed code c runs from -63 to 63: trim_sign high and magnitude c for
* c > 0, trim_sign low and magnitude -c otherwise. A higher code adds current
* to side 1, so the decision at the nominal threshold goes from outn to outp
* as the code rises. The search keeps outn at code "lowest" and outp at code
* "highest"; -64 and 64 stand for codes that do not exist.
set lowest = -64
set highest = 64
set code = 0
set overdrive = 0

* Bracket the magnitude of each neighbour's threshold. Neighbour 1 is the
* code "highest", whose threshold lies below the nominal one, neighbour 2 the
* code "lowest", whose threshold lies above it. An upper bound of -1 means
* none yet. winner 0 means that the nearer neighbour is not known yet.
set low1 = 0
set high1 = -1
set low2 = 0
set high2 = -1
set winner = 0
set turn = 1
set probe = 0
set measuring = 0
set first = 0.5m
set failed = 0
set edge = 0

* run the warm-up decision at code 0 and the nominal threshold
set pause = 13.75n
stop when time = $pause
tran 10p 200n 0 50p

* ngspice can ignore a stop and run on, so refuse a pause away from its time
let value = abs(time[length(time) - 1] - $pause)
if value > 1p
  echo "offset: the transient did not pause at $pause"
  set failed = 1
end

repeat 14
  if $failed = 0

    * search the code first; past an end code only that neighbour exists
    let value = $highest - $lowest
    if value > 1
      let value = floor(($lowest + $highest)/2)
      set code = "$&value"
      set overdrive = 0
      set probe = 0
    else
      if $measuring = 0
        set measuring = 1
        if $highest = 64
          set winner = 2
        end
        if $lowest = -64
          set winner = 1
        end
      end
      if $winner = 0
        set probe = $turn
        let value = 3 - $turn
        set turn = "$&value"
      else
        set probe = $winner
      end
      if $probe = 1
        set code = $highest
        set low = $low1
        set high = $high1
      else
        set code = $lowest
        set low = $low2
        set high = $high2
      end

      * gallop by four until the threshold is bracketed, then bisect
      if $high < 0
        if $low = 0
          set magnitude = $first
        else
          let value = 4*$low
          set magnitude = "$&value"
        end
      else
        let value = ($low + $high)/2
        set magnitude = "$&value"
      end
      if $probe = 1
        let value = -$magnitude
        set overdrive = "$&value"
      else
        set overdrive = $magnitude
      end
    end

    * set the trim code and the inputs
    if $code > 0
      alter vts dc = $supply
    else
      alter vts dc = 0
    end
    let bits = abs($code)
    let value = $supply*(bits - 2*floor(bits/2))
    alter vt0 dc = $&value
    let bits = floor(bits/2)
    let value = $supply*(bits - 2*floor(bits/2))
    alter vt1 dc = $&value
    let bits = floor(bits/2)
    let value = $supply*(bits - 2*floor(bits/2))
    alter vt2 dc = $&value
    let bits = floor(bits/2)
    let value = $supply*(bits - 2*floor(bits/2))
    alter vt3 dc = $&value
    let bits = floor(bits/2)
    let value = $supply*(bits - 2*floor(bits/2))
    alter vt4 dc = $&value
    let bits = floor(bits/2)
    let value = $supply*(bits - 2*floor(bits/2))
    alter vt5 dc = $&value
    let vplus = 0.6 + ($nominal + $overdrive)/2
    let vminus = 0.6 - ($nominal + $overdrive)/2
    alter vip dc = $&vplus
    alter vin dc = $&vminus

    * simulate one more clock period and read its decision
    let value = $edge + 1
    set edge = "$&value"
    let rise = 6.25n + $edge*12.5n
    let fall = rise + 6.25n
    let value = fall + 1.25n
    set pause = "$&value"
    stop when time = $pause
    resume
    let value = abs(time[length(time) - 1] - $pause)
    if value > 1p
      echo "offset: the transient did not pause at $pause"
      set failed = 1
    end
    meas tran peakp max v(outp) from=$&rise to=$&fall
    meas tran peakn max v(outn) from=$&rise to=$&fall
    let value = max(peakp, peakn)
    if value < $half
      echo "offset: no decision in clock period $edge at code $code"
      set failed = 1
    end
    set positive = 0
    if peakp > peakn
      set positive = 1
    end

    * narrow the code range or the probed neighbour's bracket
    if $probe = 0
      if $positive = 1
        set highest = $code
      else
        set lowest = $code
      end
    end
    if $probe = 1
      if $positive = 1
        set low1 = $magnitude
      else
        set high1 = $magnitude
      end
    end
    if $probe = 2
      if $positive = 1
        set high2 = $magnitude
      else
        set low2 = $magnitude
      end
    end

    * keep the nearer neighbour once the two brackets part
    if $winner = 0
      if $high1 > 0
        if $high1 <= $low2
          set winner = 1
        end
      end
      if $high2 > 0
        if $high2 <= $low1
          set winner = 2
        end
      end
    end
  end
end

* Past the decision budget, keep the neighbour whose bracket has the lower
* middle; an unbounded bracket counts as the farther.
if $winner = 0
  set winner = 1
  if $high1 < 0
    set winner = 2
  end
  if $high2 > 0
    let value = ($low2 + $high2) - ($low1 + $high1)
    if value < 0
      set winner = 2
    end
  end
end
if $winner = 1
  set code = $highest
  set low = $low1
  set high = $high1
  set sense = -1
else
  set code = $lowest
  set low = $low2
  set high = $high2
  set sense = 1
end
set clipped = 0
if $highest = 64
  set clipped = 1
end
if $lowest = -64
  set clipped = 1
end

* print the residual at the kept code, never a bound as a figure
if $failed = 0
  if $high < 0
    let value = 1e3*$low
    echo "offset: the threshold at code $code lies more than $&value mV from the nominal one"
  else
    let residual_mv = 1e3*$sense*($low + $high)/2
    let bracket_mv = 1e3*($high - $low)/2
    let trim_code = $code
    let clipped = $clipped
    let decisions = $edge + 1
    print residual_mv
    print bracket_mv
    print trim_code
    print clipped
    print decisions
  end
end
.endc
.end
