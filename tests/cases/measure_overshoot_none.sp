overshoot of an overdamped step reads zero
* expect overshoot_pct 0 0.01
v1 a 0 pwl(0 0.8 1u 0.8 1.000001u 0.81)
r1 a b 10k
l1 b c 1m
c1 c 0 1n
.control
tran 5n 100u 0 5n
let mv = v(c)
let step_at = 1u
set figure = overshoot_pct
source benches/measure/overshoot.ctl
.endc
.end
