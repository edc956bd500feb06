second-order step at 10 us, damping 0.5, natural frequency 1 Mrad/s: 16.3% peak, 1% band from 8.78 us
* expect settle_us 8.78 0.03
* expect peak_pct 16.30 0.3
vs s 0 pwl(0 1.8 5u 1.8 5.1u 1.2 9.9u 1.2 10u 1.8)
v1 a 0 pwl(0 0 10u 0 10.000001u 0.9)
r1 a b 1k
l1 b c 1m
c1 c 0 1n
.control
tran 2n 40u 0 2n
let mv = v(c)
let ms = v(s)
let wake_ref = 0.9
set fig_settle = settle_us
set fig_peak = peak_pct
source benches/measure/wake.ctl
.endc
.end
