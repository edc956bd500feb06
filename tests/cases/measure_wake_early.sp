output back in its band before the supply returns at 20 us reads 0, and never above reads 0
* expect settle_us 0 1e-9
* expect peak_pct 0 1e-9
vs s 0 pwl(0 1.8 5u 1.8 5.1u 0.6 19.9u 0.6 20u 1.8)
v1 a 0 pwl(0 0.9 5u 0.9 5.1u 0.5 8u 0.5 8.1u 0.9)
r1 a b 1k
c1 b 0 1n
.control
tran 5n 40u 0 5n
let mv = v(b)
let ms = v(s)
let wake_ref = 0.9
set fig_settle = settle_us
set fig_peak = peak_pct
source benches/measure/wake.ctl
.endc
.end
