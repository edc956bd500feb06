generator running check with the sense node on leakage (0.287 V) and the kick at VSS
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose run_kick values 0.0 0.0 0.0
let sense = run_kick * 0 + 0.287
let run_sense = sense - 0.9
source benches/measure/running.ctl
.endc
.end
