return ratio from a copy that moves 20n for 20n drawn: 0
* expect rr 0 1e-4
r1 a 0 1
v1 a 0 0
.control
op
let rr_draw = 20n
let rr_copy = 20n
set figure = rr
source benches/measure/returnratio.ctl
.endc
.end
