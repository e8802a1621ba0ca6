* flash comparator residual offset after the trim search
.param per=12.5n vr={tap*6.25m}
.param settle=8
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

* hand the settling count to the control section
vsettle nsettle 0 {settle}

xdut clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss flash_comparator
cp outp 0 10f
cn outn 0 10f

.control
set num_threads=1

* Run one continuous transient and stop it in the reset phase, 1.25 ns after
* a falling clock edge, to change the code and the inputs. Each step runs a
* count of clock periods and judges the decision of the last of them. Loop
* state lives in variables, because vectors belong to one plot.
op
let value = v(vdd)
set supply = "$&value"
let value = v(vdd)/2
set half = "$&value"
let value = v(vrp) - v(vrn)
set nominal = "$&value"
let value = v(nsettle)
set settle = "$&value"
set failed = 0

* refuse a settling count that is not a whole number of periods
let value = abs(v(nsettle) - floor(v(nsettle) + 0.5))
if value > 1m
  echo "offset: settle = $settle is not a whole number of clock periods"
  set failed = 1
else
  if $settle < 1
    echo "offset: settle = $settle is less than one clock period"
    set failed = 1
  end
end

* Resolve each neighbour's threshold to 16 uV within 24 trials, and let a
* second reading move it by up to 0.1 mV. The cap counts the periods of the
* longest search: warm-up, six code steps, two neighbours and the second
* reading.
set resolution = 16u
set tolerance = 0.1m
set first = 0.5m
set budget = 24
let value = 11*$settle + 150
set cap = "$&value"
let value = ($cap + 1)*12.5n
set tstop = "$&value"

* The signed code c runs from -63 to 63: trim_sign high and magnitude c for
* c > 0, trim_sign low and magnitude -c otherwise. A higher code adds current
* to side 1, so the decision at the nominal threshold goes from outn to outp
* as the code rises. The search keeps outn at code "lowest" and outp at code
* "highest"; -64 and 64 stand for codes that do not exist.
set lowest = -64
set highest = 64
set code = 0
set overdrive = 0

* Neighbour 1 is the code "highest", whose threshold lies below the nominal
* one, neighbour 2 the code "lowest", whose threshold lies above it. A
* bracket low..high holds the distance of a threshold from the nominal one,
* counted towards the side where it lies; the overdrive is sign times a
* distance, and "near" is the decision on the nominal side of the threshold.
set low1 = 0
set high1 = 0
set low2 = 0
set high2 = 0
set probe = 0
set low = 0
set high = 0
set bounded = 0
set sign = 0
set near = 0
set trials = 0

* Phases: 0 warm-up, 1 code search, 2 settling at a neighbour's code, 3 its
* trials, 6 done. Reading 2 repeats phases 2 and 3 at the last neighbour.
set phase = 0
set reading = 1
set lowfirst = 0
set highfirst = 0
set edge = -1
set decisions = 0

* pause before the first rising edge
save outp outn
set pause = 1.25n
if $failed = 0
  stop when time = $pause
  tran 10p $tstop 0 50p

  * ngspice can ignore a stop and run on, so refuse a pause away from its time
  let value = abs(time[length(time) - 1] - $pause)
  if value > 1p
    echo "offset: the transient did not pause at $pause"
    set failed = 1
  end
end

