* flash comparator decisions with hot, fast devices
.param per=12.5n vr={tap*6.25m}
vdd vdd 0 {vdd}
vss vss 0 0

* clock from an ideal source, rising edges at 6.25 ns + k x 12.5 ns
vclk clk 0 pulse(0 {vdd} {per/2} 50p 50p {per/2-50p} {per})

* Eight decisions: 25 mV above and below the tap's threshold (vrp - vrn), 60 mV
* above and below it, -0.45 V and +0.45 V across the input pair, then 25 mV
* above and below the threshold again. The inputs change in the reset phase,
* 1.25 ns after each falling clock edge, in 50 ps.
.param d1={2*vr+25m} d2={2*vr-25m} d3={2*vr+60m} d4={2*vr-60m}
.param d5=-0.45 d6=0.45 d7={2*vr+25m} d8={2*vr-25m}
.param t1=13.75n t2=26.25n t3=38.75n t4=51.25n t5=63.75n t6=76.25n t7=88.75n
vsource_vip source_vip 0 pwl(0 {0.6+d1/2} t1 {0.6+d1/2} {t1+50p} {0.6+d2/2} t2 {0.6+d2/2}
+ {t2+50p} {0.6+d3/2} t3 {0.6+d3/2} {t3+50p} {0.6+d4/2} t4 {0.6+d4/2} {t4+50p} {0.6+d5/2}
+ t5 {0.6+d5/2} {t5+50p} {0.6+d6/2} t6 {0.6+d6/2} {t6+50p} {0.6+d7/2} t7 {0.6+d7/2}
+ {t7+50p} {0.6+d8/2})
vsource_vin source_vin 0 pwl(0 {0.6-d1/2} t1 {0.6-d1/2} {t1+50p} {0.6-d2/2} t2 {0.6-d2/2}
+ {t2+50p} {0.6-d3/2} t3 {0.6-d3/2} {t3+50p} {0.6-d4/2} t4 {0.6-d4/2} {t4+50p} {0.6-d5/2}
+ t5 {0.6-d5/2} {t5+50p} {0.6-d6/2} t6 {0.6-d6/2} {t6+50p} {0.6-d7/2} t7 {0.6-d7/2}
+ {t7+50p} {0.6-d8/2})
vsource_vrp source_vrp 0 {0.6+vr}
vsource_vrn source_vrn 0 {0.6-vr}

* every input pin through 1 kOhm from its source, as the kickback row's source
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
tran 10p 100.1n 0 20p

* the outputs at the end of each evaluation, 25 ps before the clock falls
let value = v(vdd)[0]
echo "vdd = $&value"
let k = 1
repeat 8
  let at = k*12.5n - 25p
  meas tran highp find v(outp) at=$&at
  meas tran highn find v(outn) at=$&at
  let kk = k
  echo "outp_$&kk = $&highp"
  echo "outn_$&kk = $&highn"
  let k = k + 1
end
.endc
.end
