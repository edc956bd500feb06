overshoot of a falling second-order step, damping 0.25 (44.4 %)
* expect overshoot_pct 44.43 0.5
v1 a 0 pwl(0 0.8 1u 0.8 1.000001u 0.79)
r1 a b 500
l1 b c 1m
c1 c 0 1n
.control
tran 2n 60u 0 2n
let mv = v(c)
let step_at = 1u
set figure = overshoot_pct
source benches/measure/overshoot.ctl
.endc
.end
