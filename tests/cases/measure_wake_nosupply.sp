wake measure on a supply that never comes up
* expect error
vs s 0 0
v1 a 0 0.9
r1 a b 1k
c1 b 0 1n
.control
tran 5n 10u 0 5n
let mv = v(b)
let ms = v(s)
let wake_ref = 0.9
set fig_settle = settle_us
set fig_peak = peak_pct
source benches/measure/wake.ctl
.endc
.end