repeat 100
  if $failed = 0
    if $phase < 6

      * choose the code, the distance and the periods of this step
      set stage = $phase
      set distance = 0
      if $stage = 0
        set code = 0
        let value = 2*$settle + 2
        set count = "$&value"
      end
      if $stage = 1
        let value = floor(($lowest + $highest)/2)
        set code = "$&value"
        set count = $settle
      end

      * Settle at the neighbour's code with the input 0.1 mV past the nominal
      * one, away from the threshold, where the code search's decision must
      * still hold. The neighbour's bracket starts there.
      if $stage = 2
        set code = $lowest
        set sign = 1
        set near = 0
        if $probe = 1
          set code = $highest
          set sign = -1
          set near = 1
        end
        let value = -$tolerance
        set distance = "$&value"
        set low = $distance
        set high = 0
        set bounded = 0
        set trials = 0
        set count = $settle
      end

      * Gallop by four from 0.5 mV up to the supply, then bisect, with one
      * period a trial. The previous decision moves the threshold by less
      * than 0.1 mV (make history), and both readings see the same sequence.
      if $stage = 3
        set count = 1
        if $bounded = 0
          if $low > 0
            let value = 4*$low
            if value > $supply
              let value = $supply
            end
            set distance = "$&value"
          else
            set distance = $first
          end
        else
          let value = ($low + $high)/2
          set distance = "$&value"
        end
      end

      * set the trim code and the inputs
      let value = $sign*$distance
      set overdrive = "$&value"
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

      * refuse a step past the cap
      let value = $edge + $count + 1
      if value > $cap
        echo "offset: the search needs more than $cap clock periods"
        set failed = 1
      end
    end
  end

  if $failed = 0
    if $phase < 6

      * simulate the step's periods and read the decision of the last
      let value = $edge + $count
      set edge = "$&value"
      let value = $decisions + 1
      set decisions = "$&value"
      let rise = 6.25n + $edge*12.5n
      let fall = rise + 6.25n
      let value = fall + 1.25n
      set pause = "$&value"

      * Clear the stops that have fired, since ngspice checks every one at
      * each time step.
      delete all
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
    end
  end

  if $failed = 0
    if $phase < 6

      * narrow the code range; the warm-up's last decision is the first at code 0
      if $stage < 2
        if $positive = 1
          set highest = $code
        else
          set lowest = $code
        end
        set phase = 1
        let value = $highest - $lowest
        if value < 2
          set phase = 2
          set probe = 2
          if $highest < 64
            set probe = 1
          end
        end
      end

      if $stage = 2
        if $positive = $near
          set phase = 3
        else
          echo "offset: the threshold at code $code crossed the nominal one by more than 0.1 mV on a second reading"
          set failed = 1
        end
      end

      * narrow the neighbour's bracket
      if $stage = 3
        if $positive = $near
          set low = $distance
        else
          set high = $distance
          set bounded = 1
        end
        let value = $trials + 1
        set trials = "$&value"

        * end the neighbour at the resolution, the budget or the supply
        set done = 0
        if $trials >= $budget
          set done = 1
        end
        if $bounded = 0
          let value = $low - $supply
          if value >= 0
            set done = 1
          end
        else
          let value = ($high - $low)/2
          if value < $resolution
            set done = 1
          end
        end
        if $done = 1
          if $bounded = 0
            let value = 1e3*$low
            echo "offset: the threshold at code $code lies more than $&value mV from the nominal one"
            set failed = 1
          end
          if $reading = 2
            let value = abs(($low + $high) - ($lowfirst + $highfirst))/2
            if value > $tolerance
              echo "offset: the threshold at code $code moved by more than 0.1 mV on a second reading after more settling"
              set failed = 1
            end
            set phase = 6
          else

            * Read the last neighbour again from its settling on, so that
            * the same inputs and decisions lead up to both readings.
            set phase = 2
            set reading = 2
            set lowfirst = $low
            set highfirst = $high
            if $probe = 1
              set low1 = $low
              set high1 = $high
              if $lowest > -64
                set probe = 2
                set reading = 1
              end
            else
              set low2 = $low
              set high2 = $high
            end
          end
        end
      end
    end
  end
end

if $failed = 0
  if $phase < 6
    echo "offset: the search did not end within 100 steps"
    set failed = 1
  end
end

* keep the nearer neighbour
if $failed = 0
  set winner = 1
  if $highest = 64
    set winner = 2
  end
  if $lowest > -64
    if $highest < 64
      let value = abs($low2 + $high2) - abs($low1 + $high1)
      if value < 0
        set winner = 2
      end
    end
  end
  if $winner = 1
    set code = $highest
    set low = $low1
    set high = $high1
    set sign = -1
  else
    set code = $lowest
    set low = $low2
    set high = $high2
    set sign = 1
  end
  set clipped = 0
  if $highest = 64
    set clipped = 1
  end
  if $lowest = -64
    set clipped = 1
  end

  let residual_mv = 1e3*$sign*($low + $high)/2
  let bracket_mv = 1e3*($high - $low)/2
  let trim_code = $code
  let clipped = $clipped
  let decisions = $decisions
  let periods = $edge + 1
  print residual_mv
  print bracket_mv
  print trim_code
  print clipped
  print decisions
  print periods
end
.endc
.end
