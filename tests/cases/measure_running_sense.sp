generator running check with the sense node below its threshold at one point
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose run_sense values 0.3 0.2 (-0.01)
let run_kick = run_sense*0
source benches/measure/running.ctl
.endc
.end
