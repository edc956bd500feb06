return ratio from a copy that moves 66.6667n for 20n drawn: 0.7
* expect rr 0.7 1e-4
r1 a 0 1
v1 a 0 0
.control
op
let rr_draw = 20n
let rr_copy = 66.6667n
set figure = rr
source benches/measure/returnratio.ctl
.endc
.end
