* tt tap=0
.option seed=1
.temp 27
.param vdd=1.2
.param tap=0
