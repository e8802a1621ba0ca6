* flash comparator threshold after two decisions of one sign
.param per=12.5n vr={tap*6.25m}
vdd vdd 0 {vdd}
vss vss 0 0

* clock from an ideal source, rising edges at 6.25 ns + k x 12.5 ns
vclk clk 0 pulse(0 {vdd} {per/2} 50p 50p {per/2-50p} {per})

* signal pair, moved by the control section; trim at the zero code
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

* Set by history.py: the zero-code threshold against the nominal one (V), about
* which the search looks, and the sense of the two decisions before each trial
* (1 for two ones, -1 for two zeros). Both are read back through these sources.
vcenter center 0 {center}
vsense sense 0 {sense}

xdut clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss flash_comparator
cp outp 0 10f
cn outn 0 10f

.control
set num_threads=1

* One continuous transient. Each trial takes three clock periods: two at 1 mV
* beyond the trial level in the sense asked, as the decision bench drives 1 mV
* beyond the threshold, then one at the trial level, whose decision the search
* reads. The inputs change in the reset phase,
* 1.25 ns after each falling clock edge. Loop state lives in variables, because
* vectors belong to one plot.
op
let value = v(vdd)/2
set half = "$&value"
let value = v(vrp) - v(vrn)
set nominal = "$&value"
let value = v(center)
set center = "$&value"
let value = v(sense)
set sense = "$&value"

* The search: bracket the threshold in [low, high] about the centre (V), first
* checking that high gives a one and low a zero, widening an end four times
* where it does not (at most three times), then halving until the bracket is
* 20 uV wide or less. checked: 0 while high is checked, 1 while low is, 2 once
* both are.
set low = -0.25m
set high = 0.25m
set widened = 0
set checked = 0
set trials = 0
set done = 0
set failed = 0
set edge = 0
set phase = 0
set trial = 0
set level = 0

* the warm-up decision at the nominal threshold
set pause = 13.75n
stop when time = $pause
tran 10p 800n 0 50p
let value = abs(time[length(time) - 1] - $pause)
if value > 1p
  echo "history: the transient did not pause at $pause"
  set failed = 1
end

repeat 60
  if $failed = 0
    if $done = 0

      * the level of the next period: conditioning, or the trial
      if $checked = 0
        set trial = $high
      end
      if $checked = 1
        set trial = $low
      end
      if $checked = 2
        let value = ($low + $high)/2
        set trial = "$&value"
      end
      if $phase < 2
        let value = $center + $trial + $sense*1m
      else
        let value = $center + $trial
      end
      set level = "$&value"
      let vplus = 0.6 + ($nominal + $level)/2
      let vminus = 0.6 - ($nominal + $level)/2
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
        echo "history: the transient did not pause at $pause"
        set failed = 1
      end
      meas tran peakp max v(outp) from=$&rise to=$&fall
      meas tran peakn max v(outn) from=$&rise to=$&fall

      * an evaluation with no output past VDD/2 is an error, never a decision
      let value = max(peakp, peakn)
      if value < $half
        echo "history: no decision in clock period $edge, level $level V, phase $phase"
        set failed = 1
      end
      set one = -1
      if peakp > peakn
        set one = 1
      end

      if $failed = 0
        if $phase < 2
          if $one <> $sense
            echo "history: the conditioning decision in clock period $edge went against sense $sense"
            set failed = 1
          end
          let value = $phase + 1
          set phase = "$&value"
        else
          set phase = 0
          let value = $trials + 1
          set trials = "$&value"

          * a one puts the threshold below the trial level, a zero above it
          if $checked = 0
            if $one = 1
              set checked = 1
            else
              let value = 4*$high
              set high = "$&value"
              let value = $widened + 1
              set widened = "$&value"
            end
          else
            if $checked = 1
              if $one = -1
                set checked = 2
              else
                let value = 4*$low
                set low = "$&value"
                let value = $widened + 1
                set widened = "$&value"
              end
            else
              if $one = 1
                set high = $trial
              else
                set low = $trial
              end
            end
          end
          if $widened > 3
            echo "history: no threshold within 16 mV of the zero-code threshold"
            set failed = 1
          end
          if $checked = 2
            let value = $high - $low
            if value <= 20.000001u
              set done = 1
            end
          end
        end
      end
    end
  end
end

* print the threshold, never a bound as a figure
if $failed = 0
  if $done = 0
    echo "history: the search did not close its bracket in 60 clock periods"
  else
    let threshold_mv = 1e3*($center + ($low + $high)/2)
    let bracket_mv = 1e3*($high - $low)
    let trials = $trials
    let periods = $edge + 1
    print threshold_mv
    print bracket_mv
    print trials
    print periods
  end
end
.endc
.end
