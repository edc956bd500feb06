settling measure on an output that never rises reads the whole record
* expect t_settle_us 12 0.01
v1 a 0 0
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
