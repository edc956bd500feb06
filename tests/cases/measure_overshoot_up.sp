overshoot of a rising second-order step, damping 0.5 (16.3 %)
* expect overshoot_pct 16.30 0.3
v1 a 0 pwl(0 0.8 1u 0.8 1.000001u 0.81)
r1 a b 1k
l1 b c 1m
c1 c 0 1n
.control
tran 2n 40u 0 2n
let mv = v(c)
let step_at = 1u
set figure = overshoot_pct
source benches/measure/overshoot.ctl
.endc
.end
