running check in a dead state whose sense node sits on leakage: only the sense criterion fails
* expect error
r1 a 0 1
v1 a 0 0
.control
op
* VREF in its window and the kick at VSS, as a dead reference can show them; the sense
* node at 0.287 V, the leakage level that passed the former 0.25 V threshold at ss, -40 C
compose alive_vref start=0.80 stop=0.82 step=0.005
let alive_kick = alive_vref * 0
let sense = alive_vref * 0 + 0.287
let alive_sense = sense - 0.9
source benches/measure/alive.ctl
.endc
.end
