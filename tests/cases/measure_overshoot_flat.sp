overshoot measure on a record with no step
* expect error
v1 a 0 0.8
r1 a b 1k
c1 b 0 1n
.control
tran 5n 10u 0 5n
let mv = v(b)
let step_at = 1u
set figure = overshoot_pct
source benches/measure/overshoot.ctl
.endc
.end
