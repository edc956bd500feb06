return ratio from a copy that moves against the drawn current is refused
* expect error
r1 a 0 1
v1 a 0 0
.control
op
let rr_draw = 20n
let rr_copy = -30n
set figure = rr
source benches/measure/returnratio.ctl
.endc
.end
