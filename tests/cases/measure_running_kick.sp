generator running check with the kick driven low at one point
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose run_kick values 0.01 (-0.2) 0.0
let run_sense = run_kick*0 + 0.3
source benches/measure/running.ctl
.endc
.end
