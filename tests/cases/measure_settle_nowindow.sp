settling measure without its final-value window
* expect error
v1 a 0 pwl(0 0 1u 0 1.000001u 1)
r1 a b 1k
c1 b 0 1n
.control
tran 5n 12u 0 5n
let mv = v(b)
let settle_from = 0
set figure = t_settle_us
source benches/measure/settle.ctl
.endc
.end
