running check on a reference stuck low at one point
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose alive_vref start=0.60 stop=0.82 step=0.05
let alive_kick = alive_vref * 0
let alive_sense = alive_vref * 0 + 0.3
source benches/measure/alive.ctl
.endc
.end
