settling counted from the supply's arrival at 10 us, an RC of 1 us stepping to 0.9 V there (ln 100 us)
* expect settle_us 4.605 0.02
* expect peak_pct 0 1e-9
vs s 0 pwl(0 0 10u 1.8)
v1 a 0 pwl(0 0 10u 0 10.000001u 0.9)
r1 a b 1k
c1 b 0 1n
.control
tran 5n 30u 0 5n
let mv = v(b)
let ms = v(s)
let wake_ref = 0.9
set fig_settle = settle_us
set fig_peak = peak_pct
source benches/measure/wake.ctl
.endc
.end
