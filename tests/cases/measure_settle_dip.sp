settling after a 1 us dip ramp at 20 us, counted from the dip (1 + ln(11.04) us), with an earlier slow ramp ignored
* expect t_settle_us 3.401 0.03
v1 a 0 pwl(0 0 10u 1 20u 1 21u 0.7 21.000001u 1)
r1 a b 1k
c1 b 0 1n
.control
tran 5n 40u 0 5n
let mv = v(b)
let settle_from = 20u
let settle_lo = 0.3
let settle_hi = 1.2
set figure = t_settle_us
source benches/measure/settle.ctl
.endc
.end
