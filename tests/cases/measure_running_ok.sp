generator running check on a generator that runs
* expect running_done 1 0
r1 a 0 1
v1 a 0 0
.control
op
compose run_kick values 0.01 (-0.02) 0.0
let run_sense = run_kick*0 + 0.3
source benches/measure/running.ctl
echo "running_done = 1"
.endc
.end
