settling of a falling first-order step from 1 V to 0.5 V, tau 1 us
* expect t_settle_us 5.605 0.03
v1 a 0 pwl(0 1 1u 1 1.000001u 0.5)
r1 a b 1k
c1 b 0 1n
.control
tran 5n 12u 0 5n
let mv = v(b)
let settle_from = 0
let settle_lo = 0.3
let settle_hi = 1.2
set figure = t_settle_us
source benches/measure/settle.ctl
.endc
.end
