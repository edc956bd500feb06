running check on a reference that runs
* expect alive_done 1 0
r1 a 0 1
v1 a 0 0
.control
op
compose alive_vref start=0.80 stop=0.82 step=0.005
let alive_kick = alive_vref * 0 + 0.01
let alive_sense = alive_vref * 0 + 0.3
source benches/measure/alive.ctl
echo "alive_done = 1"
.endc
.end
